"""Technology facts in one place: layers, the rules the cells rely on, the slice grid,
supplies and the metal assignment. Nothing else in the project hard-codes a layer number.

Rule values are the kit's (libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json);
the names in comments are the kit's rule names.
"""
from __future__ import annotations

import os
from pathlib import Path

from ihp import LAYER, PDK  # ihp-gdsfactory's layer map; we add nothing to it

PDK.activate()  # $PDK may name another kit on this machine

PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
KLAYOUT_TECH = PDK_ROOT / "libs.tech" / "klayout" / "tech"
STDCELL_GDS = PDK_ROOT / "libs.ref" / "sg13g2_stdcell" / "gds" / "sg13g2_stdcell.gds"

# --- layers (kit names) -------------------------------------------------------------------
ACTIV = LAYER.Activdrawing
GATPOLY = LAYER.GatPolydrawing
CONT = LAYER.Contdrawing
PSD = LAYER.pSDdrawing
NWELL = LAYER.NWelldrawing
METAL1, METAL1_PIN, METAL1_TEXT = LAYER.Metal1drawing, LAYER.Metal1pin, LAYER.Metal1text
VIA1 = LAYER.Via1drawing
METAL2, METAL2_PIN, METAL2_TEXT = LAYER.Metal2drawing, LAYER.Metal2pin, LAYER.Metal2text
VIA2 = LAYER.Via2drawing
METAL3, METAL3_PIN, METAL3_TEXT = LAYER.Metal3drawing, LAYER.Metal3pin, LAYER.Metal3text
VIA3 = LAYER.Via3drawing
METAL4, METAL4_PIN, METAL4_TEXT = LAYER.Metal4drawing, LAYER.Metal4pin, LAYER.Metal4text
VIA4 = LAYER.Via4drawing
METAL5, METAL5_PIN, METAL5_TEXT = LAYER.Metal5drawing, LAYER.Metal5pin, LAYER.Metal5text
TOPVIA1 = LAYER.TopVia1drawing          # Metal5 to TopMetal1
TOPMETAL1, TOPMETAL1_PIN, TOPMETAL1_TEXT = LAYER.TopMetal1drawing, LAYER.TopMetal1pin, LAYER.TopMetal1text
PR_BOUNDARY = LAYER.prBoundarydrawing
PR_BOUNDARY_STD = LAYER.prBoundaryboundary  # sg13g2_stdcell draws its cell boundary on 189/4

# Layers compared against the kit's standard cells (no kit cell is copied).
XOR_LAYERS = {"Activ": ACTIV, "GatPoly": GATPOLY, "Metal1": METAL1}

# metal level -> (drawing, pin, text) and via below it
METALS = {
    1: (METAL1, METAL1_PIN, METAL1_TEXT),
    2: (METAL2, METAL2_PIN, METAL2_TEXT),
    3: (METAL3, METAL3_PIN, METAL3_TEXT),
    4: (METAL4, METAL4_PIN, METAL4_TEXT),
    5: (METAL5, METAL5_PIN, METAL5_TEXT),
}
VIAS = {1: VIA1, 2: VIA2, 3: VIA3, 4: VIA4}  # VIAS[n] joins Metal n and Metal n+1

