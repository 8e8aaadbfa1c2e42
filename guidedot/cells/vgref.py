"""gd_vgref: the gate bias VG of the wordline drivers' common-gate restorers, from a dummy dot.

A replica row in one row cell (see views/cdl/gd_vgref.cdl): the follower QREP with its base on
VDD and a copy of the rows' sink (MSREP, gate on VB) make RD, the bank's dot-high level at this
corner; MREP, a copy of the restorer's common-gate NMOS, diode-connected and carrying MPI's small
current, sits on RD, so VG = dot high + Vgs. Drawn with the ME slice's sink and the restorer
of gd_wldrv (diode-connected), in the bipolar-section frame of the ME slices."""
from __future__ import annotations

import gdsfactory as gf

from guidedot import tech as t
from guidedot.cells.menand import (CMOS_W, DOT_Y, NPN_GAP, NPN_Y, VB_Y, VCC_W, VCL_X, bipolar_frame, bipolar_width,
                                   sink, vcl_spine)
from guidedot.cells.wldrv import VG_Y, restorer
from guidedot.devices import npn13g2, npn13g2_ports
from guidedot.draw import label, rect, via, via_stack

REP_X0 = 2.60                        # replica restorer's Activ edge
MPI_L = 4.00                         # MPI: 0.3 / 4.0 um, a few uA


@gf.cell
def gd_vgref() -> gf.Component:
    c = gf.Component()
    ports = npn13g2_ports(1)
    nx = CMOS_W + NPN_GAP - ports.bbox[0]
    w = bipolar_width(nx + ports.bbox[2])
    bipolar_frame(c, CMOS_W, w)
    sink(c)
    restorer(c, REP_X0, diode=True, load_l=MPI_L)
    c.add_ref(npn13g2(1)).move((nx, NPN_Y))
    # RD: the restorer's source bar (Metal3 at DOT_Y) runs on to the replica follower's emitter
    rect(c, t.METAL3, 0, DOT_Y - 0.2, nx + 0.145, DOT_Y + 0.2)
    via(c, 2, nx, DOT_Y)
    # base on VDD: Metal2 off the base plate, Metal3 up to the Metal4 VDD crossing
    bvx = nx + ports.base[2] - 0.145
    by = NPN_Y + (ports.base[1] + ports.base[3]) / 2
    via(c, 1, bvx, by)
    rect(c, t.METAL2, bvx - 0.36, by - 0.1, bvx + 0.36, by + 0.1)
    via(c, 2, bvx, by)
    rect(c, t.METAL3, bvx - 0.1, by - 0.145, bvx + 0.1, t.VDD_Y + 0.145)
    via(c, 3, bvx, t.VDD_Y)
    # collector to the VCC rail
    cy = NPN_Y + (ports.collector[1] + ports.collector[3]) / 2
    via_stack(c, 1, 5, nx, cy, pad=(0.8, 0.2))
    for y in (cy, VB_Y, VG_Y):
        rect(c, t.METAL5, 0, y - (VCC_W / 2 if y == cy else 0.2), w, y + (VCC_W / 2 if y == cy else 0.2))
    # VCL passes (the decoder column's spine from gd_clamp below to the slices above; no device
    # of this cell on it): a pin, so the cell's extraction and netlist carry the line on its net
    vcl_spine(c, None)
    label(c, "VCL", 4, VCL_X, t.ROW_PITCH / 2)
    for name, y in (("VCC", cy), ("VB", VB_Y), ("VG", VG_Y)):
        label(c, name, 5, 0.5 if name != "VG" else w - 0.5, y)
    return c
