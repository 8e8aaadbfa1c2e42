"""gd_clamp: the reference-diode clamp ("MULTI-EMITTER BiCMOS Logic circuit family", section
BENEFITS OF THE MULTI-EMITTER APPROACH).

The kit's Schottky diode (schottky_nbl1, anode on VCL, cathode and substrate on VSS) holds
VCL about 0.3 V above VSS; MBIAS, a long PMOS with its gate on VSS, sets its standing current.
The decoder inverters return their lows to VCL (Metal5 rail), which limits the reverse Vbe a
deselected follower sees. A pn or npn13G2 diode (about 0.7 V) would leave the followers half
on and cost several times the select delay at a 1.2 V supply; a Schottky drop costs little.
One row cell, with the same rails, read-path tracks and CMOS-section width as the ME slices,
so the diode (and its ThickGateOx, TGO.b/TGO.e) sits under or over their bipolar sections."""
from __future__ import annotations

import gdsfactory as gf

from guidedot import tech as t
from guidedot.cells.menand import CMOS_W, NPN_GAP, VCL_BAR_Y, VCL_X, bipolar_frame, bipolar_width, vcl_spine
from guidedot.devices import schottky
from guidedot.draw import cont, label, rect, via, via_stack

P_X0, P_Y0, P_W, P_L = 0.60, 2.45, 0.30, 4.00   # MBIAS: horizontal channel in the NWell band
GATE_PAD_Y = 2.10
DIODE_Y = 3.00                       # Schottky PCell origin: its tie ring and pSD clear the
                                     # rail ties of the rows above and below


ANODE_DX = 0.6                       # centre of the Schottky's anode plate from its origin


def anode_x() -> float:
    """x of the anode riser (the Metal3 that joins the diode to the VCL rail)."""
    return CMOS_W + NPN_GAP - schottky().dbbox().left + ANODE_DX


@gf.cell
def gd_clamp() -> gf.Component:
    c = gf.Component()
    box = schottky().dbbox()
    sx = anode_x() - ANODE_DX
    w = bipolar_width(sx + box.right)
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
    # to the VCL rail and the slices' VCL spine (Metal4 edge to edge, shared by abutment)
    rect(c, t.METAL2, VCL_X - 0.145, VCL_BAR_Y - 0.13, drn + 0.1, VCL_BAR_Y + 0.13)
    vcl_spine(c, VCL_BAR_Y)
    # Schottky reference diode: anode up from its Metal2 plate on Metal3 to the VCL rail;
    # cathode and substrate ties to the VSS rails on Metal1
    c.add_ref(schottky()).move((sx, DIODE_Y))
    ax = anode_x()
    via(c, 2, ax, DIODE_Y - 1.2)
    rect(c, t.METAL3, ax - 0.1, VCL_BAR_Y - 0.15, ax + 0.1, DIODE_Y - 1.2 + 0.145)
    via_stack(c, 3, 5, ax, VCL_BAR_Y)
    rect(c, t.METAL1, ax - 0.15, DIODE_Y + 3.2, ax + 0.15, t.ROW_PITCH)
    for bx in (sx - 2.15, sx + 3.35):
        rect(c, t.METAL1, bx - 0.15, 0.0, bx + 0.15, DIODE_Y - 1.9)
        rect(c, t.METAL1, bx - 0.15, DIODE_Y + 3.4, bx + 0.15, t.ROW_PITCH)
    label(c, "VCL", 5, 0.5, VCL_BAR_Y)
    return c
