"""gd_febias: follower bias of one bank (after the switchable mirror of "Using SiGe HBT BiCMOS to
Create High Performance Programmable Gate Arrays", section V. Switchable Widlar Current Mirror).

The macro's reference current enters IREF and the diode MREF; MTN passes the mirror gate
voltage to the bank's VB rail while EN is high, MOFF pulls VB to VSS when the bank is idle so
its rows' dot sinks draw nothing. One row cell; four device slots, left to right:
MREF | MTN | MOFF | EN inverter. IREF and VB leave on Metal5 (VB on the ME slices' track)."""
from __future__ import annotations

import gdsfactory as gf

from guidedot import tech as t
from guidedot.cells.menand import VB_Y
from guidedot.draw import cont, label, rect, row_frame, via, via_stack

W = 7 * t.COL_PITCH                  # 6.72
SLOT = 3 * t.CORESITE_W              # 1.44
X0 = t.CORESITE_W
N_Y0, N_W, P_Y0, P_W = 0.48, 0.74, 2.15, 1.00
PAD_Y = 1.51
N_CONTS = (N_Y0 + 0.15, N_Y0 + 0.49)
P_CONTS = (P_Y0 + 0.15, P_Y0 + 0.49, P_Y0 + 0.83)
BRIDGE_Y = 0.80                      # Metal1 bridges between neighbouring slots' columns
RISE_Y = 2.55                        # Via1 of the IREF / VB risers
EN_Y = 2.00                          # Metal2 EN wire
ENB_Y = 2.90                         # ENB: Metal3 from MOFF's gate to the inverter's drain
IREF_Y = 5.50                        # Metal5 IREF track


def _gx(slot: int) -> float:
    return X0 + slot * SLOT + SLOT / 2


def _nmos(c: gf.Component, gx: float, gate_l: float) -> tuple[float, float, float]:
    """NMOS in the lower band centred on gx; returns (left column x, right column x, pad x)."""
    off = t.GAT_L / 2 + t.CNT_GATE_S + t.CNT / 2 + (gate_l - t.GAT_L) / 2
    lx, rx = gx - off, gx + off
    rect(c, t.ACTIV, lx - 0.15, N_Y0, rx + 0.15, N_Y0 + N_W)
    rect(c, t.GATPOLY, gx - gate_l / 2, N_Y0 - t.GAT_EXT, gx + gate_l / 2, N_Y0 + N_W + t.GAT_EXT)
    for x in (lx, rx):
        for y in N_CONTS:
            cont(c, x, y)
    return lx, rx, _pad(c, gx + gate_l / 2)


def _pad(c: gf.Component, gate_right: float) -> float:
    """Gate contact in the pad row, flush with the gate's right edge; returns the x of the
    Metal1 pad's centre (where a Via1 fits)."""
    rect(c, t.GATPOLY, gate_right - 0.30, PAD_Y - 0.15, gate_right, PAD_Y + 0.15)
    px = gate_right - 0.15
    cont(c, px, PAD_Y)
    rect(c, t.METAL1, px + 0.08 - 0.33, PAD_Y - 0.15, px + 0.08, PAD_Y + 0.13)
    return px + 0.08 - 0.165


def _column(c: gf.Component, x: float, y0: float, y1: float, w: float = 0.16) -> None:
    rect(c, t.METAL1, x - w / 2, y0, x + w / 2, y1)


