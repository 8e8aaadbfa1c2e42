"""gd_sa_ref: the sense-amp row's slice under the dummy (reference) column (3.84 x 15.12).

gd_senseamp's frame (straps on gd_tap's tracks) and its SAE / REF Metal3 lines edge to edge, and no devices: the dummy
column's mux (gd_colmux4p) brings its DL down on the Metal5 spine at x = senseamp.DL_X, where a
sense amp's DL would arrive; here the spine drops onto the REF line, so the dummy column drives
REF of every amp in the row. No decap on REF: the reference level after the amps' kickback is set
by the dummy column's discharge rate (reports/column_read.md), which a capacitor would move."""
from __future__ import annotations

import gdsfactory as gf

from guidedot.cells import senseamp as sa
from guidedot.cells.tap import VDD_X, VSS_X
from guidedot.draw import label

W, H = sa.W, sa.H


@gf.cell
def gd_sa_ref() -> gf.Component:
    c = gf.Component()
    # straps on gd_colfill's tracks: the bottom VSS stack (0.28 past the edge) then meets the top
    # one of a gd_colfill under it, or clears a latch's; on the amp's track (x = 3.36) it would
    # clip the top stack of the last of four gd_colfill (x = 3.12)
    sa.frame(c, vss_x=VSS_X, vdd_x=VDD_X)
    sa.lines(c)
    label(c, "SAE", 3, W / 2, sa.SAE_Y)
    label(c, "REF", 3, W / 2, sa.REF_Y)
    # REF: the spine from the top edge drops onto the line (Via4, Via3)
    sa.stack(c, 3, 5, sa.DL_X, sa.REF_Y)
    sa.spine(c, sa.DL_X, sa.REF_Y, H)
    return c
