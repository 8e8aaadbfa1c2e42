"""Multi-emitter (ME) NAND decoder slices: gd_menand2, gd_menand3, gd_menand4_n1, gd_menand4_n2.

After "MULTI-EMITTER BiCMOS Logic circuit family" (section BENEFITS OF THE MULTI-EMITTER APPROACH):
one CMOS inverter per input drives the base of its own npn13G2 emitter follower; the emitters
are OR-dotted on DOT (Metal3). The slice is one row (ROW_PITCH) tall:

  CMOS section (left)      inverters in the lower half-row (NMOS sources on the VCL bar),
                           dot sink (gate on VB) and keeper (gate on VCL) in the upper band.
  bipolar section (right)  the kit's npn13G2 PCells at the shared-ring pitch, bases fed on
                           Metal3 tracks below them, collectors stacked up to the VCC rail.

Read-path nets VCC (collector supply), VB (sink bias) and VCL (clamp reference) are Metal5
rails along the row; VDD crosses the bipolar section on Metal4 (the HBTs' metal sits where
the VDD rail would be).

In the macro the slices stack in a decoder column. Each address bit's true and complement lines
run on Metal4 over the CMOS section (the track plan below, kept free of the cells' Metal4 over
their full height); input j reaches the Metal3 stub at TAP_Y[j] through a Metal2 riser from its
pad, and the macro taps the stub to one of its two lines with one Via3 (the address pattern of
the row). The VCL spine runs on Metal4 edge to edge, so stacked slices and gd_clamp share VCL."""
from __future__ import annotations

import gdsfactory as gf

from guidedot import tech as t
from guidedot.devices import npn13g2, npn13g2_ports
from guidedot.draw import boundary, cont, label, nwell_band, rail, rect, via, via_stack

INV_PITCH = 3 * t.CORESITE_W         # 1.44
INV_X0 = t.CORESITE_W                # first inverter slot
INV_HALF = t.CNT_ACT_ENC + t.CNT + t.CNT_GATE_S + t.GAT_L / 2   # half an inverter's Activ (0.405)
N_Y0, N_W, P_Y0, P_W = 0.48, 0.74, 2.15, 1.00   # as gd_nand4_cmos (pSD.j, pSD.i, NW.d)
PAD_Y = 1.51                         # input contact row
VCL_BAR_Y = 0.55                     # Metal2 bar of the NMOS sources, and the Metal5 VCL rail
BASE_T0, TRACK = 1.00, t.TRACK_H     # Metal3 base tracks: BASE_T0 + i * TRACK
DOT_Y = 2.95                         # Metal3 dot bar
NPN_Y = 3.25                         # npn13G2 PCell origin: its tie ring merges with the VSS
                                     # rail tie below and its pSD clears the one above (pSD.b)
NPN_GAP = 1.2                        # CMOS section edge to the first PCell's pSD
RING_SHARE = 0.9                     # adjacent PCells share their substrate-tie ring
SINK_X0, SINK_Y0 = 0.60, 6.13        # dot sink, vertical channel: W along x
SINK_W, SINK_L = 1.00, 0.26
KEEP_X0, KEEP_Y0 = 2.50, 6.40        # keeper, horizontal channel: L along x
KEEP_W, KEEP_L = 0.30, 4.00
VB_Y = 6.60                          # Metal5 VB rail
VCC_W = 0.62                         # Metal5 VCC rail: a TopVia1 (0.42) with its enclosure (TV1.c 0.10)
CMOS_W = 9 * t.COL_PITCH             # 8.64
VDD_RIGHT_MARGIN = 0.9

