"""Edge and corner slices that close the bit array.

gd_edge_row  ends a row (COL_PITCH x ROW_PITCH): rails and ties, no wordline.
gd_edge_col  ends a column (COL_PITCH x HALF_ROW): the shared VSS rail with its substrate
             tie, and the bitline carried to the outer edge for the column periphery.
gd_corner    closes a corner (COL_PITCH x HALF_ROW): the VSS rail and tie only."""
from __future__ import annotations

import gdsfactory as gf

from guidedot import tech as t
from guidedot.draw import boundary, label, rail, rect, row_frame

W = t.COL_PITCH


@gf.cell
def gd_edge_row() -> gf.Component:
    c = gf.Component()
    row_frame(c, W)
    return c


def _column_end(with_bitline: bool) -> gf.Component:
    c = gf.Component()
    rail(c, W, 0.0, "p")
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
