"""Decoupling of the decoder's bias nodes, for the fill slots beside gd_clamp and gd_vgref.

VCL (the clamp level, ~0.3 V) takes the charge of every inverter that pulls a follower's base
low, and VG (the restorers' gate bias, ~0.9 V) hangs on a diode fed by a few uA: both move
while a read switches unless they are held by capacitance. Each cell is one thin-oxide PMOS
capacitor in the NWell band (two fingers in each half, L 1.06 / W 1.14 um), inverted at either
node's level, under nothing but Metal1 and Metal2 so the macro's wiring passes over it:

gd_decap_vcl  gate on VCL, source / drain / NWell on VDD (|Vgs| = VDD - VCL)
gd_decap_vg   gate on VSS, source / drain on VG, NWell on VDD (|Vgs| = VG)

The node rides a Metal2 bus at VCL_BAR_Y from edge to edge: a row of these cells shares it. The
macros do not place them: in the fill slots right of gd_vgref and gd_clamp (the bus drawn from
those cells by the macro's wiring, commit 1cf8afc) they narrowed both nodes' swing but made the
64x16's reads worse at every corner (reports/readback.md, "Bias nodes"): VG and VCL come from weak
sources that a plain capacitor slows. 4 columns wide, ROW_PITCH tall, with the rails of
gd_fill_dec; a substrate tie under the lower rail only (the upper one may lie under an npn13G2's
tie ring)."""
from __future__ import annotations

import gdsfactory as gf

from guidedot import tech as t
from guidedot.cells.menand import VCL_BAR_Y
from guidedot.draw import boundary, cont, label, nwell_band, rail, rect, via

W = 4 * t.COL_PITCH                  # 3.84
ACT_X0, ACT_X1 = 0.33, W - 0.33      # NW.c from the cell edge (the band may end there)
ACT_Y0, ACT_Y1 = 2.10, 3.24          # lower half (NW.c from the band edge 1.75; pSD clear of the NWell tie)
SD_END = t.CNT_ACT_ENC + t.CNT / 2   # Activ edge to an end contact's centre
SD_X = (ACT_X0 + SD_END, W / 2, ACT_X1 - SD_END)    # source / drain contact columns
GATE_L = round(SD_X[1] - SD_X[0] - t.CNT - 2 * t.CNT_GATE_S, 4)   # 1.06
GPAD_Y = 1.60                        # gate contact, below the Activ (outside the NWell)
BUS_H = 0.26                         # the Metal2 bus
RISER_X = (SD_X[1] + SD_X[2]) / 2    # VSS riser: over the second finger, between the Metal2 columns
RISER_VIA_Y = VCL_BAR_Y + BUS_H / 2 + t.MN_S + 0.145   # its Via1, clear of the bus


def _mirror(y: float, up: bool) -> float:
    return 2 * t.VDD_Y - y if up else y