# --- decoder-column track plan (slice coordinates; the macro imports these) ----------------------
# Metal4 tracks at k * TRACK_V over the CMOS section. ADDR_X[j] = (true, complement) line of input
# j; VB_X carries the VB strap (the macro joins it to each VB rail by a Via4), VG_X lets VG pass.
# Every cell of the column (slices, gd_clamp, gd_vgref, gd_fill_dec, gd_edge_dec) keeps Metal4
# Mn.b clear of a minimum-width line on each of them over its full height. The free positions
# between hold the VCL spine (VCL_X) and the sink gate's VB stack (x 1.93).
ADDR_X = ((0.48, 0.96), (2.88, 3.36), (3.84, 4.32), (5.28, 5.76))
VB_X, VG_X = 6.24, 6.72
RESERVED_X = (*(x for pair in ADDR_X for x in pair), VB_X, VG_X)
TAP_Y = (3.50, 4.00, 4.50, 5.00)     # centre of input j's Metal3 stub (the tap Via3 sits on it)
STUB_H = t.MN_W
VCL_X = 4.80                         # VCL spine, Metal4, edge to edge
RISER_VIA_Y = 4 * t.TRACK_H          # the input pad's Via1, on the Metal1 track it is stretched over
SINK_JOG_Y = 4.00                    # the sink's drop steps right above input 0's riser
SINK_DROP_X = 1.65                   # ... onto the dot bar between input 0's and input 1's risers


def _inverter(c: gf.Component, i: int, name: str) -> tuple[float, float]:
    """Input inverter i; returns (x, y) of its output via to the Metal3 base track."""
    gx = INV_X0 + i * INV_PITCH + INV_PITCH / 2
    half = INV_HALF
    src, drn = gx - 0.255, gx + 0.255
    for y0, w in ((N_Y0, N_W), (P_Y0, P_W)):
        rect(c, t.ACTIV, gx - half, y0, gx + half, y0 + w)
    rect(c, t.GATPOLY, gx - t.GAT_L / 2, N_Y0 - t.GAT_EXT, gx + t.GAT_L / 2, P_Y0 + P_W + t.GAT_EXT)
    # input pad flush with the gate's right edge so the drain column clears it (as gd_nand4_cmos)
    px1 = gx + t.GAT_L / 2
    rect(c, t.GATPOLY, px1 - 0.30, PAD_Y - 0.15, px1, PAD_Y + 0.15)
    cont(c, px1 - 0.15, PAD_Y)
    # pad stretched up over the Metal1 track 1.68 (tech.INPUT_PAD_TOP); the PMOS source above
    # starts at 2.17
    pad_r = px1 - 0.15 + 0.08
    rect(c, t.METAL1, pad_r - 0.33, PAD_Y - 0.15, pad_r, t.INPUT_PAD_TOP)
    label(c, name, 1, px1 - 0.15, PAD_Y)
    ny, py = (N_Y0 + 0.15, N_Y0 + 0.49), (P_Y0 + 0.15, P_Y0 + 0.49, P_Y0 + 0.83)
    for x in (src, drn):
        for y in ny + py:
            cont(c, x, y)
    # NMOS source: down to the VCL bar (wide enough to hold Via1)
    rect(c, t.METAL1, src - 0.13, VCL_BAR_Y - 0.145, src + 0.13, ny[-1] + 0.13)
    via(c, 1, src, VCL_BAR_Y)
    # PMOS source: up to the VDD rail
    rect(c, t.METAL1, src - 0.08, py[0] - 0.13, src + 0.08, t.VDD_Y)
    # drain column joins NMOS and PMOS drains; its via to the base track sits to the right
    rect(c, t.METAL1, drn - 0.08, ny[0] - 0.13, drn + 0.08, py[-1] + 0.13)
    ty = BASE_T0 + i * TRACK
    vx = drn + 0.055
    rect(c, t.METAL1, drn - 0.08, ty - 0.145, vx + 0.145, ty + 0.145)
    via(c, 1, vx, ty)
    # landing to the right of the vias: the input's riser passes left of them (Mn.b)
    rect(c, t.METAL2, vx - 0.145, ty - 0.13, vx + 0.415, ty + 0.13)
    via(c, 2, vx, ty)
    # input riser: Via1 on the pad, Metal2 up to the input's Metal3 stub over its two tracks
    rx, sy = pad_r - 0.165, TAP_Y[i]
    via(c, 1, rx, RISER_VIA_Y)
    rect(c, t.METAL2, rx - 0.1, RISER_VIA_Y - 0.145, rx + 0.1, sy + 0.145)
    via(c, 2, rx, sy)
    xs = (rx, *ADDR_X[i])
    rect(c, t.METAL3, min(xs) - 0.145, sy - STUB_H / 2, max(xs) + 0.145, sy + STUB_H / 2)
    return vx, ty


