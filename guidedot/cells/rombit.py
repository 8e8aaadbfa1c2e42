"""ROM bit: one sg13_lv_nmos from the bitline to VSS, gate on the row's wordline.

The two variants differ only in the Via1 that joins the drain to the bitline, so the ROM
content is programmed by that via alone. Via present: a selected row pulls the bitline low
(stored 1). Cell: COL_PITCH x ROW_PITCH; bitline Metal2 on the right track, wordline Metal3
strapped to the gate in every cell (no long poly)."""
from __future__ import annotations

import gdsfactory as gf

from guidedot import tech as t
from guidedot.draw import cont, label, rect, row_frame, via

W = t.COL_PITCH
# transistor (vertical channel, gate horizontal)
ACT_X0, ACT_X1 = 0.30, 0.66          # W = 0.36 um
ACT_Y0, ACT_Y1 = 0.40, 1.21
SRC_Y, GATE_Y0, DRN_Y = 0.55, 0.74, 1.06
CNT_X = 0.48
# wordline gate contact (poly pad left of the Activ, above it)
WLPAD_X0, WLPAD_Y0 = 0.10, 1.45
WL_X, WL_Y = 0.25, t.WL_Y
WL_PAD = (0.12, 0.32)                # the wordline strap's Metal2 pad: half width, half height
DEVICE_W = ACT_X1 - ACT_X0


def bit_device(c: gf.Component, programmed: bool) -> None:
    """The transistor, its wordline strap up to the Metal3 wordline and the drain pad (joined to
    the bitline track by the programming Via1), all below the NWell band (y < NWELL_LO), so the
    half-row bit (rombit2) draws the same device in its own frame."""
    rect(c, t.ACTIV, ACT_X0, ACT_Y0, ACT_X1, ACT_Y1)
    # gate, the poly strip up the left side, and the contact pad
    rect(c, t.GATPOLY, ACT_X0 - t.GAT_EXT, GATE_Y0, ACT_X1 + t.GAT_EXT, GATE_Y0 + t.GAT_L)
    rect(c, t.GATPOLY, WLPAD_X0, GATE_Y0, ACT_X0 - t.GAT_ACT_S, WLPAD_Y0)
    rect(c, t.GATPOLY, WLPAD_X0, WLPAD_Y0, WLPAD_X0 + 0.30, WLPAD_Y0 + 0.30)
    cont(c, WL_X, WL_Y)
    # source to the VSS rail
    cont(c, CNT_X, SRC_Y)
    rect(c, t.METAL1, CNT_X - 0.08, 0.0, CNT_X + 0.08, SRC_Y + 0.13)
    # drain pad reaching under the bitline
    cont(c, CNT_X, DRN_Y)
    rect(c, t.METAL1, 0.35, DRN_Y - 0.13, t.BL_X + 0.145, DRN_Y + 0.13)
    if programmed:
        via(c, 1, t.BL_X, DRN_Y)
    # wordline: Metal1 pad -> Via1 -> Metal2 pad -> Via2 -> Metal3 wordline
    rect(c, t.METAL1, WLPAD_X0, WL_Y - 0.17, WLPAD_X0 + 0.30, WL_Y + 0.17)
    via(c, 1, WL_X, WL_Y)
    rect(c, t.METAL2, WL_X - WL_PAD[0], WL_Y - WL_PAD[1], WL_X + WL_PAD[0], WL_Y + WL_PAD[1])
    via(c, 2, WL_X, WL_Y)
    rect(c, t.METAL3, 0, WL_Y - 0.15, W, WL_Y + 0.15)


def _rombit(programmed: bool) -> gf.Component:
    c = gf.Component()
    row_frame(c, W)
    bit_device(c, programmed)
    # bitline
    rect(c, t.METAL2, t.BL_X - 0.10, 0, t.BL_X + 0.10, t.ROW_PITCH)
    label(c, "BL", 2, t.BL_X, t.ROW_PITCH / 2)
    label(c, "WL", 3, W / 2, WL_Y)
    return c


@gf.cell
def gd_rombit_via() -> gf.Component:
    """Programmed bit: drain joined to the bitline by one Via1."""
    return _rombit(True)


@gf.cell
def gd_rombit_blank() -> gf.Component:
    """Blank bit: the same transistor, its drain left off the bitline.
    Interchangeable pins: BL, VDD (no device of the cell on either)"""
    return _rombit(False)
