"""Half-row ROM bit: the gd_rombit transistor (sg13_lv_nmos W 0.36 / L 0.13, drain to the
bitline by the programming Via1, source to VSS, gate on the wordline) in one CoreSite row.

Cell: COL_PITCH x HALF_ROW (0.96 x 3.78), VSS rail at the bottom, VDD rail (NWell tie) on the
top edge. Two wordlines share a decoder row: the lower bit row is placed R0, the upper one
mirrored (MX) on the shared VDD rail, as a pair of standard-cell rows; the pair has the rails,
ties and NWell band of one ROW_PITCH row. Wordline Metal3 at WL_Y (5.96 in the mirrored row),
bitline Metal2 at BL_X, both edge to edge."""
from __future__ import annotations

import gdsfactory as gf

from guidedot import tech as t
from guidedot.cells.rombit import W, bit_device
from guidedot.draw import half_frame, label, rect


def _rombit2(programmed: bool) -> gf.Component:
    c = gf.Component()
    half_frame(c, W)
    bit_device(c, programmed)
    rect(c, t.METAL2, t.BL_X - 0.10, 0, t.BL_X + 0.10, t.HALF_ROW)
    label(c, "BL", 2, t.BL_X, t.HALF_ROW / 2)
    label(c, "WL", 3, W / 2, t.WL_Y)
    return c


@gf.cell
def gd_rombit2_via() -> gf.Component:
    """Programmed half-row bit: drain joined to the bitline by one Via1."""
    return _rombit2(True)


@gf.cell
def gd_rombit2_blank() -> gf.Component:
    """Blank half-row bit: the same transistor, its drain left off the bitline.
    Interchangeable pins: BL, VDD (no device of the cell on either)"""
    return _rombit2(False)
