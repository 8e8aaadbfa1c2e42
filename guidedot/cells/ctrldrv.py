"""Drivers of the read control (gd_timer's outputs onto the macro's long lines), each in the slot
of the periphery row it serves; circuits in views/cdl/<cell>.cdl.

gd_rowctl   reference row of the driver column (11.52 x 7.56): SE0 = WIN & A2C, SE1 = WIN & A2T
            (two-finger NAND2 + 6-finger inverter each) onto the Metal4 spines at x = 0.48 / 0.96, from the
            drivers up to the top edge, where the wordline drivers continue them; RWL = WIN (an
            inverter with a weak NMOS, then 2 fingers: the row opens after the bitline precharge
            is off) onto the reference row's wordline (Metal3, right edge, y 1.45..1.75, 70 bit columns); the upper half row's
            wordline (Metal3, right edge, y 5.81..6.11) on VSS: a blank dummy bit row.
gd_pchdrv   precharge row of the driver column (11.52 x 7.56): PCHB = !PCHB_N through 1, 4 and
            8 + 8 fingers onto the precharge row's PCHB line (Metal3, right edge, y 1.45..1.75).
gd_colsel   mux row, beside the first gd_colmux4p: SELBk = NOR(A1x', A0x') then a 3-finger
            inverter (low when (A1, A0) = k), onto the mux's SELB0..3 tracks; its data-line
            precharge PCHB = !PCHB_N (5 fingers) onto the mux's PCHB track (y 6.30).
gd_saedrv   sense-amp row, beside the first gd_senseamp (15.12 tall): SAE = !SAEB, SAEB =
            NAND(SAEW, SAEF): the NAND's four fingers in the upper row (2 + 2), the inverter's
            8 + 8 in the lower row, onto the sense amps' SAE line (Metal3, right edge, y =
            SAE_Y); the last two of the three stages from the replica bitline to SAE. SAEW and
            SAEF come from gd_timer, which it abuts: Metal2 pins at its left edge, at
            ctrl.SAE_EDGE_Y as the timer's at its right edge.
gd_rowctl, gd_pchdrv and gd_colsel lie under the driver column and pass its Metal4 lines SE0, SE1,
VG (x = 0.48 / 0.96 / 1.44 from the column's left edge, which is the colsel's edge - 11.52) from
edge to edge; gd_saedrv carries none. Inside: Metal1 / Metal2 only, besides those Metal4 lines,
the Metal3 output lines and their vias; input pins are Metal2 on Metal2 tracks.
"""
from __future__ import annotations

import gdsfactory as gf

from guidedot import tech as t
from guidedot.cells.ctrl import (EDGE_LABEL_IN, FINGER, HALF, JOG, OUT_VIA, PAD, SAE_EDGE_Y, G, Half, Metal2Plan,
                                 draw_gate, draw_inv_tight, frame2, link, out_landing, pdiff_strip, straps)
from guidedot.draw import label, rect, row_frame, via

DRV_W = 12 * t.COL_PITCH             # 11.52: the driver column
SPINES = (("SE0", 1 * t.TRACK_V), ("SE1", 2 * t.TRACK_V), ("VG", 3 * t.TRACK_V))
LO, HI = Half(0.0, 1), Half(t.ROW_PITCH, -1)   # the lower half row and the upper (mirrored) one
ROW_WL = (t.WL_Y, 5.96)              # wordline centres of a decoder row's lower / upper half row
WL_HALF = 0.15                       # the half-row bits' wordline: Metal3 0.30 tall
SAE_Y = 5 * t.TRACK_H                # 2.10: the sense amps' SAE line (Metal3) at the right edge
SELB_Y = tuple(round((k + 1) * t.TRACK_H, 4) for k in range(4))   # gd_colmux4p SELB0..3 tracks
MUX_PCHB_Y = 15 * t.TRACK_H          # 6.30: gd_colmux4p's DL precharge track
TRACK_WIRE = t.MN_W                  # the mux's Metal3 lines are min width
PIN_STUB = 0.60
OUT_VIA_P = 2.57                     # Via1 on a drain column in the PMOS band (between contacts)


