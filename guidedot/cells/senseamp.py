"""gd_senseamp: clocked StrongARM latch sense amplifier under a 4:1 column mux.

Circuit (views/cdl/gd_senseamp.cdl): tail (two fingers, gate SAE), input pair DL / REF,
cross-coupled NMOS and PMOS, PMOS precharge of both outputs (gate SAE) and one inverter per
output, so Q = QB = 0 while SAE is low and one of them rises to 1.2 V after SAE rises.
DL < REF (a programmed bit pulled the data line low: stored 1) gives Q = 1.
REF: a fixed level VDD - BL_SWING / 2 (guidedot.bench.periph) from a reference generator shared
by all sense amplifiers, outside this cell.

Floorplan: 3.84 um (four bit columns) x 15.12 um (four half rows, HALF_ROW 3.78). Rails: VSS
at y = 0, 7.56, 15.12 (substrate ties), VDD at 3.78 and 11.34 (NWell ties): two row-pitch rows,
each the usual lower half-row plus the upper one mirrored about its VDD rail, so the cell stacks
on any row cell. Half row 0 and 1: the latch; half row 2: the output inverters; half row 3: free.
Devices are single fingers at a 0.96 um contact pitch (contact columns and gates on the 0.48
Metal2 track grid); routing on Metal2 (vertical) and Metal3 (horizontal), one Metal4 jog;
VSS and VDD rails joined by Metal4 straps (x = 3.36 VSS, x = 2.40 VDD).
Pins: DL, REF (Metal1, at the input gate pads), SAE (Metal2), Q, QB (Metal1), VDD, VSS (Metal1).

Joins by abutment (a row of amps under the muxes and over the latches needs no drawn wiring):
SAE and REF are Metal3 lines from edge to edge on the tracks y = SAE_Y / REF_Y (the only tracks
free across the cell between the Metal3 bars of half rows 0 and 1), so abutted amps, gd_sa_ref
and gd_colfill share them; DL climbs to a
Metal5 spine at x = DL_X that meets gd_colmux4p's DL at the top edge; Q and QB go down on Metal5
spines at x = Q_X / QB_X to the bottom edge, where gd_outlatch's S and R meet them. Metal5 is
free in every column cell, so the spines cross the SAE / REF lines and the straps."""
from __future__ import annotations

import gdsfactory as gf

from guidedot import tech as t
from guidedot.draw import boundary, cont, label, nwell_band, psd_to_edge, rail, rect, via, via_stack

W = 4 * t.COL_PITCH                  # 3.84
H = 4 * t.HALF_ROW                   # 15.12
# local (unmirrored half-row) y of the device bands and pads
N_Y0, N_Y1 = 0.48, 1.22              # NMOS Activ (w = 0.74)
P_Y0, P_Y1 = 2.25, 3.15              # PMOS Activ (w = 0.90)
NPAD, PPAD, GPAD = 1.44, 1.95, 1.60  # gate contact rows: NMOS-only, PMOS-only, shared gate
VIA_N, VIA_P = 0.85, 2.70            # Via1 rows on the diffusion columns
STRAP_TOP_INSET = 0.50               # VSS strap stack of the top rail: this far below the edge
SAE_Y = 5 * t.TRACK_H                # 2.10: SAE line (Metal3), between the OUTP jog and the OUTN bar
REF_Y = 13 * t.TRACK_H               # 5.46: REF line, its mirror image in half row 1 (one track off)
LINE_W = t.MN_W                      # SAE / REF lines: min width
DL_X = 1.92                          # DL Metal5 spine (gate 1's column), to the top edge
DL_UP_Y = t.HALF_ROW                 # DL climbs from Metal2 to Metal5 over the VDD rail
Q_X, QB_X = 0.48, 2.88               # Q / QB Metal5 spines to the bottom edge
QQB_Y = 10.30                        # Via1 on the Q / QB inverter drains (PMOS side)
SPINE_W = t.MN_W


def cx(k: int) -> float:
    """Contact column k (0..3)."""
    return 0.48 + 0.96 * k


