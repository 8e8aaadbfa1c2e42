"""Half-row clocked wordline drivers gd_wldrvclkh_0 / gd_wldrvclkh_1: the circuit of
gd_wldrvclk_1 (common-gate MCG on VG, clocked foot MFT x2, precharge MPRE, keeper MLD, buffer of
1 / 2 / 4 fingers) in one half row (HALF_ROW tall), for two half-row bit rows per decoder row.

The driver column holds two per decoder row: gd_wldrvclkh_0 as drawn in the lower half (WL at
WL_Y) and gd_wldrvclkh_1 mirrored (MX) in the upper half (WL at ROW_PITCH - WL_Y). Both restore
the same ME dot; the access-window clock picks the row: the _0 cell's foot and precharge take
SE0, the _1 cell's SE1. The pair makes the 7.56 row frame: VSS rails (substrate ties) at the outer
edges, the shared VDD rail (NWell tie) on the middle edge, NWell NWELL_LO..NWELL_HI drawn by each.

Vertical Metal4 on the 0.48 tracks, edge to edge so the rows join by abutment: SE0, SE1, VG.
The dot enters on Metal3 at the left edge (where the ME slice's DOT bar ends) and rises on a
Metal2 riser to the top edge, which the mirrored cell's riser meets. No Metal5: the ME slice's
Metal5 rails end at the shared edge.

  NMOS   DOT | VG | NX | SE | X | SE | NX      (MCG, MFT_0, MFT_1), then the buffer
  PMOS   keeper (VDD | VSS, L = 1.0 | X) | SE | VDD   (MLD, MPRE), then the buffer
The keeper runs left of MPRE along the top of the upper band and shares its X diffusion; its
gate drops to the VSS rail left of the NMOS; the common gate reaches the VG strap on Metal3."""
from __future__ import annotations

import gdsfactory as gf

from guidedot import tech as t
from guidedot.cells.menand import DOT_Y
from guidedot.cells.wldrv import FINGER, LOAD_L, LOAD_W, N_W, N_Y0, P_W, P_Y0, PAD_Y, STAGES, _conts, _link, inverter
from guidedot.draw import boundary, cont, label, nwell_band, psd_to_edge, rail, rect, via, via_stack

H = t.HALF_ROW
W = 8 * t.COL_PITCH                  # 7.68
SE_X = (t.TRACK_V, 2 * t.TRACK_V)    # SE0, SE1 spines (Metal4)
VG_X = 3 * t.TRACK_V                 # VG strap (Metal4)
ENC = t.CNT / 2 + t.CNT_ACT_ENC      # contact column centre to its Activ edge
# The keeper's Activ starts next to the left edge (the ME slice's bipolar section keeps its devices
# 2 um from its edge); its source column also carries the gate's drop to VSS (KG_X)
KEEP_X0 = 0.10
KS = KEEP_X0 + ENC                   # keeper source column
C2 = KS + t.CNT / 2 + t.CNT_GATE_S + LOAD_L + t.GAT_ACT_S + ENC   # X column: MPRE's Activ Gat.d from the keeper gate
C0 = C2 - 2 * FINGER                 # MCG source column (DOT)
STAGE_S = t.ACT_S                    # Activ between the strips (their pSD merges)
DOT_X = 0.36                         # Metal2 riser of the dot, clear of the ME slice's VDD pads (Mn.b)
LOW_Y = N_Y0 + 0.32                  # Via1 row in the NMOS band: DOT run, NX strap
SE_Y = 2.30                          # Metal3 run from the SE spine to the foot's gate contact
X_Y = 2.90                           # Metal2 run from X to the first stage's input
KEEP_Y0 = P_Y0 + P_W - LOAD_W        # keeper strip along the top of the PMOS band
KG_X, KG_Y = KS, 2.50                # keeper gate contact; Metal1 from it down to the VSS rail
M1_TOP = N_Y0 + 0.49 + 0.13          # NMOS-only columns end here, clear of the contact-row pads


def columns() -> tuple[float, float, float, float]:
    """Contact columns of the restorer's NMOS strip: DOT, NX, X, NX."""
    return tuple(C0 + k * FINGER for k in range(4))


