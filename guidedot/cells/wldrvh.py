"""Half-row clocked wordline drivers gd_wldrvclkh_0 / gd_wldrvclkh_1: the circuit of
gd_wldrvclk_1 (common-gate MCG on VG, clocked foot MFT x2, precharge MPRE, keeper MLD, buffer of
1 / 2 / 4 fingers) in one half row (HALF_ROW tall), for two half-row bit rows per decoder row,
with the common gate of three fingers and the first stage's PMOS of two (X falls faster through
MCG, and Y rises earlier on that slope: reports/read_speed.md, wl_mcg3_yskew).

The driver column holds two per decoder row: gd_wldrvclkh_0 as drawn in the lower half (WL at
WL_Y) and gd_wldrvclkh_1 mirrored (MX) in the upper half (WL at ROW_PITCH - WL_Y). Both restore
the same ME dot; the access-window clock picks the row: the _0 cell's foot and precharge take
SE0, the _1 cell's SE1. The pair makes the 7.56 row frame: VSS rails (substrate ties) at the outer
edges, the shared VDD rail (NWell tie) on the middle edge, NWell NWELL_LO..NWELL_HI drawn by each.
The cell is 9 column pitches wide; gd_wlpass beside it makes up the 12 of the control cells below.

Vertical Metal4 on the 0.48 tracks, edge to edge so the rows join by abutment: SE0, SE1, VG.
The dot enters on Metal3 at the left edge (where the ME slice's DOT bar ends) and rises on a
Metal2 riser to the top edge, which the mirrored cell's riser meets. No Metal5: the ME slice's
Metal5 rails end at the shared edge.

  NMOS   DOT | VG | NX | VG | DOT | VG | NX | SE | X | SE | NX    (MCG_0..2, MFT_0, MFT_1)
  PMOS   keeper (VDD | VSS, L = 1.0 | X) | SE | VDD                (MLD, MPRE)
then the buffer (Y, Z and WL stages):
  NMOS   S | X | Y           S | Y | Z | Y | S | Z | WL | Z | S | Z | WL | Z | S
  PMOS   S | X | Y | X | S   S | Y | Z | Y | S | Z | WL | Z | S | Z | WL | Z | S
The keeper runs left of MPRE along the top of the upper band and shares its X diffusion; its
gate reaches a contact at the left edge, whose Metal1 drops to the VSS rail left of the NMOS.
The second and third stages share a source column: the last stage takes its input on its middle
source column, and its two drains join on Metal2 in the NMOS band."""
from __future__ import annotations

import gdsfactory as gf

from guidedot import tech as t
from guidedot.cells.menand import DOT_Y
from guidedot.cells.wldrv import FINGER, LOAD_L, LOAD_W, N_W, N_Y0, P_W, P_Y0, PAD_Y, _conts
from guidedot.draw import boundary, cont, label, nwell_band, psd_to_edge, rail, rect, via, via_stack

H = t.HALF_ROW
W = 9 * t.COL_PITCH                  # 8.64
SE_X = (t.TRACK_V, 2 * t.TRACK_V)    # SE0, SE1 spines (Metal4)
VG_X = 3 * t.TRACK_V                 # VG strap (Metal4)
ENC = t.CNT / 2 + t.CNT_ACT_ENC      # contact column centre to its Activ edge
# Keeper gate contact next to the left edge (the ME slice's bipolar section keeps its devices
# 2 um from its edge); its Metal1 runs down to the VSS rail there
KG_X, KG_Y = 0.15, 2.50
C0 = 0.55                            # first NMOS column (DOT): its Via1 pad M1.b clear of that drop
NCOL = 6                             # DOT, NX, DOT, NX, X, NX
KS = C0 + 4 * FINGER - ENC - t.GAT_ACT_S - LOAD_L - t.CNT_GATE_S - t.CNT / 2   # keeper source column
DOT_X = 0.36                         # Metal2 riser of the dot, clear of the ME slice's VDD pads (Mn.b)
LOW_Y = N_Y0 + 0.32                  # Via1 row in the NMOS band: NX strap, last stage's drains
DOT_HI_Y = 2.12                      # Metal2 DOT strap over the contact row, Mn.b above VG's pad
SE_Y = 2.30                          # Metal3 run from the SE spine to the foot's gate contact
X_Y = 2.90                           # Metal2 run from X to the first stage's input
KEEP_Y0 = P_Y0 + P_W - LOAD_W        # keeper strip along the top of the PMOS band
M1_TOP = N_Y0 + 0.49 + 0.13          # NMOS-only columns end here, clear of the contact-row pads
STAGE_S = t.ACT_S                    # Activ between the strips (their pSD merges)