def gx(k: int) -> float:
    """Gate k (0..2)."""
    return 0.96 + 0.96 * k


def Y(h: int, y: float) -> float:
    """Local y in half-row h -> cell y (odd half rows are mirrored about their VDD rail)."""
    base = h * t.HALF_ROW
    return round(base + y if h % 2 == 0 else base + t.HALF_ROW - y, 4)


def rng(h: int, a: float, b: float) -> tuple[float, float]:
    ya, yb = Y(h, a), Y(h, b)
    return min(ya, yb), max(ya, yb)


def _conts(c, x: float, y0: float, y1: float) -> list[float]:
    ys, y = [], y0 + t.CNT_ACT_ENC + t.CNT / 2
    while y + t.CNT / 2 + t.CNT_ACT_ENC <= y1 + 1e-9:
        cont(c, x, y)
        ys.append(y)
        y += t.CNT + t.CNT_S
    return ys


def strip(c, h: int, kind: str, nets: list[str | None], nocont=(), rails=("VSS", "VDD")) -> None:
    """One diffusion strip: nets = [col0, gate0, col1, gate1, ...] (a gate entry is drawn by
    gates()); columns named in nocont get no contacts; VSS/VDD columns run to their rail."""
    ncol = (len(nets) + 1) // 2
    ly0, ly1 = (N_Y0, N_Y1) if kind == "n" else (P_Y0, P_Y1)
    y0, y1 = rng(h, ly0, ly1)
    x0, x1 = cx(0) - 0.15, cx(ncol - 1) + 0.15
    rect(c, t.ACTIV, x0, y0, x1, y1)
    if kind == "p":
        py0, py1 = rng(h, ly0 - t.PSD_GATE_ENC, ly1 + t.PSD_GATE_ENC)
        px0, px1 = psd_to_edge(x0 - t.PSD_ENC, x1 + t.PSD_ENC, W)  # kit cells abut at x = 0 / W
        rect(c, t.PSD, px0, py0, px1, py1)
    for k in range(ncol):
        net = nets[2 * k]
        if net in nocont:
            continue
        ys = _conts(c, cx(k), y0, y1)
        lo, hi = ys[0] - 0.13, ys[-1] + 0.13
        if net == "VSS" and kind == "n":
            r = Y(h, 0.0)
            lo, hi = min(lo, r), max(hi, r)
        if net == "VDD" and kind == "p":
            r = Y(h, t.HALF_ROW)
            lo, hi = min(lo, r), max(hi, r)
        rect(c, t.METAL1, cx(k) - 0.08, lo, cx(k) + 0.08, hi)


def _pad(c, x: float, y: float) -> None:
    rect(c, t.GATPOLY, x - 0.15, y - 0.15, x + 0.15, y + 0.15)
    cont(c, x, y)
    rect(c, t.METAL1, x - 0.17, y - 0.145, x + 0.17, y + 0.145)


def gate(c, h: int, k: int, n: str | None, p: str | None, pad_y: float = GPAD,
         length: float = t.GAT_L) -> tuple[float, float] | dict:
    """Gate k of half-row h: the NMOS part (net n) and PMOS part (net p); one poly and one pad
    when n == p, else two. Returns the pad centre(s) in cell coordinates."""
    x = gx(k)
    nlo, phi = N_Y0 - t.GAT_EXT, P_Y1 + t.GAT_EXT
    if n is not None and n == p:
        a, b = rng(h, nlo, phi)
        rect(c, t.GATPOLY, x - length / 2, a, x + length / 2, b)
        _pad(c, x, Y(h, pad_y))
        return x, Y(h, pad_y)
    out = {}
    if n is not None:
        a, b = rng(h, nlo, NPAD)
        rect(c, t.GATPOLY, x - length / 2, a, x + length / 2, b)
        _pad(c, x, Y(h, NPAD))
        out["n"] = (x, Y(h, NPAD))
    if p is not None:
        a, b = rng(h, PPAD, phi)
        rect(c, t.GATPOLY, x - length / 2, a, x + length / 2, b)
        _pad(c, x, Y(h, PPAD))
        out["p"] = (x, Y(h, PPAD))
    return out


