"""4:1 PMOS column mux with DL precharge: four PMOS pass gates BLi -> DL (gates SELBi, active
low) and a PMOS that precharges DL to VDD (gate PCHB, active low).

Why PMOS: the bitline is precharged to VDD and a programmed bit pulls it down by a few hundred
mV; the signal sits near VDD, where a PMOS passes it fully and an NMOS (gd_colmux4) does not
(DL of the NMOS mux rests at VDD - Vt, where the StrongARM's NMOS input pair barely conducts:
reports/column_read.md). The DL precharge lets DL start at VDD whatever the previous read left.

Cell: 4 x COL_PITCH by ROW_PITCH (3.84 x 7.56), the full row frame (VSS with substrate ties at
y = 0 and 7.56, VDD with its NWell tie at 3.78 in the NWell band), so it stacks under
gd_precharge on the shared VSS rail and over gd_senseamp.
Lower half of the band: the pass gates (W 0.90 / L 0.13, channel horizontal) in two shared
diffusions BL0|g0|DL|g1|BL1 and BL2|g2|DL|g3|BL3; each BL column jogs on Metal1 to a Via1 under
its bitline (Metal2, x = BL_X + 0.96 i, full height). Gates run down out of the NWell to poly
pads at GPAD_Y; Metal2 stubs in the free slot between two bitlines drop to the SELBi Metal3
tracks (min width, full cell width, so abutted muxes share them) at y = SELB_Y[i].
DL: the two middle columns join on a Metal1 bar above the pass gates; a Metal2 riser in the slot
x = DL_X carries it over the VDD rail to the precharge drain and to the DL pin (Metal3 pad on the
track y = DL_PIN_Y).
Upper half (mirrored): the DL precharge, two fingers source|g|DL|g|source (W 0.90 each), sources
to the VDD rail, gates to a poly pad above the band, a Metal2 stub up to the PCHB track.
DL leaves by abutment: the pin pad climbs to Metal5 (Via3, Via4) and a Metal5 spine runs down at
x = senseamp.DL_X to the bottom edge, where gd_senseamp's DL spine (or gd_sa_ref's REF) meets it;
the SELB stubs fill every Metal2 slot and the SELB tracks Metal3 there, Metal5 is free.
"""
from __future__ import annotations

import gdsfactory as gf

from guidedot import tech as t
from guidedot.cells import senseamp
from guidedot.draw import cont, label, rect, row_frame, via

W = 4 * t.COL_PITCH
N = 4
PITCH = t.CNT + 2 * t.CNT_GATE_S + t.GAT_L          # 0.51 contact + gate pitch
# pass gates (lower half of the NWell band)
ACT_Y0, WP = 2.10, 0.90                             # NW.c from the band edge (1.75)
ACT_Y1 = ACT_Y0 + WP
PAIR_X0 = (0.31, 2.21)                              # Activ left edge of each pair (NW.c to the cell edge)
CNT_YS = (2.25, 2.59)                               # contact rows on the diffusions
BL_JOG_Y = sum(CNT_YS) / 2                          # Via1 on a BL column, Metal2 jog to the bitline
GPAD_Y = 1.55                                       # gate contact row, below the NWell band
SLOT_X = tuple(0.24 + i * t.COL_PITCH for i in range(N))  # free Metal2 slot left of each bitline
GPAD_X = SLOT_X                                     # gate i's pad and Metal2 stub
SELB_Y = tuple(round((k + 1) * t.TRACK_H, 4) for k in range(N))  # Metal3 tracks 0.42 .. 1.68
DL_BAR = (3.00, 3.26)                               # Metal1 bar joining the DL columns
DL_X = SLOT_X[1]                                    # DL Metal2 riser (slot between BL0 and BL1)
DL_PIN_Y = 10 * t.TRACK_H                           # 4.20: DL pin, Metal3 pad over this track
DL_PAD_HALF_W = 0.36                                # Metal3 pad half length (Mn.d)
DL_EXIT_X = senseamp.DL_X                           # 1.92: DL's Metal5 spine to the bottom edge
# DL precharge (upper half, mirrored about VDD_Y): columns source | DL | source
PCH_CX = (DL_X - PITCH, DL_X, DL_X + PITCH)
PCH_GPAD_Y = 2 * t.VDD_Y - GPAD_Y                   # 6.01, above the band
PCHB_Y = 15 * t.TRACK_H                             # 6.30: PCHB Metal3 track
TRACK_WIRE = t.MN_W                                 # Metal3 track wires are min width
M2_MIN_LEN = round(t.MN_AREA / t.MN_W + 0.005, 4)   # 0.725: a 0.20 wide Metal2 stub meets Mn.d


def _cx(pair: int, k: int) -> float:
    """Contact column k (0 = BL, 1 = DL, 2 = BL) of a pass pair."""
    return PAIR_X0[pair] + t.CNT_ACT_ENC + t.CNT / 2 + k * PITCH