def spines(c, x0: float, h: float, bottom: dict[str, float] | None = None) -> None:
    """The driver column's Metal4 lines from its left edge x0, edge to edge unless `bottom`
    gives a line's lower end."""
    for name, x in SPINES:
        y0 = (bottom or {}).get(name, 0.0)
        rect(c, t.METAL4, x0 + x - 0.10, y0, x0 + x + 0.10, h)
        label(c, name, 4, x0 + x, (y0 + h) / 2)


def m2(c, x: float, ya: float, yb: float) -> tuple:
    box = Metal2Plan.vertical(x, ya, yb)
    rect(c, t.METAL2, *box)
    return box


def pin_stub(c, name: str, x: float, y: float, d: int, xg: float | None = None) -> None:
    """Via1 on an input pad and a Metal2 pin from it, PIN_STUB long in direction d; xg: the
    Metal2 track the pin is centred on when the pad is off the track grid."""
    via(c, 1, x, y)
    a, b = sorted((y, y + d * PIN_STUB))
    if xg is None:
        m2(c, x, a, b)
    else:
        half = max(abs(x - xg) + t.VIA_W / 2 + 0.005, 0.10)
        rect(c, t.METAL2, xg - half, a - 0.145, xg + half, b + 0.145)
    label(c, name, 2, x if xg is None else xg, y)


def to_metal3(c, x: float, y: float, x1: float, half: float = TRACK_WIRE / 2) -> None:
    """Via2 at (x, y) and a Metal3 line from it to x1 (the cell's edge), long enough for Mn.d."""
    via(c, 2, x, y)
    lo, hi = min(x - 0.145, x1), max(x + 0.145, x1)
    if hi - lo < t.MN_AREA / (2 * half):
        lo = min(lo, hi - t.MN_AREA / (2 * half) - 0.005)
    rect(c, t.METAL3, lo, y - half, hi, y + half)


def to_spine(c, x: float, y: float, xs: float) -> None:
    """Via2 at (x, y), Metal3 along y to the spine at xs, Via3 onto it."""
    via(c, 2, x, y)
    rect(c, t.METAL3, min(x, xs) - 0.145, y - 0.10, max(x, xs) + 0.145, y + 0.10)
    via(c, 3, xs, y)


# --- gd_pchdrv ------------------------------------------------------------------------------
@gf.cell
def gd_pchdrv() -> gf.Component:
    """The bitline precharge driver: PCHB = !PCHB_N through inverters of 1, 4 and 16 fingers.
    Interchangeable pins: SE0, SE1, VG (the driver column's lines pass; no device of the cell on them)"""
    c = gf.Component()
    w = DRV_W
    a = draw_gate(c, LO, G("A", "inv", ("PCHB_N",), "P1"), 2 * t.COL_PITCH)
    b_pad, b_out, b_end = draw_inv_tight(c, LO, a.out_x + FINGER, 4)
    link(c, LO, a.out_x, b_pad)
    col0 = b_end + t.ACT_S + 0.15
    pad0, out0, end0 = draw_inv_tight(c, LO, col0, 8)
    pad1, out1, _ = draw_inv_tight(c, HI, col0, 8)
    link(c, LO, b_out, pad0)
    pdiff_strip(c, LO, a.x0 + 0.33, end0, w)
    pdiff_strip(c, HI, col0 - 0.15, end0, w)
    # the final stage's two halves: inputs and outputs joined on Metal2
    via(c, 1, pad0, LO.y(1.51))
    via(c, 1, pad1, HI.y(1.51))
    m2(c, pad0, LO.y(1.51), HI.y(1.51))
    out_landing(c, out0, LO.y(1.92))
    out_landing(c, out1, HI.y(1.92))
    m2(c, out0, ROW_WL[0], HI.y(1.92))
    to_metal3(c, out0, ROW_WL[0], w, WL_HALF)
    label(c, "PCHB", 3, w - 0.3, ROW_WL[0])
    pin_stub(c, "PCHB_N", a.pads[0][1], a.pads[0][2], 1)
    row_frame(c, w)
    spines(c, 0.0, t.ROW_PITCH)
    return c