# --- rules the generators rely on (um) ----------------------------------------------------
GRID = 0.005
ACT_W, ACT_S = 0.15, 0.21            # Act.a, Act.b
GAT_L, GAT_S = 0.13, 0.18            # Gat.a, Gat.b
GAT_EXT = 0.18                       # Gat.c  poly end-cap past Activ
GAT_ACT_S = 0.07                     # Gat.d  field poly to Activ
CNT, CNT_S = 0.16, 0.18              # Cnt.a, Cnt.b
CNT_ACT_ENC = 0.07                   # Cnt.c
CNT_POLY_ENC = 0.07                  # Cnt.d
CNT_GATE_S = 0.11                    # Cnt.f  Cont on Activ to gate
CNT_POLY_ACT_S = 0.14                # Cnt.e  Cont on GatPoly to Activ
M1_W, M1_S, M1_ENC_END = 0.16, 0.18, 0.05   # M1.a, M1.b, M1.c1
M1_AREA = 0.09                       # M1.d
VIA_W, VIA_S = 0.19, 0.22            # V1.a / Vn.a, V1.b / Vn.b
VIA_ENC, VIA_ENC_END = 0.01, 0.05    # V1.c, V1.c1 (Metal1); Metaln uses Vn.c 0.005
MN_W, MN_S = 0.20, 0.21              # Mn.a, Mn.b  (Metal2..Metal5)
MN_AREA = 0.144                      # Mn.d
TV1_W, TV1_ENC = 0.42, 0.10          # TV1.a, TV1.c (Metal5 over TopVia1)
TM1_W = 1.64                         # TM1.a
PSD_ENC = 0.18                       # pSD.c  pSD over P+ Activ
PSD_S = 0.31                         # pSD.b
PSD_GATE_ENC = 0.30                  # pSD.i / pSD.j  pSD over PFET gate, pSD to NFET gate
NW_ENC_P = 0.31                      # NW.c   NWell over P+ Activ
NW_S_N = 0.31                        # NW.d   NWell to N+ Activ
NW_INSET_NTAP = 0.24                 # NW.e   NWell over N+ Activ (NWell tie)
LATCHUP = 20.0                       # LU.a/LU.b  max distance of Activ to its tie
DRC_REACH = 150.0                    # the kit deck's longest rule distance between shapes (LBE.d)
DRC_TILING_AREA = 1.0e6              # um2: above it (not at it) the kit deck turns on its tiled rules (en_tiles)

# --- slice grid ---------------------------------------------------------------------------
# Row pitch = two CoreSite rows (2 x 3.78) = 18 Metal1/Metal3 tracks (0.42): holds one npn13G2
# follower with its substrate-tie ring (7.1 um alone). Rails: VSS at y=0 and y=ROW_PITCH,
# VDD at mid-height, as two standard-cell rows (the upper one flipped) share.
CORESITE_W, CORESITE_H = 0.48, 3.78
ROW_PITCH = 2 * CORESITE_H           # 7.56
COL_PITCH = 2 * CORESITE_W           # 0.96 = 2 Metal2/Metal4 tracks
HALF_ROW = CORESITE_H                # edge/column-end cells are a multiple of this tall
TRACK_H = 0.42                       # Metal1/3/5 (horizontal) pitch, tech LEF
TRACK_V = 0.48                       # Metal2/4 (vertical) pitch, tech LEF
RAIL_W = 0.44                        # Metal1 rail width, centred on the row boundary
TIE_ACT_W = 0.30                     # rail tie Activ strip
VDD_Y = HALF_ROW                     # VDD rail centre
# Cell edges as sg13g2_stdcell draws them (read from sg13g2_inv_1 / sg13g2_fill_1), so our row
# cells abut kit cells and each other: rail ties run edge to edge, tie contacts sit on the half
# sites (0.24 + 0.48 k), pSD of a substrate tie runs 0.07 and NWell 0.24 (NW.e) past the edge.
TIE_CNT_X0 = CORESITE_W / 2          # first tie contact centre
PSD_EDGE_OVER = 0.07
NW_EDGE_OVER = NW_INSET_NTAP
NWELL_LO = 1.75                      # NWell band y-range in CMOS cells (around VDD_Y)
NWELL_HI = ROW_PITCH - NWELL_LO
NPN_PITCH_X, NPN_PITCH_Y = 5.8, 6.21  # npn13G2 with shared tie ring (do not go tighter)

# Track positions inside a cell (tracks at half pitch from the cell edge)
BL_X = 1.5 * TRACK_V                 # bitline centre in a bit column (0.72)
WL_Y = 1.60                          # wordline (Metal3) centre in a row

