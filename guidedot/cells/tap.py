"""Tap and strap slices for the bit array.

gd_tap   COL_PITCH x ROW_PITCH. Every row cell already ties substrate and NWell under its
         rails; this slice adds the vertical Metal4 VSS/VDD straps, joined to the Metal1 rails
         by via stacks, and lets the row's Metal3 wordline pass. One per 16 columns keeps every
         Activ within LU.a/LU.b.
gd_tap2  the same for a half-row bit row (COL_PITCH x HALF_ROW, draw.half_frame): the straps
         at the same x run the full height and past both edges, so a mirrored gd_tap2 above,
         a gd_tap below or beside, continue them."""
from __future__ import annotations

import gdsfactory as gf

from guidedot import tech as t
from guidedot.draw import half_frame, label, rect, row_frame, via

W = t.COL_PITCH
VSS_X, VDD_X = 0.5 * t.TRACK_V, 1.5 * t.TRACK_V


def _stack(c: gf.Component, x: float, y: float) -> None:
    """Metal1 rail -> Metal4 strap at (x, y): Via1..Via3 with Metal2/Metal3 landing pads."""
    for n in (1, 2, 3):
        via(c, n, x, y)
    for m in (2, 3):
        rect(c, t.METALS[m][0], x - 0.12, y - 0.32, x + 0.12, y + 0.32)


@gf.cell
def gd_tap() -> gf.Component:
    c = gf.Component()
    row_frame(c, W)
    for y in (0.0, t.ROW_PITCH):
        _stack(c, VSS_X, y)
    _stack(c, VDD_X, t.VDD_Y)
    rect(c, t.METAL4, VSS_X - 0.10, -0.32, VSS_X + 0.10, t.ROW_PITCH + 0.32)
    rect(c, t.METAL4, VDD_X - 0.10, -0.32, VDD_X + 0.10, t.ROW_PITCH + 0.32)
    rect(c, t.METAL3, 0, t.WL_Y - 0.15, W, t.WL_Y + 0.15)
    label(c, "WL", 3, W / 2, t.WL_Y)
    label(c, "VSS", 4, VSS_X, t.ROW_PITCH / 2)
    label(c, "VDD", 4, VDD_X, t.ROW_PITCH / 2 + 1.0)
    return c


@gf.cell
def gd_tap2() -> gf.Component:
    c = gf.Component()
    half_frame(c, W)
    _stack(c, VSS_X, 0.0)
    _stack(c, VDD_X, t.HALF_ROW)
    rect(c, t.METAL4, VSS_X - 0.10, -0.32, VSS_X + 0.10, t.HALF_ROW + 0.32)
    rect(c, t.METAL4, VDD_X - 0.10, -0.32, VDD_X + 0.10, t.HALF_ROW + 0.32)
    rect(c, t.METAL3, 0, t.WL_Y - 0.15, W, t.WL_Y + 0.15)
    label(c, "WL", 3, W / 2, t.WL_Y)
    label(c, "VSS", 4, VSS_X, t.HALF_ROW / 2)
    label(c, "VDD", 4, VDD_X, t.HALF_ROW / 2)
    return c