def v1(c, x: float, y: float, m1: bool = True) -> None:
    """Via1 at (x, y) with a Metal1 landing (0.26 x 0.29) and a Metal2 landing."""
    via(c, 1, x, y)
    if m1:
        rect(c, t.METAL1, x - 0.13, y - 0.145, x + 0.13, y + 0.145)
    rect(c, t.METAL2, x - 0.13, y - 0.145, x + 0.13, y + 0.145)


def v2(c, x: float, y: float) -> None:
    """Via2 at (x, y) with Metal2 and Metal3 landings."""
    via(c, 2, x, y)
    rect(c, t.METAL2, x - 0.13, y - 0.28, x + 0.13, y + 0.28)
    rect(c, t.METAL3, x - 0.28, y - 0.13, x + 0.28, y + 0.13)


def m2v(c, x: float, ya: float, yb: float) -> None:
    rect(c, t.METAL2, x - 0.1, min(ya, yb) - 0.1, x + 0.1, max(ya, yb) + 0.1)


def m3h(c, y: float, xa: float, xb: float) -> None:
    rect(c, t.METAL3, min(xa, xb) - 0.1, y - 0.1, max(xa, xb) + 0.1, y + 0.1)


def frame(c, w: float = W, h: float = H, vss_x: float = 3.36, vdd_x: float = 2.40) -> None:
    """Rails of stacked rows (VSS, VDD, VSS, ...) every HALF_ROW, NWell bands around the VDD
    rails, Metal4 straps joining the rails of each kind (at vss_x, vdd_x), boundary and supply
    labels."""
    n = round(h / t.HALF_ROW)
    for i in range(n + 1):
        y = i * t.HALF_ROW
        rail(c, w, y, "p" if i % 2 == 0 else "n")
        if i % 2:
            nwell_band(c, 0, w, y - (t.HALF_ROW - t.NWELL_LO), y + (t.HALF_ROW - t.NWELL_LO))
    for x, odd in ((vss_x, False), (vdd_x, True)):
        ys = [i * t.HALF_ROW for i in range(n + 1) if (i % 2 == 1) == odd]
        if not odd and ys[-1] == h:
            # top VSS rail: the stack sits STRAP_TOP_INSET below the edge on a Metal1 tab (the
            # top half row is free), so its Metal2/Metal3 landings stay inside the cell and
            # clear the bitlines of a gd_colmux4 above (BL3 Metal2 at x = 3.50: M2.b), and overlap
            # the bottom-rail landings (0.28 past the edge) of a frame cell stacked on top
            ys[-1] = h - STRAP_TOP_INSET
            rect(c, t.METAL1, x - 0.13, ys[-1] - 0.145, x + 0.13, h)
        for y in ys:
            via_stack(c, 1, 4, x, y, pad=(0.26, 0.56))
        rect(c, t.METAL4, x - 0.13, ys[0] - 0.145, x + 0.13, ys[-1] + 0.145)
    boundary(c, w, h)
    # every rail is a pin shape (the Metal4 straps join them inside the cell)
    for i in range(n + 1):
        label(c, "VDD" if i % 2 else "VSS", 1, w / 2 + 0.24, i * t.HALF_ROW)


def lines(c, w: float = W) -> None:
    """The SAE and REF Metal3 lines, edge to edge on their tracks."""
    for y in (SAE_Y, REF_Y):
        rect(c, t.METAL3, 0, y - LINE_W / 2, w, y + LINE_W / 2)


def stack(c, lo: int, hi: int, x: float, y: float) -> None:
    """Vias Metal lo .. Metal hi at (x, y) with vertical 0.26 x 0.56 landings on every metal
    from lo (if above Metal1) to hi."""
    via_stack(c, lo, hi, x, y, pad=(0.26, 0.56))
    for m in (lo, hi):
        if m >= 2:
            rect(c, t.METALS[m][0], x - 0.13, y - 0.28, x + 0.13, y + 0.28)