def columns() -> tuple[float, ...]:
    """Contact columns of the restorer's NMOS strip: DOT, NX, DOT, NX, X, NX."""
    return tuple(round(C0 + k * FINGER, 4) for k in range(NCOL))


def restorer(c: gf.Component, se: int) -> float:
    """MCG (three fingers), the clocked foot, MPRE and the keeper; the foot and MPRE gates on
    spine SE<se>. Returns the x of the first buffer stage's input column."""
    n = columns()
    g = [x + FINGER / 2 for x in n[:-1]]
    h = ENC
    rect(c, t.ACTIV, n[0] - h, N_Y0, n[-1] + h, N_Y0 + N_W)
    for x in n:
        _conts(c, x, N_Y0, N_W)
    # MPRE (X | SE | VDD) over the foot's right finger and the keeper left of it, sharing X
    rect(c, t.ACTIV, n[4] - h, P_Y0, n[5] + h, P_Y0 + P_W)
    kg1 = n[4] - h - t.GAT_ACT_S              # keeper gate right edge (Gat.d to MPRE's Activ)
    kg0 = kg1 - LOAD_L
    ky = KEEP_Y0 + LOAD_W / 2
    rect(c, t.ACTIV, KS - h, KEEP_Y0, n[4], KEEP_Y0 + LOAD_W)
    rect(c, t.PSD, KS - h - t.PSD_ENC, P_Y0 - t.PSD_GATE_ENC, n[5] + h + t.PSD_ENC, P_Y0 + P_W + t.PSD_GATE_ENC)
    for x in n[4:]:
        _conts(c, x, P_Y0, P_W)
    # gates: VG (MCG) and SE (MFT_0) end in the contact row, SE (MFT_1 + MPRE) runs through both bands
    for i, x in enumerate(g):
        top = P_Y0 + P_W + t.GAT_EXT if i == 4 else PAD_Y + 0.15
        rect(c, t.GATPOLY, x - t.GAT_L / 2, N_Y0 - t.GAT_EXT, x + t.GAT_L / 2, top)
    # VG: bar over the three common gates, contact over the first NX column (its Metal1 ends
    # below), stacked to Metal3 and on to the strap
    rect(c, t.GATPOLY, g[0] - t.GAT_L / 2, PAD_Y - 0.15, g[2] + t.GAT_L / 2, PAD_Y + 0.15)
    cont(c, n[1], PAD_Y)
    rect(c, t.METAL1, n[1] - 0.15, PAD_Y - 0.17, n[1] + 0.15, PAD_Y + 0.17)
    via_stack(c, 1, 3, n[1], PAD_Y, pad=(0.26, 0.56))
    rect(c, t.METAL3, VG_X + 0.145 - 0.75, PAD_Y - 0.1, VG_X + 0.145, PAD_Y + 0.1)   # Mn.d
    via(c, 3, VG_X, PAD_Y)
    # SE: bar joining the foot's gates, contact over the outer NX column, Metal2 up to the
    # Metal3 run and the spine
    rect(c, t.GATPOLY, g[3] - t.GAT_L / 2, PAD_Y - 0.15, n[5] + 0.15, PAD_Y + 0.15)
    cont(c, n[5], PAD_Y)
    rect(c, t.METAL1, n[5] - 0.15, PAD_Y - 0.17, n[5] + 0.15, PAD_Y + 0.17)
    via(c, 1, n[5], PAD_Y)
    rect(c, t.METAL2, n[5] - 0.1, PAD_Y - 0.145, n[5] + 0.1, SE_Y + 0.145)
    via(c, 2, n[5], SE_Y)
    rect(c, t.METAL3, SE_X[se] - 0.145, SE_Y - 0.1, n[5] + 0.145, SE_Y + 0.1)
    via(c, 3, SE_X[se], SE_Y)
    # NX: the three NX columns on a Metal2 strap low in the NMOS band
    for x in (n[1], n[3], n[5]):
        rect(c, t.METAL1, x - 0.13, N_Y0 + 0.02, x + 0.13, M1_TOP)
        via(c, 1, x, LOW_Y)
    rect(c, t.METAL2, n[1] - 0.145, LOW_Y - 0.1, n[5] + 0.145, LOW_Y + 0.1)
    # DOT: both MCG source columns up past the contact row onto a Metal2 strap, which runs left
    # to the riser (left edge Metal3 pin, top edge)
    for x in (n[0], n[2]):
        rect(c, t.METAL1, x - 0.08, N_Y0 + 0.02, x + 0.08, DOT_HI_Y)
        rect(c, t.METAL1, x - 0.13, DOT_HI_Y - 0.145, x + 0.13, DOT_HI_Y + 0.145)
        via(c, 1, x, DOT_HI_Y)
    rect(c, t.METAL2, DOT_X - 0.1, DOT_HI_Y - 0.1, n[2] + 0.145, DOT_HI_Y + 0.1)
    rect(c, t.METAL2, DOT_X - 0.1, DOT_HI_Y - 0.1, DOT_X + 0.1, H)
    via(c, 2, DOT_X, DOT_Y)
    rect(c, t.METAL3, 0, DOT_Y - 0.2, DOT_X + 0.145, DOT_Y + 0.2)
    # X: the middle foot column through to MPRE's drain (and the keeper's), Metal2 to the buffer
    rect(c, t.METAL1, n[4] - 0.08, N_Y0 + 0.02, n[4] + 0.08, P_Y0 + P_W - 0.02)
    rect(c, t.METAL1, n[4] - 0.13, X_Y - 0.145, n[4] + 0.13, X_Y + 0.145)
    via(c, 1, n[4], X_Y)
    xin = n[5] + 2 * h + STAGE_S
    rect(c, t.METAL2, n[4] - 0.145, X_Y - 0.1, xin + 0.1, X_Y + 0.1)
    rect(c, t.METAL2, xin - 0.1, PAD_Y - 0.145, xin + 0.1, X_Y + 0.1)
    # supplies: MPRE and keeper sources up to the VDD rail
    rect(c, t.METAL1, n[5] - 0.08, P_Y0 + 0.02, n[5] + 0.08, H)
    cont(c, KS, ky)
    rect(c, t.METAL1, KS - 0.08, ky - 0.13, KS + 0.08, H)
    # keeper gate: the L = 1.0 poly over the strip, a pad below it out to the contact at the
    # left edge, Metal1 down to the VSS rail
    rect(c, t.GATPOLY, kg0, KEEP_Y0 - t.GAT_EXT, kg1, KEEP_Y0 + LOAD_W + t.GAT_EXT)
    rect(c, t.GATPOLY, KG_X - 0.15, KG_Y - 0.15, kg0 + 0.3, KEEP_Y0 - t.GAT_EXT)
    cont(c, KG_X, KG_Y)
    rect(c, t.METAL1, KG_X - 0.08, 0.0, KG_X + 0.08, KG_Y + 0.13)
    return xin


