"""gd_colfill: the sense-amp and latch rows' slice under a tap column (COL_PITCH x 15.12).

The rails and ties of gd_senseamp's frame (VSS every ROW_PITCH, VDD between, NWell bands), joined
by Metal4 straps on the tap's tracks (VSS x = 0.24, VDD x = 0.72, as gd_tap), and the SAE / REF
Metal3 lines of the sense-amp row passing edge to edge, so the amps on both sides of a tap column
share them. Under the latches the lines pass too, joined to nothing there."""
from __future__ import annotations

import gdsfactory as gf

from guidedot import tech as t
from guidedot.cells import senseamp as sa
from guidedot.cells.tap import VDD_X, VSS_X
from guidedot.draw import label

W = t.COL_PITCH


@gf.cell
def gd_colfill() -> gf.Component:
    c = gf.Component()
    sa.frame(c, W, sa.H, vss_x=VSS_X, vdd_x=VDD_X)
    sa.lines(c, W)
    label(c, "SAE", 3, W / 2, sa.SAE_Y)
    label(c, "REF", 3, W / 2, sa.REF_Y)
    return c
