"""Edge and corner slices that close the bit array.

gd_edge_row  ends a row (COL_PITCH x ROW_PITCH): rails and ties, no wordline.
gd_edge_row2 ends a half-row bit row (COL_PITCH x HALF_ROW, draw.half_frame): the same.
gd_edge_sa   ends (or fills) a sense-amp or output-latch row (COL_PITCH x 2 ROW_PITCH): the
             rails, ties and NWell bands of two rows, nothing else.
gd_edge_col  ends a column (COL_PITCH x HALF_ROW): the shared VSS rail with its substrate
             tie, and the bitline carried to the outer edge for the column periphery.
gd_corner    closes a corner (COL_PITCH x HALF_ROW): the VSS rail and tie only.
gd_edge_dec  ends the decoder column over a bipolar section (COL_PITCH x HALF_ROW): the VSS
             rail without a tie, since a rail tie there would meet the npn13G2 tie ring and
             pSD (Act.b, pSD.b, npnG2.c); the HBTs' own rings tie the substrate.
gd_fill_dec  fills a decoder-column row over a bipolar section (COL_PITCH x ROW_PITCH):
             Metal1 rails only, for the same reason."""
from __future__ import annotations

import gdsfactory as gf

from guidedot import tech as t
from guidedot.draw import boundary, half_frame, label, nwell_band, rail, rect, row_frame

W = t.COL_PITCH


@gf.cell
def gd_edge_row() -> gf.Component:
    c = gf.Component()
    row_frame(c, W)
    return c


@gf.cell
def gd_edge_row2() -> gf.Component:
    c = gf.Component()
    half_frame(c, W)
    return c


@gf.cell
def gd_edge_sa() -> gf.Component:
    c = gf.Component()
    for k in range(2):
        y0 = k * t.ROW_PITCH
        rail(c, W, y0, "p")
        nwell_band(c, 0, W, y0 + t.NWELL_LO, y0 + t.NWELL_HI)
        rail(c, W, y0 + t.VDD_Y, "n")
        label(c, "VSS", 1, W / 2, y0)
        label(c, "VDD", 1, W / 2, y0 + t.VDD_Y)
    rail(c, W, 2 * t.ROW_PITCH, "p")
    label(c, "VSS", 1, W / 2, 2 * t.ROW_PITCH)
    boundary(c, W, 2 * t.ROW_PITCH)
    return c


def _column_end(with_bitline: bool, tie: str | None = "p") -> gf.Component:
    c = gf.Component()
    rail(c, W, 0.0, tie)
    boundary(c, W, t.HALF_ROW)
    label(c, "VSS", 1, W / 2, 0.0)
    if with_bitline:
        rect(c, t.METAL2, t.BL_X - 0.10, 0, t.BL_X + 0.10, t.HALF_ROW)
        label(c, "BL", 2, t.BL_X, t.HALF_ROW / 2)
    return c


@gf.cell
def gd_edge_col() -> gf.Component:
    return _column_end(True)


@gf.cell
def gd_corner() -> gf.Component:
    return _column_end(False)


@gf.cell
def gd_edge_dec() -> gf.Component:
    return _column_end(False, tie=None)


@gf.cell
def gd_fill_dec() -> gf.Component:
    c = gf.Component()
    for y in (0.0, t.ROW_PITCH, t.VDD_Y):
        rail(c, W, y, None)
    boundary(c, W, t.ROW_PITCH)
    label(c, "VSS", 1, W / 2, 0.0)
    label(c, "VSS", 1, W / 2, t.ROW_PITCH)
    label(c, "VDD", 1, W / 2, t.VDD_Y)
    return c