def _gx(pair: int, k: int) -> float:
    """Centre of gate k (0, 1) of a pass pair."""
    return _cx(pair, k) + PITCH / 2


def _mirror(y: float) -> float:
    return round(2 * t.VDD_Y - y, 4)


def _pdiff(c: gf.Component, x0: float, x1: float, y0: float, y1: float) -> None:
    """P+ Activ; its pSD spans the cell width (both pairs under one pSD: pSD.b between them)."""
    rect(c, t.ACTIV, x0, y0, x1, y1)
    rect(c, t.PSD, 0, y0 - t.PSD_GATE_ENC, W, y1 + t.PSD_GATE_ENC)


def _gate_pad(c: gf.Component, x: float, y: float) -> None:
    """Poly pad, contact, Metal1 pad and Via1 at (x, y)."""
    rect(c, t.GATPOLY, x - 0.15, y - 0.15, x + 0.15, y + 0.15)
    cont(c, x, y)
    rect(c, t.METAL1, x - 0.15, y - 0.17, x + 0.15, y + 0.17)
    via(c, 1, x, y)


def _track(c: gf.Component, y: float, name: str) -> None:
    """Metal3 pin wire of min width along the track y, full cell width."""
    rect(c, t.METAL3, 0, y - TRACK_WIRE / 2, W, y + TRACK_WIRE / 2)
    label(c, name, 3, W / 2, y)


def _pass_gates(c: gf.Component, tied: tuple[str, ...] | None = None) -> None:
    """The pass gates; tied (one "VSS" / "VDD" per gate) ties the gates instead of the SELB stubs."""
    for p in range(2):
        _pdiff(c, PAIR_X0[p], _cx(p, 2) + t.CNT / 2 + t.CNT_ACT_ENC, ACT_Y0, ACT_Y1)
        for k in range(3):
            x = _cx(p, k)
            for y in CNT_YS:
                cont(c, x, y)
            if k == 1:   # DL: up to the bar
                rect(c, t.METAL1, x - 0.08, CNT_YS[0] - 0.13, x + 0.08, DL_BAR[1])
            else:        # BL: Via1 between the contacts and a Metal2 jog to the bitline
                i = 2 * p + k // 2
                blx = t.BL_X + i * t.COL_PITCH
                rect(c, t.METAL1, x - 0.145, CNT_YS[0] - 0.13, x + 0.145, CNT_YS[-1] + 0.13)
                via(c, 1, x, BL_JOG_Y)
                rect(c, t.METAL2, min(x, blx) - 0.145, BL_JOG_Y - 0.10, max(x, blx) + 0.145, BL_JOG_Y + 0.10)
        for k in range(2):
            i = 2 * p + k
            g, px = _gx(p, k), GPAD_X[i]
            rect(c, t.GATPOLY, g - t.GAT_L / 2, GPAD_Y - 0.15, g + t.GAT_L / 2, ACT_Y1 + t.GAT_EXT)
            rect(c, t.GATPOLY, min(g - t.GAT_L / 2, px - 0.15), GPAD_Y - 0.15,
                 max(g + t.GAT_L / 2, px + 0.15), GPAD_Y + 0.15)
            if tied is not None:
                _tie_gate(c, p, k, px, tied[i])
                continue
            _gate_pad(c, px, GPAD_Y)
            # Metal2 stub from the pad to its SELB track (Vn.c1 end cap on both vias)
            # (extended downwards to the Mn.d area; above the pad the BL jogs leave no room)
            y0, y1 = sorted((GPAD_Y, SELB_Y[i]))
            y0 = min(y0 - 0.145, y1 + 0.145 - M2_MIN_LEN)
            rect(c, t.METAL2, px - 0.10, y0, px + 0.10, y1 + 0.145)
            via(c, 2, px, SELB_Y[i])
    for i, y in enumerate(SELB_Y):
        _track(c, y, f"SELB{i}")
    rect(c, t.METAL1, _cx(0, 1) - 0.08, DL_BAR[0], _cx(1, 1) + 0.08, DL_BAR[1])


TIE_UP = (3.35, 3.30)   # a tied-off gate's contact above the diffusion, right of the DL bar


def _tie_gate(c: gf.Component, pair: int, k: int, px: float, net: str) -> None:
    """Gate pad without its SELB stub: to the VSS rail below it, or (VDD) through a second
    contact above the diffusion up to the VDD rail."""
    rect(c, t.GATPOLY, px - 0.15, GPAD_Y - 0.15, px + 0.15, GPAD_Y + 0.15)
    cont(c, px, GPAD_Y)
    rect(c, t.METAL1, px - 0.15, GPAD_Y - 0.17, px + 0.15, GPAD_Y + 0.17)
    if net == "VSS":
        rect(c, t.METAL1, px - 0.08, 0.0, px + 0.08, GPAD_Y)
        return
    g = _gx(pair, k)
    x, y = TIE_UP
    rect(c, t.GATPOLY, g - t.GAT_L / 2, ACT_Y1, g + t.GAT_L / 2, y + 0.15)
    rect(c, t.GATPOLY, g - t.GAT_L / 2, y - 0.15, x + 0.15, y + 0.15)
    cont(c, x, y)
    rect(c, t.METAL1, x - 0.15, y - 0.17, x + 0.15, t.VDD_Y)