def restorer(c: gf.Component, se: int) -> float:
    """MCG, the clocked foot, MPRE and the keeper; the foot and MPRE gates on spine SE<se>.
    Returns the x of the first buffer stage's Activ edge (its input column is X's)."""
    c0, c1, c2, c3 = columns()
    g0, g1, g2 = (x + FINGER / 2 for x in (c0, c1, c2))
    h = ENC
    rect(c, t.ACTIV, c0 - h, N_Y0, c3 + h, N_Y0 + N_W)
    for x in (c0, c1, c2, c3):
        _conts(c, x, N_Y0, N_W)
    # MPRE (X | SE | VDD) and the keeper strip left of it, sharing the X diffusion
    rect(c, t.ACTIV, c2 - h, P_Y0, c3 + h, P_Y0 + P_W)
    kg1 = c2 - h - t.GAT_ACT_S                # keeper gate right edge (Gat.d to MPRE's Activ)
    kg0 = kg1 - LOAD_L
    ks = KS
    ky = KEEP_Y0 + LOAD_W / 2
    rect(c, t.ACTIV, ks - h, KEEP_Y0, c2, KEEP_Y0 + LOAD_W)
    rect(c, t.PSD, ks - h - t.PSD_ENC, P_Y0 - t.PSD_GATE_ENC, c3 + h + t.PSD_ENC, P_Y0 + P_W + t.PSD_GATE_ENC)
    for x in (c2, c3):
        _conts(c, x, P_Y0, P_W)
    # gates: VG (MCG) and SE (MFT_0) end in the contact row, SE (MFT_1 + MPRE) runs through both bands
    for g, top in ((g0, PAD_Y + 0.15), (g1, PAD_Y + 0.15), (g2, P_Y0 + P_W + t.GAT_EXT)):
        rect(c, t.GATPOLY, g - t.GAT_L / 2, N_Y0 - t.GAT_EXT, g + t.GAT_L / 2, top)
    # VG: contact on the common gate, stacked to Metal3 and on to the strap
    rect(c, t.GATPOLY, g0 - 0.15, PAD_Y - 0.15, g0 + 0.15, PAD_Y + 0.15)
    cont(c, g0, PAD_Y)
    rect(c, t.METAL1, g0 - 0.15, PAD_Y - 0.17, g0 + 0.15, PAD_Y + 0.17)
    via_stack(c, 1, 3, g0, PAD_Y, pad=(0.26, 0.56))
    rect(c, t.METAL3, g0 - 0.145, PAD_Y - 0.1, VG_X + 0.145, PAD_Y + 0.1)
    via(c, 3, VG_X, PAD_Y)
    # SE: bar joining the foot's gates, contact over the outer NX column, Metal2 up to the
    # Metal3 run and the spine
    rect(c, t.GATPOLY, g1 - t.GAT_L / 2, PAD_Y - 0.15, c3 + 0.15, PAD_Y + 0.15)
    cont(c, c3, PAD_Y)
    rect(c, t.METAL1, c3 - 0.15, PAD_Y - 0.17, c3 + 0.15, PAD_Y + 0.17)
    via(c, 1, c3, PAD_Y)
    rect(c, t.METAL2, c3 - 0.1, PAD_Y - 0.145, c3 + 0.1, SE_Y + 0.145)
    via(c, 2, c3, SE_Y)
    rect(c, t.METAL3, SE_X[se] - 0.145, SE_Y - 0.1, c3 + 0.145, SE_Y + 0.1)
    via(c, 3, SE_X[se], SE_Y)
    # DOT: MCG source -> Metal2 run left to the riser (left edge Metal3 pin, top edge)
    for x in (c0, c1, c3):
        rect(c, t.METAL1, x - 0.13, N_Y0 + 0.02, x + 0.13, M1_TOP)
    via(c, 1, c0, LOW_Y)
    rect(c, t.METAL2, DOT_X - 0.1, LOW_Y - 0.1, c0 + 0.145, LOW_Y + 0.1)
    rect(c, t.METAL2, DOT_X - 0.1, LOW_Y - 0.1, DOT_X + 0.1, H)
    via(c, 2, DOT_X, DOT_Y)
    rect(c, t.METAL3, 0, DOT_Y - 0.2, DOT_X + 0.145, DOT_Y + 0.2)
    # NX: both outer foot columns on a Metal2 strap
    for x in (c1, c3):
        via(c, 1, x, LOW_Y)
    rect(c, t.METAL2, c1 - 0.145, LOW_Y - 0.1, c3 + 0.145, LOW_Y + 0.1)
    # X: the middle foot column through to MPRE's drain (and the keeper's), Metal2 to the buffer
    rect(c, t.METAL1, c2 - 0.08, N_Y0 + 0.02, c2 + 0.08, P_Y0 + P_W - 0.02)
    rect(c, t.METAL1, c2 - 0.13, X_Y - 0.145, c2 + 0.13, X_Y + 0.145)
    via(c, 1, c2, X_Y)
    xin = c3 + FINGER
    rect(c, t.METAL2, c2 - 0.145, X_Y - 0.1, xin + 0.1, X_Y + 0.1)
    rect(c, t.METAL2, xin - 0.1, PAD_Y - 0.145, xin + 0.1, X_Y + 0.1)
    # supplies: MPRE and keeper sources up to the VDD rail
    rect(c, t.METAL1, c3 - 0.08, P_Y0 + 0.02, c3 + 0.08, H)
    cont(c, ks, ky)
    rect(c, t.METAL1, ks - 0.08, ky - 0.13, ks + 0.08, H)
    # keeper gate: the L = 1.0 poly over the strip, a pad below it, Metal1 down to the VSS rail
    rect(c, t.GATPOLY, kg0, KEEP_Y0 - t.GAT_EXT, kg1, KEEP_Y0 + LOAD_W + t.GAT_EXT)
    rect(c, t.GATPOLY, KG_X - 0.15, KG_Y - 0.15, kg0 + 0.3, KEEP_Y0 - t.GAT_EXT)
    cont(c, KG_X, KG_Y)
    rect(c, t.METAL1, KG_X - 0.08, 0.0, KG_X + 0.08, KG_Y + 0.13)
    return c3 + h + STAGE_S