# --- gd_rowctl ------------------------------------------------------------------------------
WIN_BAR_Y = 3.20                     # Metal2 from the WIN pin to the RWL path's input
SE_VIA_Y = (2.52, 5.04)              # Via2 / Metal3 of SE0 (lower half) and SE1 (upper half)


RWL_WN, RWL_FINGERS = 0.30, 2          # the RWL path's first NMOS width, its output inverter


@gf.cell
def gd_rowctl() -> gf.Component:
    c = gf.Component()
    w = DRV_W
    outs = []
    for h, a2 in ((LO, "A2C"), (HI, "A2T")):
        # a two-finger NAND2 (WIN, A2, A2, WIN); its output leaves on the drain jog, over its
        # last (supply) column, and drops to the inverter's pad
        n = draw_gate(c, h, G("N", "nand2x2", ("WIN", a2), "SB"), 0.0)
        pad, out, end = draw_inv_tight(c, h, n.x0 + n.width - HALF + FINGER, 6)
        h.box(c, t.METAL1, n.out_x, JOG[0], pad + 0.08, JOG[1])
        h.box(c, t.METAL1, pad - 0.08, PAD, pad + 0.08, JOG[1])
        outs.append((n, out, end))
    # RWL path in the lower half, after SE0's: a weak first NMOS and a 2-finger output, so the
    # reference row opens after the bitline precharge is off (WIN comes from the RUN latch itself)
    r1_pad, r1_out, r1_end = draw_inv_tight(c, LO, outs[0][2] + t.ACT_S + 0.15, 1, wn=RWL_WN)
    r2_pad, r2_out, r2_end = draw_inv_tight(c, LO, r1_end + t.ACT_S + 0.15, RWL_FINGERS)
    link(c, LO, r1_out, r2_pad)
    pdiff_strip(c, LO, 0.33, r2_end, w)
    pdiff_strip(c, HI, 0.33, outs[1][2], w)
    # WIN: both NANDs' first pads (one Metal2 track), a bar over to the RWL path's input
    (n0, _, _), (n1, _, _) = outs
    xw = n0.pads[0][1]
    via(c, 1, xw, LO.y(1.51))
    via(c, 1, xw, HI.y(1.51))
    m2(c, xw, LO.y(1.51), HI.y(1.51))
    rect(c, t.METAL2, xw - 0.10, WIN_BAR_Y - 0.10, r1_pad + 0.10, WIN_BAR_Y + 0.10)
    # each two-finger NAND's second WIN pad drops onto the bar
    for n, h in ((n0, LO), (n1, HI)):
        xs = n.pads[2][1]
        via(c, 1, xs, h.y(1.51))
        m2(c, xs, h.y(1.51), WIN_BAR_Y)
    via(c, 1, r1_pad, LO.y(1.51))
    m2(c, r1_pad, LO.y(1.51), WIN_BAR_Y)
    label(c, "WIN", 2, xw, WIN_BAR_Y)
    pin_stub(c, "A2C", n0.pads[1][1], n0.pads[1][2], -1)
    pin_stub(c, "A2T", n1.pads[1][1], n1.pads[1][2], 1)
    # SE0 / SE1 onto their spines
    for (n, out, _), h, sy, (_, xs) in zip(outs, (LO, HI), SE_VIA_Y, SPINES):
        out_landing(c, out, h.y(1.92))
        m2(c, out, h.y(1.92), sy)
        to_spine(c, out, sy, xs)
    # RWL onto the reference row's wordline
    out_landing(c, r2_out, LO.y(1.92))
    m2(c, r2_out, ROW_WL[0], LO.y(1.92))
    to_metal3(c, r2_out, ROW_WL[0], w, WL_HALF)
    label(c, "RWL", 3, w - 0.3, ROW_WL[0])
    # the upper half row's wordline: a dummy row, held at VSS (Metal2 up to the top rail)
    xd = w - t.TRACK_V
    to_metal3(c, xd, ROW_WL[1], w, WL_HALF)
    m2(c, xd, ROW_WL[1], t.ROW_PITCH)
    via(c, 1, xd, t.ROW_PITCH)
    label(c, "VSS", 3, w - 0.3, ROW_WL[1])
    row_frame(c, w)
    # SE0 / SE1 run from edge to edge like VG: the lines of the periphery cells below join them
    # (cut off here they were wires on no net, a floating stub in every macro's extraction)
    spines(c, 0.0, t.ROW_PITCH)
    return c