def spine(c, x: float, y0: float, y1: float) -> None:
    """Metal5 spine at x from y0 to y1 (an end on a cell edge meets the next cell's spine)."""
    rect(c, t.METAL5, x - SPINE_W / 2, min(y0, y1), x + SPINE_W / 2, max(y0, y1))


@gf.cell
def gd_senseamp() -> gf.Component:
    c = gf.Component()
    frame(c)
    nc = ("X1", "X2")
    # half row 0: MN4 | MN2 | MN0 ;  MP0 | MP2
    strip(c, 0, "n", ["OUTN", None, "X1", None, "TAIL", None, "VSS"], nc)
    strip(c, 0, "p", ["OUTN", None, "VDD", None, "OUTN"])
    outp0 = gate(c, 0, 0, "OUTP", "OUTP")
    g1 = gate(c, 0, 1, "DL", "SAE")
    g2 = gate(c, 0, 2, "SAE", None)
    # half row 1 (mirrored): MN5 | MN3 | MN1 ;  MP1 | MP3
    strip(c, 1, "n", ["OUTP", None, "X2", None, "TAIL", None, "VSS"], nc)
    strip(c, 1, "p", ["OUTP", None, "VDD", None, "OUTP"])
    outn1 = gate(c, 1, 0, "OUTN", "OUTN")
    h1 = gate(c, 1, 1, "REF", "SAE")
    h2 = gate(c, 1, 2, "SAE", None)
    # half row 2: output inverters  Q | OUTP | VSS/VDD | OUTN | QB
    for kind in "np":
        strip(c, 2, kind, ["Q", None, "VSS" if kind == "n" else "VDD", None, "QB"])
    outp2 = gate(c, 2, 0, "OUTP", "OUTP", pad_y=1.51)
    outn2 = gate(c, 2, 1, "OUTN", "OUTN", pad_y=1.94)
    for k, net in ((0, "Q"), (2, "QB")):      # inverter outputs: NMOS and PMOS drains joined
        a, b = rng(2, N_Y1 - 0.3, P_Y0 + 0.3)
        rect(c, t.METAL1, cx(k) - 0.08, a, cx(k) + 0.08, b)
        label(c, net, 1, cx(k), Y(2, 1.7))

    # SAE: PMOS pad of gate 1 to NMOS pad of gate 2 on Metal1 (both half rows), Metal2 between
    for hh, gg1, gg2 in ((0, g1, g2), (1, h1, h2)):
        (px, py), (nx, ny) = gg1["p"], gg2["n"]
        rect(c, t.METAL1, px - 0.17, py - 0.1, nx + 0.1, py + 0.1)
        rect(c, t.METAL1, nx - 0.1, min(py, ny) - 0.1, nx + 0.1, max(py, ny) + 0.1)
        v1(c, nx, ny, m1=False)
    m2v(c, gx(2), g2["n"][1], h2["n"][1])
    label(c, "SAE", 2, gx(2), Y(0, 3.0))
    # DL / REF pads stretched away from the PMOS (SAE) pads over a Metal1 track: 1.26 in half
    # row 0, its mirror 6.30 in half row 1 (tech.INPUT_PAD_BOTTOM, in local half-row y)
    for hh, (px, _py) in ((0, g1["n"]), (1, h1["n"])):
        a, b = rng(hh, t.INPUT_PAD_BOTTOM, NPAD + 0.145)
        rect(c, t.METAL1, px - 0.17, a, px + 0.17, b)
    label(c, "DL", 1, *g1["n"])
    label(c, "REF", 1, *h1["n"])

    # TAIL: column 2 of both NMOS strips, Metal3 to x = cx(3), Metal2 between
    for hh in (0, 1):
        y = Y(hh, VIA_N)
        v1(c, cx(2), y)
        v2(c, cx(2), y)
        v2(c, cx(3), y)
        m3h(c, y, cx(2), cx(3))
    m2v(c, cx(3), Y(0, VIA_N), Y(1, VIA_N))

    # OUTN: NMOS col 0 + PMOS cols 0, 2 of half row 0 (Metal3 at the PMOS via row), up on
    # Metal2 x = gx(0) to the shared gate of half row 1, Metal4 on to the inverter gate.
    yp = _join_drains(c, 0, gx(0))
    m2v(c, gx(0), yp, outn1[1])
    # at the gate of half row 1 the Metal3 landing lies flat, clear of the REF line below it
    for n in (1, 2, 3):
        via(c, n, *outn1)
    rect(c, t.METAL2, outn1[0] - 0.13, outn1[1] - 0.28, outn1[0] + 0.13, outn1[1] + 0.28)
    rect(c, t.METAL3, outn1[0] - 0.28, outn1[1] - 0.13, outn1[0] + 0.28, outn1[1] + 0.13)
    via_stack(c, 1, 4, *outn2, pad=(0.26, 0.56))
    rect(c, t.METAL4, outn1[0] - 0.13, outn1[1] - 0.145, outn1[0] + 0.13, outn2[1] + 0.145)
    rect(c, t.METAL4, outn1[0] - 0.13, outn2[1] - 0.145, outn2[0] + 0.13, outn2[1] + 0.145)

    # OUTP: shared gate of half row 0 -> Metal3 jog to x = cx(1) -> Metal2 up through the
    # PMOS via row of half row 1 (Metal3 to its cols 0, 2; NMOS col 0 by Metal2) -> inverter gate.
    v1(c, *outp0, m1=False)
    v2(c, *outp0)
    v2(c, cx(1), outp0[1])
    m3h(c, outp0[1], outp0[0], cx(1))
    _join_drains(c, 1, cx(1))
    m2v(c, cx(1), outp0[1], outp2[1])
    v1(c, *outp2, m1=False)
    rect(c, t.METAL2, outp2[0] - 0.15, outp2[1] - 0.1, cx(1) + 0.1, outp2[1] + 0.1)

    # SAE and REF lines: SAE from its Metal2 riser; REF from its gate pad straight up to Metal3
    # and down on Metal3 (no Metal2 beside the OUTP riser: each amp's coupling counts 16 times on REF)
    lines(c)
    v2(c, gx(2), SAE_Y)
    rx, ry = h1["n"]
    via(c, 1, rx, ry)
    via(c, 2, rx, ry)
    rect(c, t.METAL2, rx - 0.13, ry - 0.28, rx + 0.13, ry + 0.28)      # Mn.d
    rect(c, t.METAL3, rx - 0.13, REF_Y, rx + 0.13, ry + 0.145)
    # DL: gate pad -> Metal2 up to the VDD rail -> Metal5 spine to the top edge
    dy = g1["n"][1]                               # the pad is on gate 1's column, x = DL_X
    v1(c, DL_X, dy, m1=False)
    m2v(c, DL_X, dy, DL_UP_Y)
    stack(c, 2, 5, DL_X, DL_UP_Y)
    spine(c, DL_X, DL_UP_Y, H)
    # Q / QB: inverter drains -> Metal5 spines to the bottom edge (QB jogs off the VDD strap)
    v1(c, cx(0), QQB_Y)
    stack(c, 2, 5, Q_X, QQB_Y)
    spine(c, Q_X, 0, QQB_Y)
    v1(c, cx(2), QQB_Y)
    rect(c, t.METAL2, cx(2) - 0.13, QQB_Y - 0.145, QB_X + 0.13, QQB_Y + 0.145)
    stack(c, 2, 5, QB_X, QQB_Y)
    spine(c, QB_X, 0, QQB_Y)
    return c


def _join_drains(c: gf.Component, row: int, riser_x: float) -> float:
    """Join NMOS column 0 and PMOS columns 0 and 2 of half row `row` (Metal2 up column 0,
    Metal3 along the PMOS via row), with a Via2 where the riser at riser_x leaves; returns that y."""
    yn, yp = Y(row, VIA_N), Y(row, VIA_P)
    v1(c, cx(0), yn)
    v1(c, cx(0), yp)
    m2v(c, cx(0), yn, yp)
    v1(c, cx(2), yp)
    for x in (cx(0), riser_x, cx(2)):
        v2(c, x, yp)
    m3h(c, yp, cx(0), cx(2))
    return yp