def sink(c: gf.Component, drop_x: float | None = None) -> float:
    """Dot sink in the upper band (gate on the VB rail, drain dropped on Metal2 to the dot bar
    at DOT_Y); returns the x of the drop. drop_x: the drop steps right to it at SINK_JOG_Y (the
    ME slice: input 0's riser stands under the drain)."""
    x0, y0, x1, y1 = SINK_X0, SINK_Y0, SINK_X0 + SINK_W, SINK_Y0 + 0.94
    rect(c, t.ACTIV, x0, y0, x1, y1)
    drain_y, gate_y0, source_y = y0 + 0.15, y0 + 0.34, y1 - 0.15
    rect(c, t.GATPOLY, x0 - t.GAT_EXT, gate_y0, x1 + t.GAT_EXT, gate_y0 + SINK_L)
    gpx = x1 + 0.33                                   # gate contact right of the Activ
    rect(c, t.GATPOLY, gpx - 0.15, VB_Y - 0.15, gpx + 0.15, VB_Y + 0.15)
    cont(c, gpx, VB_Y)
    rect(c, t.METAL1, gpx - 0.15, VB_Y - 0.17, gpx + 0.15, VB_Y + 0.17)
    # upright landings: the Metal4 one stays clear of the tracks either side (RESERVED_X)
    via_stack(c, 1, 5, gpx, VB_Y, pad=(0.26, 0.56))
    xs = [x0 + 0.15 + k * 0.34 for k in range(3)]
    for x in xs:
        cont(c, x, drain_y)
        cont(c, x, source_y)
        rect(c, t.METAL1, x - 0.08, source_y - 0.13, x + 0.08, t.ROW_PITCH)
    rect(c, t.METAL1, x0 + 0.07, drain_y - 0.13, x1 - 0.07, drain_y + 0.13)
    sx = (x0 + x1) / 2
    via(c, 1, sx, drain_y)
    rect(c, t.METAL2, sx - 0.28, drain_y - 0.13, sx + 0.28, drain_y + 0.13)
    if drop_x is None:
        rect(c, t.METAL2, sx - 0.1, DOT_Y - 0.15, sx + 0.1, drain_y)
        drop_x = sx
    else:
        rect(c, t.METAL2, sx - 0.1, SINK_JOG_Y - 0.1, sx + 0.1, drain_y)
        rect(c, t.METAL2, sx - 0.1, SINK_JOG_Y - 0.1, drop_x + 0.1, SINK_JOG_Y + 0.1)
        rect(c, t.METAL2, drop_x - 0.1, DOT_Y - 0.145, drop_x + 0.1, SINK_JOG_Y + 0.1)
    via(c, 2, drop_x, DOT_Y)
    return drop_x


def _sink_and_keeper(c: gf.Component) -> tuple[float, float]:
    """Dot sink (gate VB) and keeper (gate VCL); returns the x of their Metal2 drops to DOT."""
    sink_drop = sink(c, drop_x=SINK_DROP_X)
    # keeper: Activ strip, gate L along x, gate contact below the Activ
    kx0, ky0 = KEEP_X0, KEEP_Y0
    kx1 = kx0 + 2 * (t.CNT_ACT_ENC + t.CNT + t.CNT_GATE_S) + KEEP_L
    rect(c, t.ACTIV, kx0, ky0, kx1, ky0 + KEEP_W)
    g0 = kx0 + t.CNT_ACT_ENC + t.CNT + t.CNT_GATE_S
    rect(c, t.GATPOLY, g0, 5.90, g0 + KEEP_L, ky0 + KEEP_W + t.GAT_EXT)
    kg = VCL_X                        # gate contact under the VCL spine
    cont(c, kg, 6.05)
    rect(c, t.METAL1, kg - 0.15, 5.88, kg + 0.15, 6.22)
    via_stack(c, 1, 4, kg, 6.05)
    ks, kd = kx0 + 0.15, kx1 - 0.15
    cont(c, ks, ky0 + KEEP_W / 2)
    cont(c, kd, ky0 + KEEP_W / 2)
    rect(c, t.METAL1, ks - 0.08, ky0 + 0.02, ks + 0.08, t.ROW_PITCH)
    rect(c, t.METAL1, kd - 0.13, ky0 - 0.02, kd + 0.13, ky0 + KEEP_W + 0.03)
    via(c, 1, kd, ky0 + KEEP_W / 2)
    rect(c, t.METAL2, kd - 0.1, DOT_Y - 0.15, kd + 0.1, ky0 + KEEP_W / 2 + 0.15)
    via(c, 2, kd, DOT_Y)
    vcl_spine(c, VCL_BAR_Y)
    return sink_drop, kd


