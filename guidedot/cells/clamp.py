"""gd_clamp: the reference-diode clamp (000_c4415c0bb4ad2868.txt, fig. 1b).

A diode-connected npn13G2 (collector and base on VCL, emitter on VSS) holds VCL one Vbe above
VSS; MBIAS, a long PMOS with its gate on VSS, sets the standing current. The decoder
inverters return their lows to VCL (Metal5 rail), which limits the reverse Vbe a deselected
follower sees. One row cell, with the same rails and read-path tracks as the ME slices."""
from __future__ import annotations

import gdsfactory as gf

from guidedot import tech as t
from guidedot.cells.menand import NPN_GAP, NPN_Y, VCL_BAR_Y, bipolar_frame, bipolar_width
from guidedot.devices import npn13g2, npn13g2_ports
from guidedot.draw import cont, label, rect, via, via_stack

CMOS_W = 6 * t.COL_PITCH             # 5.76
P_X0, P_Y0, P_W, P_L = 0.60, 2.45, 0.30, 4.00   # MBIAS: horizontal channel in the NWell band
GATE_PAD_Y = 2.10


@gf.cell
def gd_clamp() -> gf.Component:
    c = gf.Component()
    ports = npn13g2_ports(1)
    nx0 = CMOS_W + NPN_GAP - ports.bbox[0]
    w = bipolar_width(nx0 + ports.bbox[2])
    bipolar_frame(c, CMOS_W, w)
    rect(c, t.METAL5, 0, VCL_BAR_Y - 0.2, w, VCL_BAR_Y + 0.2)
    # MBIAS
    ends = t.CNT_ACT_ENC + t.CNT + t.CNT_GATE_S
    x1 = P_X0 + 2 * ends + P_L
    py = P_Y0 + P_W / 2
    rect(c, t.ACTIV, P_X0, P_Y0, x1, P_Y0 + P_W)
    rect(c, t.PSD, P_X0 - t.PSD_ENC, P_Y0 - t.PSD_GATE_ENC, x1 + t.PSD_ENC, P_Y0 + P_W + t.PSD_GATE_ENC)
    g0 = P_X0 + ends
    rect(c, t.GATPOLY, g0, GATE_PAD_Y - 0.15, g0 + P_L, P_Y0 + P_W + t.GAT_EXT)
    gx = g0 + P_L / 2
    cont(c, gx, GATE_PAD_Y)
    rect(c, t.METAL1, gx - 0.08, 0.0, gx + 0.08, GATE_PAD_Y + 0.13)      # gate to VSS
    src, drn = P_X0 + 0.15, x1 - 0.15
    cont(c, src, py)
    cont(c, drn, py)
    rect(c, t.METAL1, src - 0.08, py - 0.13, src + 0.08, t.VDD_Y)       # source to VDD
    rect(c, t.METAL1, drn - 0.13, py - 0.175, drn + 0.13, py + 0.175)
    via(c, 1, drn, py)
    rect(c, t.METAL2, drn - 0.1, VCL_BAR_Y - 0.15, drn + 0.1, py + 0.145)
    via_stack(c, 2, 5, drn, VCL_BAR_Y)
    rect(c, t.METAL2, drn - 0.28, VCL_BAR_Y - 0.13, drn + 0.28, VCL_BAR_Y + 0.13)
    # diode-connected npn13G2: base and collector joined on Metal3, down to the VCL rail
    c.add_ref(npn13g2(1)).move((nx0, NPN_Y))
    by = NPN_Y + (ports.base[1] + ports.base[3]) / 2
    cy = NPN_Y + (ports.collector[1] + ports.collector[3]) / 2
    via_stack(c, 1, 3, nx0, by, pad=(0.8, 0.2))
    via_stack(c, 1, 3, nx0, cy, pad=(0.8, 0.2))
    rect(c, t.METAL3, nx0 - 0.1, VCL_BAR_Y - 0.15, nx0 + 0.1, cy + 0.15)
    via_stack(c, 3, 5, nx0, VCL_BAR_Y)
    # emitter to VSS: Metal2 off the emitter plate, down to the VSS rail
    ex = nx0 + 2.1
    ey = NPN_Y + (ports.emitter[1] + ports.emitter[3]) / 2
    rect(c, t.METAL2, nx0 + 0.5, ey - 0.2, ex + 0.1, ey + 0.2)
    rect(c, t.METAL2, ex - 0.1, -0.145, ex + 0.1, ey + 0.2)
    via(c, 1, ex, 0.0)
    label(c, "VCL", 5, 0.5, VCL_BAR_Y)
    return c
