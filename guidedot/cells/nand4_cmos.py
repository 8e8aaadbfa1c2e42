"""Plain CMOS NAND4 decoder slice, the rival of the multi-emitter slice, on the row grid.

Series NMOS stack (A nearest the output, D nearest VSS), four parallel PMOS sharing
diffusion (Y | D | VDD | C | Y | B | VDD | A | Y). Drawn in the lower half-row; the upper
half is left for the wordline buffer that follows it (the wordline driver)."""
from __future__ import annotations

import gdsfactory as gf

from guidedot import tech as t
from guidedot.draw import cont, label, rect, row_frame

W = 4 * t.COL_PITCH                  # 3.84
A0 = 0.75                            # Activ left edge (centred; NW.c from the cell edge)
PITCH = 0.51                         # contact + gate pitch (Cnt.a + 2 Cnt.f + Gat.a)
N_Y0, P_Y0 = 0.48, 2.15              # NMOS / PMOS Activ bottom (pSD.j from the rail tie)
PAD_Y = 1.51                         # gate contact row
BAR_Y0, BAR_Y1 = 1.82, 1.98          # Metal1 bar joining the PMOS outputs
INPUTS = ("D", "C", "B", "A")        # gate 1 .. gate 4, left to right


def _col(k: int) -> float:
    """Centre x of diffusion contact column k (0..4)."""
    return A0 + t.CNT_ACT_ENC + t.CNT / 2 + k * PITCH


def _gate(i: int) -> float:
    """Centre x of gate i (1..4)."""
    return _col(i - 1) + t.CNT / 2 + t.CNT_GATE_S + t.GAT_L / 2


def _cont_column(c: gf.Component, x: float, y0: float, y1: float) -> tuple[float, float]:
    """Contacts up a diffusion between y0 and y1; returns the first and last centre."""
    ys, y = [], y0 + t.CNT_ACT_ENC + t.CNT / 2
    while y + t.CNT / 2 + t.CNT_ACT_ENC <= y1 + 1e-9:
        cont(c, x, y)
        ys.append(y)
        y += t.CNT + t.CNT_S
    return ys[0], ys[-1]


def nand4_cmos(wn: float, wp: float) -> gf.Component:
    """NAND4 slice with NMOS width wn and PMOS width wp (um)."""
    c = gf.Component()
    row_frame(c, W)
    a1 = _col(4) + t.CNT / 2 + t.CNT_ACT_ENC
    n_y1, p_y1 = N_Y0 + wn, P_Y0 + wp
    rect(c, t.ACTIV, A0, N_Y0, a1, n_y1)
    rect(c, t.ACTIV, A0, P_Y0, a1, p_y1)
    rect(c, t.PSD, A0 - t.PSD_ENC, P_Y0 - t.PSD_GATE_ENC, a1 + t.PSD_ENC, p_y1 + t.PSD_GATE_ENC)
    for i, name in enumerate(INPUTS, start=1):
        g = _gate(i)
        rect(c, t.GATPOLY, g - t.GAT_L / 2, N_Y0 - t.GAT_EXT, g + t.GAT_L / 2, p_y1 + t.GAT_EXT)
        # gate pad flush with the gate's right edge, so the output column clears gate 4's pad
        px1 = g + t.GAT_L / 2
        rect(c, t.GATPOLY, px1 - 0.30, PAD_Y - 0.15, px1, PAD_Y + 0.15)
        cx = px1 - 0.15
        cont(c, cx, PAD_Y)
        # pad stretched down over the Metal1 track 1.26 (tech.INPUT_PAD_BOTTOM): the output bar
        # at BAR_Y0 leaves no room above it
        rect(c, t.METAL1, cx + 0.08 - 0.33, t.INPUT_PAD_BOTTOM, cx + 0.08, PAD_Y + 0.13)
        label(c, name, 1, cx, PAD_Y)
    # NMOS ends: VSS (column 0) down to the rail, Y (column 4) up to the bar
    # the VSS column lies under gate D's pad: its contacts stop M1.b below the stretched pad
    top_cont = t.INPUT_PAD_BOTTOM - t.M1_S - t.CNT / 2 - t.M1_ENC_END
    lo, hi = _cont_column(c, _col(0), N_Y0, min(n_y1, top_cont + t.CNT / 2 + t.CNT_ACT_ENC))
    rect(c, t.METAL1, _col(0) - 0.08, 0.0, _col(0) + 0.08, hi + 0.13)
    lo, hi = _cont_column(c, _col(4), N_Y0, n_y1)
    rect(c, t.METAL1, _col(4) - 0.08, lo - 0.13, _col(4) + 0.08, BAR_Y1)
    # PMOS: Y on columns 0, 2, 4 down to the bar; VDD on 1, 3 up to the rail
    for k in range(5):
        lo, hi = _cont_column(c, _col(k), P_Y0, p_y1)
        if k % 2:
            rect(c, t.METAL1, _col(k) - 0.08, lo - 0.13, _col(k) + 0.08, t.VDD_Y)
        else:
            rect(c, t.METAL1, _col(k) - 0.08, BAR_Y0, _col(k) + 0.08, hi + 0.13)
    rect(c, t.METAL1, _col(0) - 0.08, BAR_Y0, _col(4) + 0.08, BAR_Y1)
    label(c, "Y", 1, _col(4), BAR_Y0 + 0.08)
    return c


WN, WP = 0.74, 1.00


@gf.cell
def gd_nand4_cmos() -> gf.Component:
    return nand4_cmos(WN, WP)