def vcl_spine(c: gf.Component, y: float | None) -> None:
    """VCL spine: Metal4 at VCL_X from edge to edge (stacked rows share it); joined at y to the
    Metal2 bar below (Via2, Via3) and to the VCL Metal5 rail (Via4). The spine alone encloses the
    vias on Metal4: a wider landing would reach the address tracks either side."""
    rect(c, t.METAL4, VCL_X - t.MN_W / 2, 0, VCL_X + t.MN_W / 2, t.ROW_PITCH)
    if y is not None:
        via_stack(c, 2, 4, VCL_X, y)
        via(c, 4, VCL_X, y)


def bipolar_frame(c: gf.Component, cmos_w: float, w: float) -> None:
    """Rails of a row cell whose right part holds HBTs: ties and NWell in the CMOS section
    (0..cmos_w) only; VSS Metal1 all along; VDD leaves the CMOS section on Metal4 over the
    bipolar section and comes back to a Metal1 rail stub at the right edge."""
    for y in (0.0, t.ROW_PITCH):
        rail(c, cmos_w, y, "p", right=False)
        rail(c, w, y, None, cmos_w)
    # the CMOS section's left edge follows the kit cells' edge (draw.rail); its ties stop short
    # of the bipolar section
    nwell_band(c, 0, cmos_w, t.NWELL_LO, t.NWELL_HI, right=False)
    rail(c, cmos_w, t.VDD_Y, "n", right=False)
    rail(c, w, t.VDD_Y, None, w - VDD_RIGHT_MARGIN + 0.2)
    vdd_l, vdd_r = cmos_w - 0.45, w - VDD_RIGHT_MARGIN / 2 + 0.1
    for x in (vdd_l, vdd_r):
        via_stack(c, 1, 4, x, t.VDD_Y)
    rect(c, t.METAL4, vdd_l - 0.145, t.VDD_Y - 0.1, vdd_r + 0.145, t.VDD_Y + 0.1)
    boundary(c, w, t.ROW_PITCH)
    # every rail is a pin shape: both VSS rails, the VDD rail and the VDD stub (on VDD by Metal4)
    label(c, "VSS", 1, 0.5, 0.0)
    label(c, "VSS", 1, 0.5, t.ROW_PITCH)
    label(c, "VDD", 1, 0.5, t.VDD_Y)
    label(c, "VDD", 1, vdd_r, t.VDD_Y)


