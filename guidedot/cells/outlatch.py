"""gd_outlatch: output latch behind gd_senseamp.

A set-reset latch of two NOR2 (S = the sense amplifier's Q, R = its QB) and an output inverter
(views/cdl/gd_outlatch.cdl). The sense amplifier holds Q = QB = 0 while SAE is low, so the
latch holds DOUT through precharge and takes the new decision when SAE rises: with
gd_senseamp it is an output register triggered by the rising edge of SAE; DOUT is a 1.2 V CMOS
level (1 = stored 1, the bit pulled its line low).

Floorplan as gd_senseamp (guidedot.cells.senseamp: 3.84 x 15.12 um, rails every HALF_ROW,
odd half rows mirrored): half row 0 NOR(S, QI) -> QIB, half row 1 NOR(R, QIB) -> QI, half row
2 the output inverter, half row 3 free. Pins: S, R (Metal1 gate pads), DOUT (Metal1), VDD, VSS."""
from __future__ import annotations

import gdsfactory as gf

from guidedot import tech as t
from guidedot.cells.senseamp import (GPAD, N_Y1, P_Y0, VIA_N, Y, cx, frame, gate, gx, m2v, m3h, rng,
                                     strip, v1, v2)
from guidedot.draw import label, rect


def _nor(c, h: int, a: str, b: str, y: str, mid: str) -> tuple[tuple, tuple]:
    strip(c, h, "n", [y, None, "VSS", None, y])
    strip(c, h, "p", ["VDD", None, mid, None, y], nocont=(mid,))
    pa = gate(c, h, 0, a, a)
    pb = gate(c, h, 1, b, b)
    lo, hi = rng(h, N_Y1 - 0.3, P_Y0 + 0.3)          # output column: NMOS and PMOS drains
    rect(c, t.METAL1, cx(2) - 0.08, lo, cx(2) + 0.08, hi)
    return pa, pb


@gf.cell
def gd_outlatch() -> gf.Component:
    c = gf.Component()
    frame(c)
    s_pad, qi_pad = _nor(c, 0, "S", "QI", "QIB", "P1")
    r_pad, qib_pad1 = _nor(c, 1, "R", "QIB", "QI", "P2")
    for kind in "np":
        strip(c, 2, kind, ["DOUT", None, "VSS" if kind == "n" else "VDD"])
    qib_pad2 = gate(c, 2, 0, "QIB", "QIB")
    lo, hi = rng(2, N_Y1 - 0.3, P_Y0 + 0.3)
    rect(c, t.METAL1, cx(0) - 0.08, lo, cx(0) + 0.08, hi)
    label(c, "DOUT", 1, cx(0), Y(2, 1.7))
    label(c, "S", 1, *s_pad)
    label(c, "R", 1, *r_pad)

    # QIB: NMOS columns 0 and 2 of half row 0 (Metal2), up on Metal2 at x = gx(2) (no gate
    # there), Metal3 jogs to the QIB gates of half rows 1 and 2.
    y0 = Y(0, VIA_N)
    v1(c, cx(0), y0)
    v1(c, cx(2), y0)
    rect(c, t.METAL2, cx(0) - 0.1, y0 - 0.1, gx(2) + 0.1, y0 + 0.1)
    m2v(c, gx(2), y0, qib_pad2[1])
    for pad in (qib_pad1, qib_pad2):
        v2(c, gx(2), pad[1])
        m3h(c, pad[1], pad[0], gx(2))
        v2(c, *pad)
        v1(c, *pad, m1=False)
    # QI: NMOS columns 0 and 2 of half row 1 (Metal2), down on Metal2 at x = cx(1) to the QI
    # gate of half row 0.
    y1 = Y(1, VIA_N)
    v1(c, cx(0), y1)
    v1(c, cx(2), y1)
    rect(c, t.METAL2, cx(0) - 0.1, y1 - 0.1, cx(2) + 0.1, y1 + 0.1)
    m2v(c, cx(1), y1, qi_pad[1])
    rect(c, t.METAL2, cx(1) - 0.1, qi_pad[1] - 0.1, qi_pad[0] + 0.1, qi_pad[1] + 0.1)
    v1(c, *qi_pad, m1=False)
    return c