def _source(c: gf.Component, x: float, nmos: bool = True) -> None:
    """A source column: NMOS contacts down to the VSS rail, PMOS contacts up to the VDD rail."""
    if nmos:
        _, nhi = _conts(c, x, N_Y0, N_W)
        rect(c, t.METAL1, x - 0.08, 0.0, x + 0.08, nhi + 0.13)
    plo, _ = _conts(c, x, P_Y0, P_W)
    rect(c, t.METAL1, x - 0.08, plo - 0.13, x + 0.08, t.VDD_Y)


def _drain(c: gf.Component, x: float, pad_via: bool = True) -> None:
    """A drain column through both bands; pad_via: its Via1 in the contact row."""
    nlo, _ = _conts(c, x, N_Y0, N_W)
    _, phi = _conts(c, x, P_Y0, P_W)
    rect(c, t.METAL1, x - 0.08, nlo - 0.13, x + 0.08, phi + 0.13)
    if pad_via:
        rect(c, t.METAL1, x - 0.13, PAD_Y - 0.145, x + 0.13, PAD_Y + 0.145)
        via(c, 1, x, PAD_Y)


def _input(c: gf.Component, x: float, g0: float, g1: float) -> None:
    """Gate bar from gate g0 to gate g1 in the contact row, its contact on source column x."""
    rect(c, t.GATPOLY, min(x - 0.15, g0 - t.GAT_L / 2), PAD_Y - 0.15, max(x + 0.15, g1 + t.GAT_L / 2), PAD_Y + 0.15)
    cont(c, x, PAD_Y)
    # pad stretched up over the Metal1 track 1.68 (tech.INPUT_PAD_TOP), below the PMOS source
    rect(c, t.METAL1, x - 0.165, PAD_Y - 0.15, x + 0.165, t.INPUT_PAD_TOP)
    via(c, 1, x, PAD_Y)


def _gate(c: gf.Component, x: float, nmos: bool = True) -> None:
    """A gate line at x through the PMOS band, and the NMOS band if nmos (else from the bar up)."""
    y0 = N_Y0 - t.GAT_EXT if nmos else PAD_Y - 0.15
    rect(c, t.GATPOLY, x - t.GAT_L / 2, y0, x + t.GAT_L / 2, P_Y0 + P_W + t.GAT_EXT)


