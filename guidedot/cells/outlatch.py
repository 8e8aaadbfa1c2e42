"""gd_outlatch: output latch behind gd_senseamp.

A set-reset latch of two NOR2 (S = the sense amplifier's Q, R = its QB) and an output inverter
(views/cdl/gd_outlatch.cdl). The sense amplifier holds Q = QB = 0 while SAE is low, so the
latch holds DOUT through precharge and takes the new decision when SAE rises: with
gd_senseamp it is an output register triggered by the rising edge of SAE; DOUT is a 1.2 V CMOS
level (1 = stored 1, the bit pulled its line low).

Floorplan as gd_senseamp (guidedot.cells.senseamp: 3.84 x 15.12 um, rails every HALF_ROW,
odd half rows mirrored), upside down against the sense amp so that each pin lies near the edge it
leaves by: half row 3 (top) NOR(S, QI) -> QIB, half row 2 NOR(R, QIB) -> QI, half row 1 the
output inverter, half row 0 free. Joins by abutment: S and R climb from their gate pads to Metal5
spines at x = senseamp.Q_X / QB_X that meet the sense amp's Q and QB at the top edge; DOUT goes
down on Metal2 at x = DOUT_X (a Metal2 track) to the bottom edge, the macro's output pin.
Pins: S, R (Metal1 gate pads), DOUT (Metal2), VDD, VSS."""
from __future__ import annotations

import gdsfactory as gf

from guidedot import tech as t
from guidedot.cells.senseamp import (H, N_Y1, P_Y0, Q_X, QB_X, VIA_N, VIA_P, Y, cx, frame, gate, gx, m2v,
                                     m3h, rng, spine, stack, strip, v1, v2)
from guidedot.draw import label, rect

HR_S, HR_R, HR_OUT = 3, 2, 1         # half rows of NOR(S), NOR(R) and the output inverter
DOUT_X = cx(0)                       # 0.48: the inverter's drain column, a Metal2 track
DOUT_LABEL_Y = 0.50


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
    s_pad, qi_pad = _nor(c, HR_S, "S", "QI", "QIB", "P1")
    r_pad, qib_pad1 = _nor(c, HR_R, "R", "QIB", "QI", "P2")
    for kind in "np":
        strip(c, HR_OUT, kind, ["DOUT", None, "VSS" if kind == "n" else "VDD"])
    qib_pad2 = gate(c, HR_OUT, 0, "QIB", "QIB")
    lo, hi = rng(HR_OUT, N_Y1 - 0.3, P_Y0 + 0.3)
    rect(c, t.METAL1, cx(0) - 0.08, lo, cx(0) + 0.08, hi)
    label(c, "S", 1, *s_pad)
    label(c, "R", 1, *r_pad)

    # QIB: NMOS columns 0 and 2 of NOR(S) (Metal2), along Metal2 at x = gx(2) (no gate there),
    # Metal3 jogs to the QIB gates of NOR(R) and the inverter.
    y0 = Y(HR_S, VIA_N)
    v1(c, cx(0), y0)
    v1(c, cx(2), y0)
    rect(c, t.METAL2, cx(0) - 0.1, y0 - 0.1, gx(2) + 0.1, y0 + 0.1)
    m2v(c, gx(2), y0, qib_pad2[1])
    for pad in (qib_pad1, qib_pad2):
        v2(c, gx(2), pad[1])
        m3h(c, pad[1], pad[0], gx(2))
        v2(c, *pad)
        v1(c, *pad, m1=False)
    # QI: NMOS columns 0 and 2 of NOR(R) (Metal2), on Metal2 at x = cx(1) to the QI gate of NOR(S).
    y1 = Y(HR_R, VIA_N)
    v1(c, cx(0), y1)
    v1(c, cx(2), y1)
    rect(c, t.METAL2, cx(0) - 0.1, y1 - 0.1, cx(2) + 0.1, y1 + 0.1)
    m2v(c, cx(1), y1, qi_pad[1])
    rect(c, t.METAL2, cx(1) - 0.1, qi_pad[1] - 0.1, qi_pad[0] + 0.1, qi_pad[1] + 0.1)
    v1(c, *qi_pad, m1=False)

    # S, R: gate pad -> Metal5 -> spine to the top edge, under the sense amp's Q / QB
    for (px, py), x in ((s_pad, Q_X), (r_pad, QB_X)):
        stack(c, 1, 5, px, py)
        rect(c, t.METAL5, min(px, x) - 0.1, py - 0.1, max(px, x) + 0.1, py + 0.1)
        spine(c, x, py - 0.1, H)
    # DOUT: the inverter's drain column -> Metal2 down to the bottom edge
    yd = Y(HR_OUT, VIA_P)
    v1(c, DOUT_X, yd)
    rect(c, t.METAL2, DOUT_X - 0.1, 0, DOUT_X + 0.1, yd)
    label(c, "DOUT", 2, DOUT_X, DOUT_LABEL_Y)
    return c