@gf.cell
def gd_febias() -> gf.Component:
    c = gf.Component()
    row_frame(c, W)
    n_lo, n_hi = N_CONTS[0] - 0.13, N_CONTS[-1] + 0.13
    # MREF (L = 0.26, as the rows' MSINK): VSS | gate | IREF, gate tied to its drain
    ref_s, ref_d, ref_p = _nmos(c, _gx(0), 0.26)
    _column(c, ref_s, 0.0, n_hi)
    _column(c, ref_d, n_lo, RISE_Y + 0.145)
    rect(c, t.METAL1, ref_p, PAD_Y - 0.15, ref_d, PAD_Y + 0.13)
    # MTN: IREF | EN | VB
    tn_s, tn_d, tn_p = _nmos(c, _gx(1), t.GAT_L)
    _column(c, tn_s, n_lo, n_hi)
    _column(c, tn_d, n_lo, RISE_Y + 0.145)
    # MOFF: VB | ENB | VSS
    off_d, off_s, off_p = _nmos(c, _gx(2), t.GAT_L)
    _column(c, off_d, n_lo, n_hi)
    _column(c, off_s, 0.0, n_hi)
    for a, b in ((ref_d, tn_s), (tn_d, off_d)):
        rect(c, t.METAL1, a, BRIDGE_Y - 0.08, b, BRIDGE_Y + 0.08)
    # EN inverter: VSS/VDD | EN | ENB
    gx = _gx(3)
    inv_s, inv_d, inv_p = _nmos(c, gx, t.GAT_L)
    rect(c, t.ACTIV, inv_s - 0.15, P_Y0, inv_d + 0.15, P_Y0 + P_W)
    rect(c, t.PSD, inv_s - 0.15 - t.PSD_ENC, P_Y0 - t.PSD_GATE_ENC, inv_d + 0.15 + t.PSD_ENC,
         P_Y0 + P_W + t.PSD_GATE_ENC)
    rect(c, t.GATPOLY, gx - t.GAT_L / 2, N_Y0 + N_W, gx + t.GAT_L / 2, P_Y0 + P_W + t.GAT_EXT)
    for x in (inv_s, inv_d):
        for y in P_CONTS:
            cont(c, x, y)
    _column(c, inv_s, 0.0, n_hi)
    _column(c, inv_s, P_CONTS[0] - 0.13, t.VDD_Y)
    _column(c, inv_d, n_lo, P_CONTS[-1] + 0.13)
    # risers: IREF and VB up to Metal5 on Metal2 (the Metal1 rail is in the way)
    for x, y in ((ref_d, IREF_Y), (tn_d, VB_Y)):
        rect(c, t.METAL1, x - 0.13, RISE_Y - 0.145, x + 0.13, RISE_Y + 0.145)
        via(c, 1, x, RISE_Y)
        rect(c, t.METAL2, x - 0.1, RISE_Y - 0.145, x + 0.1, y + 0.145)
        via_stack(c, 2, 5, x, y)
    rect(c, t.METAL5, 0, IREF_Y - 0.2, W, IREF_Y + 0.2)
    rect(c, t.METAL5, 0, VB_Y - 0.2, W, VB_Y + 0.2)
    # EN: Metal2 from MTN's gate up, across, down to the inverter's gate
    for x in (tn_p, inv_p):
        via(c, 1, x, PAD_Y)
        rect(c, t.METAL2, x - 0.1, PAD_Y - 0.145, x + 0.1, EN_Y + 0.1)
    rect(c, t.METAL2, tn_p - 0.1, EN_Y - 0.1, inv_p + 0.1, EN_Y + 0.1)
    # ENB: MOFF's gate up to Metal3, across to the inverter's drain column
    via(c, 1, off_p, PAD_Y)
    rect(c, t.METAL2, off_p - 0.28, PAD_Y - 0.13, off_p + 0.28, PAD_Y + 0.13)
    via(c, 2, off_p, PAD_Y)
    rect(c, t.METAL3, off_p - 0.1, PAD_Y - 0.145, off_p + 0.1, ENB_Y + 0.1)
    rect(c, t.METAL3, off_p - 0.1, ENB_Y - 0.1, inv_d + 0.145, ENB_Y + 0.1)
    via_stack(c, 1, 3, inv_d, ENB_Y, pad=(0.26, 0.56))
    rect(c, t.METAL1, inv_d - 0.13, ENB_Y - 0.145, inv_d + 0.13, ENB_Y + 0.145)
    # EN pad stretched up over the Metal1 track 1.68 (tech.INPUT_PAD_TOP), below the PMOS source
    rect(c, t.METAL1, inv_p - 0.165, PAD_Y - 0.15, inv_p + 0.165, t.INPUT_PAD_TOP)
    label(c, "EN", 1, inv_p, PAD_Y)
    label(c, "IREF", 5, 0.5, IREF_Y)
    label(c, "VB", 5, 0.5, VB_Y)
    return c