# Input pads: the gate-contact row (y = 1.51) lies between the Metal1 tracks 1.26 and 1.68, so a
# router could reach a pad only off-track. The Metal1 pad is stretched over a track far enough
# that a Via1 centred on the track keeps its end enclosure (V1.c1): track +- (VIA_W/2 + VIA_ENC_END).
# Upward (INPUT_PAD_TOP) where the PMOS metal above leaves room; downward (INPUT_PAD_BOTTOM) where
# a Metal1 bar sits above the pad (gd_nand4_cmos's output bar, gd_senseamp's PMOS gate pads).
INPUT_PAD_TOP = round(4 * TRACK_H + VIA_W / 2 + VIA_ENC_END, 4)      # 1.825, over track 1.68
INPUT_PAD_BOTTOM = round(3 * TRACK_H - VIA_W / 2 - VIA_ENC_END, 4)   # 1.115, over track 1.26

# Pins joined by abutment only, never by the router: the bitline runs full height on the
# 0.96 column grid at BL_X (between two Metal2 tracks, so no Metal2 track wire fits beside it) and
# joins bit | column end | precharge | mux by touching the next cell's edge. Their LEF pins are
# checked for being centred on the column grid and running edge to edge, not for tracks.
ABUTMENT_PINS: dict[str, frozenset[str]] = {
    "gd_rombit_via": frozenset({"BL"}),
    "gd_rombit_blank": frozenset({"BL"}),
    "gd_rombit2_via": frozenset({"BL"}),
    "gd_rombit2_blank": frozenset({"BL"}),
    "gd_edge_col": frozenset({"BL"}),
    "gd_precharge": frozenset({"BL"}),
    "gd_colmux4": frozenset({"BL0", "BL1", "BL2", "BL3"}),
    "gd_colmux4p": frozenset({"BL0", "BL1", "BL2", "BL3"}),
}

# --- metal assignment ---------------------------------------------------------------------
METAL_USE = {
    "wordline": "Metal3 (horizontal, one per row)",
    "bitline": "Metal2 (vertical, one per column)",
    "VDD/VSS": "Metal1 rails (horizontal), Metal4 straps (vertical) in tap slices",
    "read-path supply VCC_RP and bias VB": "Metal5 (horizontal), TopMetal1 straps; never on Metal1 rails",
    "access-window clock SE (gd_wldrvclk_*)": "Metal4 (vertical spine at x = 0.48 in the driver, edge to edge)",
    "SE0, SE1, VG (gd_wldrvclkh_*)": "Metal4 (vertical spines at x = 0.48, 0.96, 1.44 in the driver, edge to edge)",
    "address lines, VB / VG straps of the decoder column": "Metal4 (vertical, on the tracks of menand.py's plan)",
    "VCL (decoder column)": "Metal4 spine at menand.VCL_X, edge to edge in the ME slices, gd_clamp and gd_vgref",
    "column joins DL, Q / QB (mux -> sense amp -> latch)": "Metal5 (vertical spines meeting at the cell edges)",
    "sense amp SAE / REF": "Metal3 (horizontal lines edge to edge, on tracks)",
    "latch output DOUT": "Metal2 (down to the latch's bottom edge, on a track)",
}

# --- supplies (V) -------------------------------------------------------------------------
VDD_NOM, VDD_TOL = 1.2, 0.10         # CMOS core, as sg13g2_stdcell (1.08 / 1.32 corners)
VCC_RP_NOM, VCC_RP_TOL = 1.2, 0.10   # bipolar read-path collector supply (own pins)
BVCEO_MIN, BVEBO_MIN = 1.4, 1.0      # npn13G2, SG13G2_os_process_spec.pdf sect. 3.1 (p. 19 of 26, pdf page 20)
VCC_RP_MAX = 1.35                    # reject VCC_RP max at or above this: Vce stays below BVceo
