"""Half-row ROM bit: the gd_rombit transistor (sg13_lv_nmos W 0.36 / L 0.13, drain to the
bitline by the programming Via1, source to VSS, gate on the wordline) in one CoreSite row.

Cell: COL_PITCH x HALF_ROW (0.96 x 3.78), VSS rail at the bottom, VDD rail (NWell tie) on the
top edge. Two wordlines share a decoder row: the lower bit row is placed R0, the upper one
mirrored (MX) on the shared VDD rail, as a pair of standard-cell rows; the pair has the rails,
ties and NWell band of one ROW_PITCH row. Wordline Metal3 at WL_Y (5.96 in the mirrored row),
bitline Metal2 at BL_X, both edge to edge.

Shield: the cell's other Metal2 track (SHIELD_X) carries a supply line between every two
bitlines, so a bitline that holds its precharge is not pulled down through side-wall coupling
by neighbours that discharge in the same read (Metal2 to Metal2 is most of a bitline's coupling
to its neighbours, about 2 fF each over 16 rows in the flat extraction). It stops Mn.b short of the
wordline's Metal2 pad, which lies on the same track: the part under the VSS rail is tied to VSS,
the part under the VDD rail to VDD, each by a Via1 centred on the rail, so a bit and its mirrored
neighbour draw the same via."""
from __future__ import annotations

import gdsfactory as gf

from guidedot import tech as t
from guidedot.cells.rombit import W, WL_PAD, WL_Y, bit_device
from guidedot.draw import half_frame, label, rect, via


SHIELD_X = t.COL_PITCH - t.BL_X                 # the other Metal2 track of the column (0.24)
WL_PAD_Y = (WL_Y - WL_PAD[1], WL_Y + WL_PAD[1])   # the wordline's Metal2 pad on that track (rombit.bit_device)
SHIELD_END_ENC = 0.05                           # Metal2 past a Via1 at the shield's end (end enclosure)


def shield(c: gf.Component) -> None:
    """The Metal2 shield on SHIELD_X: below the wordline pad down to the VSS rail's Via1, above it
    up to the VDD rail's Via1 (both vias centred on the cell's edge rails)."""
    half = t.MN_W / 2
    end = t.VIA_W / 2 + SHIELD_END_ENC
    rect(c, t.METAL2, SHIELD_X - half, -end, SHIELD_X + half, WL_PAD_Y[0] - t.MN_S)
    rect(c, t.METAL2, SHIELD_X - half, WL_PAD_Y[1] + t.MN_S, SHIELD_X + half, t.HALF_ROW + end)
    via(c, 1, SHIELD_X, 0.0)
    via(c, 1, SHIELD_X, t.HALF_ROW)


def _rombit2(programmed: bool) -> gf.Component:
    c = gf.Component()
    half_frame(c, W)
    bit_device(c, programmed)
    shield(c)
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
