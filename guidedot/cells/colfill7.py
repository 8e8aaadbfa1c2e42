"""gd_colfill7: the mux row's slice under a tap column (COL_PITCH x ROW_PITCH).

The row frame (rails, ties, NWell band) and gd_colmux4p's Metal3 lines passing edge to edge: the
selects SELB0..3 and the DL precharge clock PCHB, on the mux's tracks and at its width, so the muxes
on both sides of a tap column share them. (The precharge row's PCHB passes the tap column in
gd_tap, whose wordline track is the precharge's PCHB track: y = 1.60, 0.30 wide.)"""
from __future__ import annotations

import gdsfactory as gf

from guidedot import tech as t
from guidedot.cells import colmux_p as mp
from guidedot.draw import label, rect, row_frame

W = t.COL_PITCH


@gf.cell
def gd_colfill7() -> gf.Component:
    c = gf.Component()
    row_frame(c, W)
    for name, y in (*((f"SELB{i}", y) for i, y in enumerate(mp.SELB_Y)), ("PCHB", mp.PCHB_Y)):
        rect(c, t.METAL3, 0, y - mp.TRACK_WIRE / 2, W, y + mp.TRACK_WIRE / 2)
        label(c, name, 3, W / 2, y)
    return c
