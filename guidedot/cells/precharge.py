"""Clocked bitline precharge for one column: PMOS from VDD to BL, gate PCHB (active low).

Cell: COL_PITCH x ROW_PITCH (0.96 x 7.56), the full row frame (VSS at y=0 and y=7.56 with
substrate ties, VDD at y=3.78 with its NWell tie inside the NWell band). A half-row cell with
VDD on its top edge would short its VDD rail against the VSS rail at the bottom of
gd_edge_col (above it) or of any VSS-bottom cell, so the precharge takes the two-row frame and
stacks in the column on shared VSS rails: bit array | gd_edge_col | gd_precharge | gd_colmux4.

Two PMOS (W 0.34 / L 0.13 each, in parallel), one in each half of the NWell band
(drain | gate | source, channel vertical); sources to the VDD rail on Metal1, drains to the
bitline (Metal2 at x = BL_X, full height) by Via1. The two gates are joined by a Metal2 strap
on the left track (x = 0.25) that lands on the PCHB Metal3 track (y = PCHB_Y, full width, so
abutted precharge cells share it)."""
from __future__ import annotations

import gdsfactory as gf

from guidedot import tech as t
from guidedot.draw import cont, label, rect, row_frame, via

W = t.COL_PITCH
ACT_X0, ACT_X1 = 0.31, 0.65          # NW.c from the cell edge (lone cell), W = 0.34
CNT_X = 0.48
PAD_X = 0.25                         # gate pad / Metal2 strap centre (left track)
PCHB_Y = 1.60                        # Metal3 PCHB track centre (the row's wordline track)
# lower device (mirrored about VDD_Y for the upper one)
ACT_Y0 = 2.10                        # NW.c from the NWell band edge (1.75)
DRN_Y = ACT_Y0 + t.CNT_ACT_ENC + t.CNT / 2            # 2.25
GATE_Y0 = DRN_Y + t.CNT / 2 + t.CNT_GATE_S            # 2.44
SRC_Y = GATE_Y0 + t.GAT_L + t.CNT_GATE_S + t.CNT / 2  # 2.76
ACT_Y1 = SRC_Y + t.CNT / 2 + t.CNT_ACT_ENC            # 2.91
GPAD_Y = 1.60                        # gate contact, below the Activ (outside the NWell)
DEVICE_W = ACT_X1 - ACT_X0


def _pmos(c: gf.Component, up: bool) -> None:
    """One PMOS; up=True mirrors it about the VDD rail into the upper half of the band."""
    def y(v: float) -> float:
        return 2 * t.VDD_Y - v if up else v

    def r(layer, x0, y0, x1, y1):
        a, b = sorted((y(y0), y(y1)))
        rect(c, layer, x0, a, x1, b)

    r(t.ACTIV, ACT_X0, ACT_Y0, ACT_X1, ACT_Y1)
    r(t.PSD, 0, ACT_Y0 - t.PSD_GATE_ENC, W, ACT_Y1 + t.PSD_GATE_ENC)
    # gate, the poly strip down the left side and the contact pad below the Activ
    r(t.GATPOLY, 0.10, GATE_Y0, ACT_X1 + t.GAT_EXT, GATE_Y0 + t.GAT_L)
    r(t.GATPOLY, 0.10, GPAD_Y - 0.15, ACT_X0 - t.GAT_ACT_S, GATE_Y0 + t.GAT_L)
    r(t.GATPOLY, 0.10, GPAD_Y - 0.15, 0.40, GPAD_Y + 0.15)
    cont(c, PAD_X, y(GPAD_Y))
    r(t.METAL1, 0.10, GPAD_Y - 0.17, 0.40, GPAD_Y + 0.17)
    via(c, 1, PAD_X, y(GPAD_Y))
    # source to the VDD rail
    cont(c, CNT_X, y(SRC_Y))
    r(t.METAL1, CNT_X - 0.08, SRC_Y - 0.13, CNT_X + 0.08, t.VDD_Y)
    # drain pad under the bitline
    cont(c, CNT_X, y(DRN_Y))
    r(t.METAL1, 0.35, DRN_Y - 0.13, t.BL_X + 0.145, DRN_Y + 0.13)
    via(c, 1, t.BL_X, y(DRN_Y))


@gf.cell
def gd_precharge() -> gf.Component:
    c = gf.Component()
    row_frame(c, W)
    _pmos(c, False)
    _pmos(c, True)
    # Metal2 strap joining both gate pads; Via2 onto the PCHB track
    top = 2 * t.VDD_Y - GPAD_Y
    rect(c, t.METAL2, PAD_X - 0.10, GPAD_Y - 0.32, PAD_X + 0.10, top + 0.32)
    via(c, 2, PAD_X, PCHB_Y)
    rect(c, t.METAL3, 0, PCHB_Y - 0.15, W, PCHB_Y + 0.15)
    # bitline
    rect(c, t.METAL2, t.BL_X - 0.10, 0, t.BL_X + 0.10, t.ROW_PITCH)
    label(c, "BL", 2, t.BL_X, t.ROW_PITCH / 2)
    label(c, "PCHB", 3, W / 2, PCHB_Y)
    return c