# --- gd_colsel ------------------------------------------------------------------------------
COLSEL_W = 15 * t.COL_PITCH          # 14.40
# NORs left to right in the upper half row: (first input, second input, SELB index); neighbours
# share an input, so the address lines need two Metal2 bars over the NMOS band (ADDR_BAR_Y)
NORS = (("A0T", "A1T", 0), ("A1T", "A0C", 1), ("A0C", "A1C", 3), ("A1C", "A0T", 2))
ADDR_BAR_Y = {"A1T": 6.50, "A0C": 6.50, "A1C": 6.50, "A0T": 7.00}


@gf.cell
def gd_colsel() -> gf.Component:
    """Column select of the 4:1 mux row (SELB0..3 from A0T/A0C/A1T/A1C) and the muxes' PCHB.
    Interchangeable pins: SE0, SE1, VG (the driver column's lines pass; no device of the cell on them)"""
    c = gf.Component()
    w = COLSEL_W
    pads: dict[str, list[float]] = {}
    x = 0.0
    inv_lo, inv_end = None, 0.0
    for a, b, k in NORS:
        g = draw_gate(c, HI, G(f"N{k}", "nor2", (a, b), f"S{k}"), x)
        for net, px, _ in g.pads:
            pads.setdefault(net, []).append(px)
        # the NOR's output down to its inverter in the lower half row
        pad, out, inv_end = draw_inv_tight(c, LO, g.out_x, 3)
        inv_lo = pad - 0.15 if inv_lo is None else inv_lo
        out_landing(c, g.out_x, HI.y(1.92))
        via(c, 1, pad, LO.y(1.51))
        m2(c, pad, LO.y(1.51), HI.y(1.92))
        out_landing(c, out, LO.y(1.92))
        m2(c, out, SELB_Y[k], LO.y(1.92))
        to_metal3(c, out, SELB_Y[k], w)
        label(c, f"SELB{k}", 3, w - 0.3, SELB_Y[k])
        x = g.x0 + g.width
    pdiff_strip(c, LO, inv_lo, inv_end, w)
    # address lines: Via1 on every pad, Metal2 up to its bar
    for net, xs in pads.items():
        yb = ADDR_BAR_Y[net]
        for px in xs:
            via(c, 1, px, HI.y(1.51))
            m2(c, px, HI.y(1.51), yb)
        rect(c, t.METAL2, min(xs) - 0.10, yb - 0.10, max(xs) + 0.10, yb + 0.10)
        label(c, net, 2, xs[0], HI.y(1.51))
    # the data-line precharge driver, right of the NORs
    nor_end = x - 0.33                   # the last NOR's Activ right edge
    pad, out, end = draw_inv_tight(c, HI, nor_end + t.ACT_S + 0.15, 5)
    pdiff_strip(c, HI, 0.33, end, w)
    out_landing(c, out, HI.y(1.92))
    m2(c, out, HI.y(1.92), MUX_PCHB_Y)
    to_metal3(c, out, MUX_PCHB_Y, w)
    label(c, "PCHB", 3, w - 0.3, MUX_PCHB_Y)
    pin_stub(c, "PCHB_N", pad, HI.y(1.51), -1, xg=round(pad / t.TRACK_V) * t.TRACK_V)
    row_frame(c, w)
    spines(c, w - DRV_W, t.ROW_PITCH)
    return c


