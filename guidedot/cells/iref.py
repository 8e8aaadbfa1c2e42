"""gd_iref: the macro's reference current into gd_febias's IREF pin.

Circuit (views/cdl/gd_iref.cdl): VDD -> PMOS switch MS (6 fingers, gate ENB) -> X -> kit rppd
resistor R0 -> IREF. IREF flows into gd_febias's diode MREF, whose gate-source voltage at 150 uA
is about 0.95 V (not 0.5 V), so the resistor sees only ~0.2 V: IREF = (VDD - V_MREF - V_MS) / R
and follows VDD and the corner strongly (reports in tests/test_08_ctrl.py). EN low turns MS off:
a deselected macro draws no bias current. ENB = !EN (one inverter).

Layout: 7.56 tall row cell (draw.row_frame). Lower half row: the EN inverter and MS (PMOS only,
0.51 pitch), their drains X joined by a Metal1 jog. Upper half row: the kit's rppd PCell
(guidedot.devices.kit_pcell_gds, not redrawn), turned so its body runs along x inside the NWell
band (its bulk is VDD). One drain column of MS lies under the resistor's left head: a Metal2
riser joins them. Pins: EN and IREF on Metal2 tracks.
"""
from __future__ import annotations

import functools

import gdsfactory as gf
from klayout import db as kdb

from guidedot import tech as t
from guidedot.cells.ctrl import FINGER, JOG, P_Y1, PAD, WP, Half, _conts_p, draw_inv_tight, link, out_landing, pdiff_strip
from guidedot.cells.ctrldrv import PIN_STUB, m2
from guidedot.devices import kit_pcell_gds
from guidedot.draw import cont, label, rect, row_frame, via

W = 9 * t.COL_PITCH                  # 8.64
R_W, R_L = 1.0, 3.9                  # rppd body (um): about 1.1 kOhm
SWITCH_FINGERS = 6
R_Y0 = 4.40                          # resistor body bottom, inside the NWell band (top 5.81)
HEAD = 0.28                          # the PCell's head contact row centre, beyond the body end
LO = Half(0.0, 1)


@functools.cache
def rppd() -> gf.Component:
    return gf.import_gds(kit_pcell_gds("rppd", f"rppd_w{R_W:g}_l{R_L:g}".replace(".", "p"),
                                       f"w={R_W:g}e-6,l={R_L:g}e-6,b=0"))


def pmos_switch(c, col0: float, nf: int) -> tuple[float, list[float]]:
    """PMOS fingers on the 0.51 pitch (VDD | g | X | g | VDD ...), gates joined by a poly bar in
    the contact row with the pad on the first (VDD) column; returns (pad x, drain columns)."""
    cx = [col0 + k * FINGER for k in range(nf + 1)]
    LO.box(c, t.ACTIV, cx[0] - 0.15, P_Y1 - WP, cx[-1] + 0.15, P_Y1)
    for x in cx[:-1]:
        g = x + FINGER / 2
        LO.box(c, t.GATPOLY, g - t.GAT_L / 2, PAD, g + t.GAT_L / 2, P_Y1 + t.GAT_EXT)
    LO.box(c, t.GATPOLY, col0 - 0.15, PAD - 0.15, cx[-2] + FINGER / 2 + t.GAT_L / 2, PAD + 0.15)
    cont(c, col0, PAD)
    rect(c, t.METAL1, col0 - 0.17, PAD - 0.145, col0 + 0.17, PAD + 0.145)
    pc = _conts_p(WP)
    drains = []
    for k, x in enumerate(cx):
        for y in pc:
            cont(c, x, y)
        if k % 2:
            rect(c, t.METAL1, x - 0.08, JOG[0], x + 0.08, pc[-1] + 0.13)
            drains.append(x)
        else:
            rect(c, t.METAL1, x - 0.08, pc[0] - 0.13, x + 0.08, t.VDD_Y)
    rect(c, t.METAL1, drains[0] - 0.08, JOG[0], drains[-1] + 0.08, JOG[1])
    return col0, drains


@gf.cell
def gd_iref() -> gf.Component:
    c = gf.Component()
    inv_pad, inv_out, inv_end = draw_inv_tight(c, LO, 2 * t.TRACK_V, 1)
    sw_pad, drains = pmos_switch(c, inv_end + t.ACT_S + 0.15, SWITCH_FINGERS)
    link(c, LO, inv_out, sw_pad)
    pdiff_strip(c, LO, inv_pad - 0.15, drains[-1] + FINGER + 0.15, W)
    # the resistor, turned 90 degrees: body x in (dx - R_L, dx), y in (R_Y0, R_Y0 + R_W); its
    # left head (x = dx - R_L - HEAD) over the first drain column, its right head IREF
    dx = drains[0] + R_L + HEAD
    c.add_ref(rppd()).dcplx_trans = kdb.DCplxTrans(1, 90, False, dx, R_Y0)
    ym = R_Y0 + R_W / 2
    x_head, iref_x = dx - R_L - HEAD, dx + HEAD
    out_landing(c, drains[0], JOG[0] + 0.08)
    via(c, 1, x_head, ym)
    m2(c, drains[0], JOG[0] + 0.08, ym)
    # pins
    via(c, 1, inv_pad, PAD)
    m2(c, inv_pad, PAD, PAD + PIN_STUB)
    label(c, "EN", 2, inv_pad, PAD)
    via(c, 1, iref_x, ym)
    xg = round(iref_x / t.TRACK_V) * t.TRACK_V
    half = max(abs(iref_x - xg) + t.VIA_W / 2 + 0.005, 0.13)
    rect(c, t.METAL2, xg - half, ym - 0.145, xg + half, ym + PIN_STUB + 0.145)
    label(c, "IREF", 2, xg, ym)
    row_frame(c, W)
    return c