def _dl_precharge(c: gf.Component) -> None:
    y0, y1 = _mirror(ACT_Y1), _mirror(ACT_Y0)
    half = t.CNT / 2 + t.CNT_ACT_ENC
    _pdiff(c, PCH_CX[0] - half, PCH_CX[2] + half, y0, y1)
    ys = [_mirror(y) for y in CNT_YS]
    for k, x in enumerate(PCH_CX):
        for y in ys:
            cont(c, x, y)
        top = max(ys) + 0.13
        if k == 1:   # DL drain, wide enough for its Via1 (V1.c1)
            rect(c, t.METAL1, x - 0.145, min(ys) - 0.13, x + 0.145, top)
        else:        # source down to the VDD rail
            rect(c, t.METAL1, x - 0.08, t.VDD_Y, x + 0.08, top)
    gates = [(PCH_CX[k] + PCH_CX[k + 1]) / 2 for k in range(2)]
    for g in gates:
        rect(c, t.GATPOLY, g - t.GAT_L / 2, y0 - t.GAT_EXT, g + t.GAT_L / 2, PCH_GPAD_Y + 0.15)
    rect(c, t.GATPOLY, gates[0] - t.GAT_L / 2, PCH_GPAD_Y - 0.15, gates[1] + t.GAT_L / 2, PCH_GPAD_Y + 0.15)
    _gate_pad(c, DL_X, PCH_GPAD_Y)
    rect(c, t.METAL2, DL_X - 0.10, PCHB_Y + 0.145 - M2_MIN_LEN, DL_X + 0.10, PCHB_Y + 0.145)
    via(c, 2, DL_X, PCHB_Y)
    _track(c, PCHB_Y, "PCHB")
    # DL riser: pass-gate bar -> precharge drain, with the DL pin pad on the way
    via(c, 1, DL_X, sum(DL_BAR) / 2)
    via(c, 1, DL_X, min(ys))
    rect(c, t.METAL2, DL_X - 0.10, sum(DL_BAR) / 2 - 0.145, DL_X + 0.10, min(ys) + 0.145)
    via(c, 2, DL_X, DL_PIN_Y)
    rect(c, t.METAL3, DL_X - DL_PAD_HALF_W, DL_PIN_Y - TRACK_WIRE / 2, DL_X + DL_PAD_HALF_W,
         DL_PIN_Y + TRACK_WIRE / 2)
    label(c, "DL", 3, DL_X, DL_PIN_Y)
    # DL exit: Metal3 pad -> Metal5 -> spine down to the bottom edge over the sense amp's DL
    via(c, 3, DL_X, DL_PIN_Y)
    via(c, 4, DL_X, DL_PIN_Y)
    rect(c, t.METAL4, DL_X - 0.28, DL_PIN_Y - 0.13, DL_X + 0.28, DL_PIN_Y + 0.13)
    rect(c, t.METAL5, DL_X - 0.28, DL_PIN_Y - 0.13, DL_EXIT_X + 0.1, DL_PIN_Y + 0.13)
    senseamp.spine(c, DL_EXIT_X, 0, DL_PIN_Y)


# The dummy (reference) group's mux: the first MERGE gates on, the rest off, whatever SELB says.
REF_TIES = ("VSS", "VSS", "VSS", "VDD")


def colmux4p(tied: tuple[str, ...] | None = None) -> gf.Component:
    c = gf.Component()
    row_frame(c, W)
    _pass_gates(c, tied)
    _dl_precharge(c)
    for i in range(N):
        x = t.BL_X + i * t.COL_PITCH
        rect(c, t.METAL2, x - 0.10, 0, x + 0.10, t.ROW_PITCH)
        label(c, f"BL{i}", 2, x, t.ROW_PITCH / 2)
    return c


@gf.cell
def gd_colmux4p() -> gf.Component:
    return colmux4p()


@gf.cell
def gd_colmux4p_ref() -> gf.Component:
    """The dummy group's mux: three bitlines joined onto DL (REF) at every read, the fourth off;
    SELB0..3 pass.
    Interchangeable pins: BL0, BL1, BL2 (the same pass gate each, onto DL)
    Interchangeable pins: SELB0, SELB1, SELB2, SELB3 (pass through; no device of the cell on them)"""
    return colmux4p(REF_TIES)