def bipolar_width(npn_right: float) -> float:
    """Slice width: past the last PCell's right edge by the gap and the VDD stub, on the grid."""
    w = npn_right + NPN_GAP + VDD_RIGHT_MARGIN
    return round(-(-w // t.COL_PITCH) * t.COL_PITCH, 4)


def menand(n: int, nx: int) -> gf.Component:
    """ME-NAND<n> slice with npn13G2 followers of Nx = nx."""
    c = gf.Component()
    ports = npn13g2_ports(nx)
    left, _, right, _ = ports.bbox
    pitch = right - left - RING_SHARE
    npn_x = [CMOS_W + NPN_GAP - left + i * pitch for i in range(n)]
    w = bipolar_width(npn_x[-1] + right)
    bipolar_frame(c, CMOS_W, w)
    # read-path rails on Metal5
    cy = NPN_Y + (ports.collector[1] + ports.collector[3]) / 2
    rect(c, t.METAL5, 0, cy - VCC_W / 2, w, cy + VCC_W / 2)
    rect(c, t.METAL5, 0, VB_Y - 0.2, w, VB_Y + 0.2)
    rect(c, t.METAL5, 0, VCL_BAR_Y - 0.2, w, VCL_BAR_Y + 0.2)
    # CMOS section
    outs = [_inverter(c, i, f"A{i}") for i in range(n)]
    edge = INV_PITCH / 2 - INV_HALF - t.PSD_ENC  # one pSD over all PMOS (pSD.b between them)
    rect(c, t.PSD, INV_X0 + edge, P_Y0 - t.PSD_GATE_ENC, INV_X0 + n * INV_PITCH - edge, P_Y0 + P_W + t.PSD_GATE_ENC)
    srcs = [INV_X0 + i * INV_PITCH + INV_PITCH / 2 - 0.255 for i in range(n)]
    rect(c, t.METAL2, srcs[0] - 0.15, VCL_BAR_Y - 0.1, max(srcs[-1], VCL_X) + 0.3, VCL_BAR_Y + 0.1)
    drops = _sink_and_keeper(c)
    # bipolar section
    # base: Via1 at the right end of the base plate, Metal2 out past the emitter plate
    # (Mn.b), then down or up to the inverter's Metal3 track
    bvx = ports.base[2] - 0.145
    bx = ports.emitter[2] + t.MN_S + 0.1
    by = NPN_Y + (ports.base[1] + ports.base[3]) / 2
    ex = (ports.emitter[0] + ports.emitter[2]) / 2
    cx = (ports.collector[0] + ports.collector[2]) / 2
    for i, x in enumerate(npn_x):
        c.add_ref(npn13g2(nx)).move((x, NPN_Y))
        ox, ty = outs[i]
        rect(c, t.METAL3, ox - 0.145, ty - 0.1, x + bx + 0.145, ty + 0.1)
        via(c, 1, x + bvx, by)
        rect(c, t.METAL2, x + bvx - 0.145, by - 0.1, x + bx + 0.1, by + 0.1)
        rect(c, t.METAL2, x + bx - 0.1, min(ty, by) - 0.145, x + bx + 0.1, max(ty, by) + 0.145)
        via(c, 2, x + bx, ty)
        via(c, 2, x + ex, DOT_Y)
        via_stack(c, 1, 5, x + cx, cy, pad=(0.8, 0.2))
    rect(c, t.METAL3, min(drops) - 0.15, DOT_Y - 0.2, w, DOT_Y + 0.2)
    label(c, "DOT", 3, w - 0.3, DOT_Y)
    for name, y in (("VCC", cy), ("VB", VB_Y), ("VCL", VCL_BAR_Y)):
        label(c, name, 5, 0.5, y)
    return c


@gf.cell
def gd_menand2() -> gf.Component:
    """ME-NAND2 slice: each input its own inverter and npn13G2 follower, the emitters dotted.
    Interchangeable pins: A0, A1 (equal inverter-follower branches onto one dot)"""
    return menand(2, 1)


@gf.cell
def gd_menand3() -> gf.Component:
    """ME-NAND3 slice: each input its own inverter and npn13G2 follower, the emitters dotted.
    Interchangeable pins: A0, A1, A2 (equal inverter-follower branches onto one dot)"""
    return menand(3, 1)


@gf.cell
def gd_menand4_n1() -> gf.Component:
    """ME-NAND4 slice, followers Nx=1.
    Interchangeable pins: A0, A1, A2, A3 (equal inverter-follower branches onto one dot)"""
    return menand(4, 1)


@gf.cell
def gd_menand4_n2() -> gf.Component:
    """ME-NAND4 slice, followers Nx=2.
    Interchangeable pins: A0, A1, A2, A3 (equal inverter-follower branches onto one dot)"""
    return menand(4, 2)