def buffer(c: gf.Component, s: float) -> tuple[float, float]:
    """The three inverters from the first stage's input column s: Y (NMOS one finger, PMOS
    two: VDD | Y | VDD over VSS | Y), Z (two fingers) and WL (four) sharing a source column.
    Returns (the Via1 column of WL, the right Activ edge)."""
    # first stage: the second PMOS finger's gate starts at the bar, clear of the NMOS strip
    y0, y1, y2 = s, s + FINGER, s + 2 * FINGER
    rect(c, t.ACTIV, y0 - ENC, N_Y0, y1 + ENC, N_Y0 + N_W)
    rect(c, t.ACTIV, y0 - ENC, P_Y0, y2 + ENC, P_Y0 + P_W)
    rect(c, t.PSD, y0 - ENC - t.PSD_ENC, P_Y0 - t.PSD_GATE_ENC, y2 + ENC + t.PSD_ENC, P_Y0 + P_W + t.PSD_GATE_ENC)
    _gate(c, y0 + FINGER / 2)
    _gate(c, y1 + FINGER / 2, nmos=False)
    _input(c, y0, y0 + FINGER / 2, y1 + FINGER / 2)
    _source(c, y0)
    _drain(c, y1)
    _source(c, y2, nmos=False)
    # second and third stages on one strip: S | Y | Z | Y | S | Z | WL | Z | S | Z | WL | Z | S
    k = [round(y2 + 2 * ENC + STAGE_S + i * FINGER, 4) for i in range(7)]
    x0, x1 = k[0] - ENC, k[-1] + ENC
    rect(c, t.ACTIV, x0, N_Y0, x1, N_Y0 + N_W)
    rect(c, t.ACTIV, x0, P_Y0, x1, P_Y0 + P_W)
    px0, px1 = psd_to_edge(x0 - t.PSD_ENC, x1 + t.PSD_ENC, W)   # meets the edge as a kit cell's would
    rect(c, t.PSD, px0, P_Y0 - t.PSD_GATE_ENC, px1, P_Y0 + P_W + t.PSD_GATE_ENC)
    gates = [x + FINGER / 2 for x in k[:-1]]
    for x in gates:
        _gate(c, x)
    _input(c, k[0], gates[0], gates[1])                       # Z stage: input Y on its left source
    _input(c, k[4], gates[2], gates[5])                       # WL stage: input Z on its middle source
    for i in (0, 2, 4, 6):
        _source(c, k[i])
    _drain(c, k[1])
    _drain(c, k[3], pad_via=False)                            # Z passes over it on Metal2
    _drain(c, k[5])
    # Y: first stage's drain to the Z stage's input; Z: its drain over to the WL stage's input
    rect(c, t.METAL2, y1 - 0.145, PAD_Y - 0.1, k[0] + 0.145, PAD_Y + 0.1)
    rect(c, t.METAL2, k[1] - 0.145, PAD_Y - 0.1, k[4] + 0.145, PAD_Y + 0.1)
    # WL: both drains on Metal2 low in the NMOS band
    for i in (3, 5):
        rect(c, t.METAL1, k[i] - 0.13, LOW_Y - 0.145, k[i] + 0.13, LOW_Y + 0.145)
        via(c, 1, k[i], LOW_Y)
    rect(c, t.METAL2, k[3] - 0.145, LOW_Y - 0.1, k[5] + 0.145, LOW_Y + 0.1)
    rect(c, t.METAL2, k[5] - 0.1, LOW_Y, k[5] + 0.1, PAD_Y + 0.145)     # up to the Via2 to Metal3
    return k[5], x1


def wldrvh(name: str, se: int) -> gf.Component:
    c = gf.Component()
    xin = restorer(c, se)
    wl, x1 = buffer(c, xin)
    if x1 + 0.25 > W:
        raise ValueError(f"{name}: the buffer ends at {x1}, too near the cell width {W}")
    # frame: VSS rail and substrate tie below, VDD rail and NWell tie on the top edge (shared with
    # the mirrored cell above), NWell as the 7.56 row cells draw it
    rail(c, W, 0.0, "p")
    rail(c, W, H, "n")
    nwell_band(c, 0, W, t.NWELL_LO, t.NWELL_HI)
    boundary(c, W, H)
    label(c, "VSS", 1, W / 2, 0.0)
    label(c, "VDD", 1, W / 2, H)
    via(c, 2, wl, PAD_Y)
    rect(c, t.METAL3, wl - 0.145, PAD_Y - 0.15, W, t.WL_Y + 0.15)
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


PASS_W = 3 * t.COL_PITCH             # 2.88: gd_wlpass, the driver column's 11.52 with the driver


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
