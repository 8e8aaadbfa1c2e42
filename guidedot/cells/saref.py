"""gd_sa_ref: the sense-amp row's slice under the dummy (reference) column (3.84 x 15.12).

gd_senseamp's frame (straps on gd_tap's tracks) and its SAE / REF Metal3 lines edge to edge; the
dummy column's mux (gd_colmux4p) brings its DL down on the Metal5 spine at x = senseamp.DL_X,
where a sense amp's DL would arrive; here the spine drops onto the REF line, so the dummy column
drives REF of every amp in the row.

The REF load (views/cdl/gd_sa_ref.cdl): one PMOS from VDD with its gate on VSS, in half row 2
(free in the amps). REF is precharged with the data lines; at every read the reference row's bit
pulls it down through the dummy group's mux and the load holds it at the level the two set
(about 0.9 V typ): below a data line that stays high (stored 0), above one that a programmed bit
pulls towards |Vtp| through the PMOS mux (stored 1), and low in impedance against the kickback of
every amp on REF (reports/readback.md). The drain drops on a Metal2 riser to the REF line; the
gate's pad goes down to the VSS rail on Metal1. Its length (LOAD_L) sets REF's level: a shorter
one holds REF higher, closer to a stored-0 data line.

TBL: the dummy group's fourth bitline, which a bit on every data wordline discharges (the
replica the read timer's sense instant follows), arrives on Metal2 at the top edge (x = BL_X +
3 COL_PITCH) and stops on a Via2 pad at TBL_Y (on a Metal3 track, the pin), where the macro's
Metal3 to the timer lands; no device here."""
from __future__ import annotations

import gdsfactory as gf

from guidedot import tech as t
from guidedot.cells import senseamp as sa
from guidedot.cells.ctrl import m2v
from guidedot.cells.tap import VDD_X, VSS_X
from guidedot.draw import label, rect, via

W, H = sa.W, sa.H
LOAD_ROW = 2                         # half row of the load (beside the VDD rail at 11.34)
LOAD_L = 0.25                        # the load's length (um)
TBL_X = t.BL_X + 3 * t.COL_PITCH     # 3.60: the dummy group's fourth bitline
TBL_Y = 12.20                        # its Via2 pad: clear of the straps' pads (11.34, 15.12)
RISER_X = sa.cx(1)                   # its drain column: Via1 and the Metal2 riser to REF


@gf.cell
def gd_sa_ref() -> gf.Component:
    """The sense-amp row's slice under the dummy group: the REF load, REF and TBL passing.
    Interchangeable pins: SAE, TBL (pass through; no device of the cell on them)"""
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
    # the load: VDD | gate on VSS | REF
    sa.strip(c, LOAD_ROW, "p", ["VDD", "g", "REF"])
    xg, yg = sa.gate(c, LOAD_ROW, 0, None, "VSS", length=LOAD_L)["p"]
    y_vss = sa.Y(LOAD_ROW, 0.0)
    rect(c, t.METAL1, xg - 0.08, min(y_vss, yg), xg + 0.08, max(y_vss, yg))
    y_via = sa.Y(LOAD_ROW, sa.VIA_P)
    rect(c, t.METAL1, RISER_X - 0.13, y_via - 0.145, RISER_X + 0.13, y_via + 0.145)
    via(c, 1, RISER_X, y_via)
    m2v(c, RISER_X, sa.REF_Y, y_via)
    via(c, 2, RISER_X, sa.REF_Y)
    # TBL: the replica bitline passes down to its pad
    sa.m2v(c, TBL_X, TBL_Y, H - 0.1)
    sa.v2(c, TBL_X, TBL_Y)
    label(c, "TBL", 3, TBL_X, TBL_Y)         # on the pad: a Metal3 track crosses it
    return c