def wldrvh(name: str, se: int) -> gf.Component:
    c = gf.Component()
    x = restorer(c, se)
    out = None
    for i, fingers in enumerate(STAGES["gd_wldrvclk_1"]):
        x0 = x
        xin, strap_end, x1 = inverter(c, x0, fingers)
        if i == 0:
            via(c, 1, xin, PAD_Y)
        else:
            _link(c, out, xin)
        out, x = strap_end, x1 + STAGE_S
    if x1 + 0.25 > W:
        raise ValueError(f"{name}: the buffer ends at {x1}, too near the cell width {W}")
    # the last stage's pSD meets the edge as a kit cell's would (draw.psd_to_edge)
    px0, px1 = psd_to_edge(x0 - t.PSD_ENC, x1 + t.PSD_ENC, W)
    rect(c, t.PSD, px0, P_Y0 - t.PSD_GATE_ENC, px1, P_Y0 + P_W + t.PSD_GATE_ENC)
    # frame: VSS rail and substrate tie below, VDD rail and NWell tie on the top edge (shared with
    # the mirrored cell above), NWell as the 7.56 row cells draw it
    rail(c, W, 0.0, "p")
    rail(c, W, H, "n")
    nwell_band(c, 0, W, t.NWELL_LO, t.NWELL_HI)
    boundary(c, W, H)
    label(c, "VSS", 1, W / 2, 0.0)
    label(c, "VDD", 1, W / 2, H)
    via(c, 2, out - 0.145, PAD_Y)
    rect(c, t.METAL3, out - 0.29, PAD_Y - 0.15, W, t.WL_Y + 0.15)
    label(c, "WL", 3, W - 0.3, t.WL_Y)
    label(c, "DOT", 3, 0.2, DOT_Y)
    for pin, xs in (("SE0", SE_X[0]), ("SE1", SE_X[1]), ("VG", VG_X)):
        rect(c, t.METAL4, xs - 0.1, 0.0, xs + 0.1, H)
        label(c, pin, 4, xs, H / 2)
    return c


@gf.cell
def gd_wldrvclkh_0() -> gf.Component:
    return wldrvh("gd_wldrvclkh_0", 0)


@gf.cell
def gd_wldrvclkh_1() -> gf.Component:
    return wldrvh("gd_wldrvclkh_1", 1)


PASS_W = 4 * t.COL_PITCH             # 3.84: gd_wlpass


@gf.cell
def gd_wlpass() -> gf.Component:
    """Carries a half row's wordline from the driver column to the bits (R0 below, MX above,
    as the drivers), so the driver column is as wide as the control cells under it."""
    from guidedot.draw import half_frame

    c = gf.Component()
    half_frame(c, PASS_W)
    rect(c, t.METAL3, 0, t.WL_Y - 0.15, PASS_W, t.WL_Y + 0.15)
    label(c, "WL", 3, PASS_W / 2, t.WL_Y)
    return c