def _half(c: gf.Component, up: bool, sd_to_vdd: bool) -> None:
    """Two fingers in one half of the NWell band; up mirrors about the VDD rail."""
    def r(layer, x0, y0, x1, y1):
        a, b = sorted((_mirror(y0, up), _mirror(y1, up)))
        rect(c, layer, x0, a, x1, b)

    r(t.ACTIV, ACT_X0, ACT_Y0, ACT_X1, ACT_Y1)
    r(t.PSD, 0, ACT_Y0 - t.PSD_GATE_ENC, W, ACT_Y1 + t.PSD_GATE_ENC)
    for g0 in (SD_X[0] + t.CNT / 2 + t.CNT_GATE_S, SD_X[1] + t.CNT / 2 + t.CNT_GATE_S):
        r(t.GATPOLY, g0, GPAD_Y - 0.15, g0 + GATE_L, ACT_Y1 + t.GAT_EXT)
        gx = g0 + GATE_L / 2
        for dx in (-0.25, 0.25):
            cont(c, gx + dx, _mirror(GPAD_Y, up))
    # the gate contacts' Metal1 strip, under both fingers
    r(t.METAL1, SD_X[0] + 0.19, GPAD_Y - 0.17, SD_X[2] - 0.19, GPAD_Y + 0.17)
    # source / drain: contacts up each column
    n = int((ACT_Y1 - ACT_Y0 - 2 * t.CNT_ACT_ENC + t.CNT_S) // (t.CNT + t.CNT_S))
    y0 = (ACT_Y0 + ACT_Y1) / 2 - (n - 1) * (t.CNT + t.CNT_S) / 2
    for x in SD_X:
        for k in range(n):
            cont(c, x, _mirror(y0 + k * (t.CNT + t.CNT_S), up))
        top = t.VDD_Y if sd_to_vdd else t.VDD_Y - t.RAIL_W / 2 - t.M1_S
        r(t.METAL1, x - 0.13, ACT_Y0 + t.CNT_ACT_ENC - t.M1_ENC_END, x + 0.13, top)


def _decap(node: str) -> gf.Component:
    c = gf.Component()
    vcl = node == "VCL"
    # a substrate tie under the lower rail only (the upper one may meet an npn13G2 tie ring);
    # the upper rail joins it on Metal2 (a riser clear of the node's Metal2)
    rail(c, W, 0.0, "p")
    rail(c, W, t.ROW_PITCH, None)
    rect(c, t.METAL1, RISER_X - 0.13, 0.0, RISER_X + 0.13, RISER_VIA_Y + 0.145)
    via(c, 1, RISER_X, RISER_VIA_Y)
    top_via = t.ROW_PITCH - t.RAIL_W / 2 + t.VIA_W / 2 + 0.01
    via(c, 1, RISER_X, top_via)
    rect(c, t.METAL2, RISER_X - 0.1, RISER_VIA_Y - 0.145, RISER_X + 0.1, top_via)
    rect(c, t.METAL2, RISER_X - 0.145, top_via - 0.1, RISER_X + 0.145, top_via + 0.1)
    nwell_band(c, 0, W, t.NWELL_LO, t.NWELL_HI, left=False, right=False)
    rail(c, W, t.VDD_Y, "n", left=False, right=False)
    boundary(c, W, t.ROW_PITCH)
    for up in (False, True):
        _half(c, up, sd_to_vdd=vcl)
    # the node's bus, edge to edge
    rect(c, t.METAL2, 0, VCL_BAR_Y - BUS_H / 2, W, VCL_BAR_Y + BUS_H / 2)
    # both gate strips joined on Metal2 over the first finger (clear of every column); for VCL the
    # join runs on down to the bus, for VG the lower strip drops to the VSS rail on Metal1
    gx = (SD_X[0] + SD_X[1]) / 2
    for up in (False, True):
        via(c, 1, gx, _mirror(GPAD_Y, up))
    rect(c, t.METAL2, gx - 0.1, VCL_BAR_Y if vcl else GPAD_Y - 0.145, gx + 0.1, _mirror(GPAD_Y, True) + 0.145)
    if not vcl:
        for x in (gx, RISER_X):
            rect(c, t.METAL1, x - 0.13, 0.0, x + 0.13, GPAD_Y)
        for x in SD_X:
            for up in (False, True):
                via(c, 1, x, _mirror(ACT_Y1 - 0.2, up))
            rect(c, t.METAL2, x - 0.1, VCL_BAR_Y, x + 0.1, _mirror(ACT_Y1 - 0.2, True) + 0.145)
    label(c, node, 2, W / 2, VCL_BAR_Y)
    label(c, "VSS", 1, W / 2, 0.0)
    label(c, "VSS", 1, W / 2, t.ROW_PITCH)
    label(c, "VDD", 1, W / 2, t.VDD_Y)
    return c


@gf.cell
def gd_decap_vcl() -> gf.Component:
    return _decap("VCL")


@gf.cell
def gd_decap_vg() -> gf.Component:
    return _decap("VG")