# --- gd_saedrv ------------------------------------------------------------------------------
SAEDRV_W = 9 * t.COL_PITCH           # 8.64
SAEDRV_COL0 = 7 * t.TRACK_V              # 3.36: the inverter's first source column, its input pad on a Metal2 track
NAND_HALVES = (Half(t.ROW_PITCH, 1), Half(2 * t.ROW_PITCH, -1))   # the upper row's half rows
SAEB_BAR_Y = 6.30                    # Metal2 from the NAND's output down to the inverter's input


@gf.cell
def gd_saedrv() -> gf.Component:
    """SAE = !NAND(SAEW, SAEF): the NAND (G kind nand2x2, two fingers in each half row of the
    upper row: gates SAEW, SAEF, SAEF, SAEW, SAEF nearest the output), the inverter of 8 + 8
    fingers in the lower row. Metal2 in the upper row: SAEW rises from its pads to a bar over the
    upper NMOS band (its pin), SAEF drops from its pads to a bar over the lower one (its pin),
    SAEB leaves both outputs on the track between them and drops to the inverter's input."""
    c = gf.Component()
    w = SAEDRV_W
    plan = Metal2Plan()
    # the NAND: both halves alike, so each input's pads sit on one Metal2 track in both
    nand = [draw_gate(c, h, G("S1", "nand2x2", ("SAEW", "SAEF"), "SAEB"), 0.0) for h in NAND_HALVES]
    for h, g in zip(NAND_HALVES, nand):
        pdiff_strip(c, h, g.x0 + HALF - 0.15, g.x0 + g.width - HALF + 0.15, w)
    lo_pad, hi_pad = (h.y(PAD) for h in NAND_HALVES)
    pads = {net: [x for n, x, _ in nand[0].pads if n == net] for net in ("SAEW", "SAEF")}
    for net, y_bar, ya in (("SAEW", SAE_EDGE_Y["SAEW"], lo_pad), ("SAEF", SAE_EDGE_Y["SAEF"], hi_pad)):
        for x in pads[net]:
            via(c, 1, x, lo_pad)
            via(c, 1, x, hi_pad)
            plan.add(m2(c, x, ya, y_bar), net)
        bar = (0.0, y_bar - TRACK_WIRE / 2, max(pads[net]) + 0.10, y_bar + TRACK_WIRE / 2)
        rect(c, t.METAL2, *bar)
        plan.add(bar, net)
        label(c, net, 2, EDGE_LABEL_IN, y_bar)
    # the inverter: 8 + 8 fingers, its input pads on one Metal2 track
    col0 = SAEDRV_COL0
    pad0, _, end0 = draw_inv_tight(c, LO, col0, 8)
    pad1, _, _ = draw_inv_tight(c, HI, col0, 8)
    pdiff_strip(c, LO, col0 - 0.15, end0, w)
    pdiff_strip(c, HI, col0 - 0.15, end0, w)
    via(c, 1, pad0, LO.y(PAD))
    via(c, 1, pad1, HI.y(PAD))
    plan.add(m2(c, pad0, LO.y(PAD), SAEB_BAR_Y), "SAEB")
    # SAEB: both NAND outputs on one track, down to a bar over to the inverter's input track
    xo = nand[0].out_x
    for g in nand:
        out_landing(c, xo, g.out_y)
    plan.add(m2(c, xo, SAEB_BAR_Y, nand[1].out_y), "SAEB")
    bar = (pad0 - 0.10, SAEB_BAR_Y - 0.10, xo + 0.10, SAEB_BAR_Y + 0.10)
    rect(c, t.METAL2, *bar)
    plan.add(bar, "SAEB")
    # output: the drain column before the last (the last one's track is the VDD strap's), Via1
    # in the lower PMOS band (clear of the Via2 at SAE_Y) and on the upper jog
    xs = col0 + 5 * FINGER
    out_landing(c, xs, OUT_VIA_P)
    out_landing(c, xs, HI.y(OUT_VIA))
    plan.add(m2(c, xs, SAE_Y, HI.y(OUT_VIA)), "SAE")
    to_metal3(c, xs, SAE_Y, w)
    label(c, "SAE", 3, w - 0.3, SAE_Y)
    frame2(c, w, 2)
    straps(c, w, plan)
    return c
