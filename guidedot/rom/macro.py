"""The ROM macro, tiled from a content file and a configuration into one cell.

    python -m guidedot.rom.macro CONFIG.yaml [--out DIR] [--signoff]      (guidedot-rom CONFIG.yaml)

writes DIR/<name>/<name>.gds (top cell <name>), <name>.cdl (written from the circuit: plan,
content and the leaf CDLs), <name>_stub.v (the black box, guidedot.views.verilog) and build.log.
Floorplan (docs/macro.md), every row on the slice grid:

  x < X_A (decoder column)                       x >= X_A (array and column periphery)
  top    corners / gd_edge_dec                   gd_edge_col per bitline
  pairs  gd_edge_row | ME slice | drivers        half-row bits, two wordlines per row
  r6     gd_edge_row | gd_vgref | fill | rowctl  reference pair (RWL; a blank row on VSS)
  r5     gd_edge_row | gd_clamp | fill | pchdrv  gd_precharge per bitline (PCHB)
  r4     fillers | fill | colsel                 gd_colmux4p per group (SELB0..3, PCHD)
  r2-3   fillers | gd_timer | gd_saedrv          gd_senseamp per group (SAE, REF)
  r0-1   registers, gd_iref, gd_febias           gd_outlatch per group (DOUT)

The cells join by abutment; what abutment does not join is drawn here (guidedot.rom.wiring):
address lines and taps, bias straps, the control nets, the supply straps and the pins."""
from __future__ import annotations

import time

START = time.perf_counter()  # before the heavy imports, so the command can report both

import argparse  # noqa: E402
import os  # noqa: E402
import sys  # noqa: E402
from dataclasses import dataclass, field  # noqa: E402
from pathlib import Path  # noqa: E402

from guidedot import tech as t  # noqa: E402
from guidedot.draw import write_gds  # noqa: E402
from guidedot.rom.config import read_config  # noqa: E402
from guidedot.rom.content import RomInputError  # noqa: E402
from guidedot.rom.plan import (BLOCK_MARGIN_Y, DRIVERS, EDGE, REPLICA_COLUMN, ROW, Y_ARRAY, Geometry, Plan,  # noqa: E402
                               geometry, plan, width)
from guidedot.rom.readback import mismatches, read_words  # noqa: E402
from guidedot.views import datasheet, lef  # noqa: E402
from guidedot.views.verilog import macro_model, macro_stub  # noqa: E402


@dataclass
class Placed:
    """A leaf cell: (x, y) is the lower left of its footprint, mirrored or not."""
    inst: str
    cell: str
    x: float
    y: float
    mirrored: bool
    nets: dict[str, str]


@dataclass
class Floorplan:
    """Every leaf cell of the macro with its position and the nets of its pins."""
    p: Plan
    cells: list[Placed] = field(default_factory=list)

    def place(self, inst: str, cell: str, x: float, y: float, mirrored: bool = False, **nets: str) -> Placed:
        pl = Placed(inst, cell, round(x, 4), round(y, 4), mirrored, nets)
        self.cells.append(pl)
        return pl

    def row(self, prefix: str, x: float, y: float, cells: list[tuple[str, dict[str, str]]],
            mirrored: bool = False) -> float:
        """Cells side by side from x; returns the x after the last."""
        from guidedot.tile import cell_size

        for k, (cell, nets) in enumerate(cells):
            self.place(f"{prefix}_{k}", cell, x, y, mirrored, **nets)
            x += cell_size(cell)[0]
        return round(x, 4)


# --- regions ------------------------------------------------------------------------------------
def periphery(fp: Floorplan, g: Geometry) -> None:
    """Output latches, sense amps, column muxes and bitline precharge under the array."""
    from guidedot.rom.netlist import bitline

    sel = {f"SELB{k}": f"SELB{k}" for k in range(4)}
    rows = {"latch": [], "sa": [], "mux": [], "pch": []}
    for s in fp.p.group_columns():
        if s == "tap":
            rows["latch"].append(("gd_edge_sa", {}))
            rows["sa"].append(("gd_colfill", {}))
            rows["mux"].append(("gd_colfill7", {**sel, "PCHB": "PCHD"}))
            rows["pch"].append(("gd_tap", {"WL": "PCHB"}))
            continue
        bls = {f"BL{k}": bitline(s, k) for k in range(4)}
        if s == 0:        # the dummy group: REF
            rows["latch"] += [("gd_edge_sa", {})] * 4
            rows["sa"].append(("gd_sa_ref", {"TBL": bitline(0, REPLICA_COLUMN)}))
            rows["mux"].append(("gd_colmux4p_ref", {**bls, **sel, "DL": "REF", "PCHB": "PCHD"}))
        else:
            b = s - 1
            rows["latch"].append(("gd_outlatch", {"S": f"Q{b}", "R": f"QB{b}", "DOUT": f"DOUT{b}"}))
            rows["sa"].append(("gd_senseamp", {"DL": f"DL{b}", "Q": f"Q{b}", "QB": f"QB{b}"}))
            rows["mux"].append(("gd_colmux4p", {**bls, **sel, "DL": f"DL{b}", "PCHB": "PCHD"}))
        rows["pch"] += [("gd_precharge", {"BL": bitline(s, k)}) for k in range(4)]
    ends = {"latch": "gd_edge_sa", "sa": "gd_edge_sa", "mux": EDGE, "pch": EDGE}
    for name, cells in rows.items():
        fp.row(name, g.x_array, ROW[name], [*cells, (ends[name], {})])


def array(fp: Floorplan, g: Geometry) -> None:
    """Half-row bit rows (R0, then mirrored), the reference pair first, column ends on top."""
    from guidedot.rom.netlist import array_cell, bitline, wordline

    halves = 2 + 2 * fp.p.pairs
    for h in range(halves):
        cells = []
        for s in fp.p.group_columns():
            if s == "tap":
                cells.append(("gd_tap2", {"WL": wordline(h)}))
            else:
                cells += [(array_cell(fp.p, h, s, k), {"BL": bitline(s, k), "WL": wordline(h)}) for k in range(4)]
        cells.append(("gd_edge_row2", {}))
        fp.row(f"h{h}", g.x_array, Y_ARRAY + h * t.HALF_ROW, cells, mirrored=h % 2 == 1)
    top = []
    for s in fp.p.group_columns():
        top += [("gd_corner", {})] if s == "tap" else [("gd_edge_col", {"BL": bitline(s, k)}) for k in range(4)]
    fp.row("top", g.x_array, g.y_top, [*top, ("gd_corner", {})])


def decoder(fp: Floorplan, g: Geometry) -> None:
    """One ME slice and a pair of half-row drivers per decoder row; the column end on top."""
    p = fp.p
    for d in range(p.pairs):
        y = Y_ARRAY + (1 + d) * t.ROW_PITCH
        fp.place(f"edge_d{d}", EDGE, 0.0, y)
        fp.place(f"me{d}", p.me_slice, g.x_me, y, DOT=f"DOT{d}",
                 **{f"A{j}": line for j, line in enumerate(p.me_taps(d))})
        for half in (0, 1):
            wl, yh = f"WL{2 * d + half}", y + half * t.HALF_ROW
            fp.place(f"drv{2 * d + half}", DRIVERS[half], g.x_drv, yh, half == 1, DOT=f"DOT{d}", WL=wl)
            fp.place(f"wlp{2 * d + half}", "gd_wlpass", g.x_drv + width(DRIVERS[0]), yh, half == 1, WL=wl)
    from guidedot.cells.menand import CMOS_W

    cmos = round((g.x_me + CMOS_W) / t.COL_PITCH)
    bipolar = round((g.x_drv - g.x_me - CMOS_W) / t.COL_PITCH)
    drv = round((g.x_array - g.x_drv) / t.COL_PITCH)
    fp.row("dtop", 0.0, g.y_top, [("gd_corner", {})] * cmos + [("gd_edge_dec", {})] * bipolar
           + [("gd_corner", {})] * drv)


def fill_to(x: float, x_end: float, cell: str = EDGE) -> list[tuple[str, dict]]:
    n = round((x_end - x) / width(cell))
    if n < 0 or abs(x + n * width(cell) - x_end) > 1e-6:
        raise ValueError(f"cannot fill {x}..{x_end} with {cell}")
    return [(cell, {})] * n


def bias_rows(fp: Floorplan, g: Geometry) -> None:
    """gd_vgref and gd_clamp under the slices (bipolar under bipolar, gd_fill_dec to the driver
    column), the column-select row, and the row-control, precharge and select drivers at the
    right end of the decoder column, where they abut the rows they drive."""
    p = fp.p
    a2t, a2c = p.a2_lines()
    # r6: beside the reference pair
    x = fp.row("r6", 0.0, Y_ARRAY, [(EDGE, {}), ("gd_vgref", {})])
    x = fp.row("r6f", x, Y_ARRAY, fill_to(x, g.x_drv, "gd_fill_dec"))
    fp.place("rowctl", "gd_rowctl", x, Y_ARRAY, A2T=a2t, A2C=a2c)
    # r5: beside the precharge row
    y = ROW["pch"]
    x = fp.row("r5", 0.0, y, [(EDGE, {}), ("gd_clamp", {})])
    xd = g.x_array - width("gd_pchdrv")
    x = fp.row("r5f", x, y, fill_to(x, xd, "gd_fill_dec"))
    # its SE0 / SE1 lines meet gd_colsel's below, not gd_rowctl's spines (which start above);
    # its VG line joins gd_rowctl's VG strap
    fp.place("pchdrv", "gd_pchdrv", xd, y, SE0="SEL_SE0", SE1="SEL_SE1")
    # r4: beside the column muxes; gd_fill_dec under gd_clamp's bipolar section
    from guidedot.cells.menand import CMOS_W

    y = ROW["mux"]
    x = fp.row("r4", 0.0, y, [(EDGE, {})] + fill_to(0.0, g.x_me + CMOS_W)[1:])
    x = fp.row("r4d", x, y, fill_to(x, g.x_me + width("gd_clamp"), "gd_fill_dec"))
    xs = g.x_array - width("gd_colsel")
    x = fp.row("r4f", x, y, fill_to(x, xs))
    fp.place("colsel", "gd_colsel", xs, y, PCHB="PCHD", SE0="SEL_SE0", SE1="SEL_SE1",
             **{f"A{k}{tc}": f"A{k}{tc}" for k in (0, 1) for tc in "TC"})


# --- the cell and its netlist ---------------------------------------------------------------------
_REALIZED: dict[str, tuple[str, object]] = {}   # name -> (its netlist, the cell): one per name and process


def realize(fp: Floorplan, g: Geometry, draw) -> "gf.Component":
    """The macro cell: every leaf placed as planned, then draw(c) adds the wiring. gdsfactory keeps
    one cell per name: the same macro again is the cell already made, another one under a used
    name is an error."""
    import gdsfactory as gf
    from klayout import db as kdb

    from guidedot.cells import CELLS
    from guidedot.draw import boundary
    from guidedot.tile import cell_size

    key = cdl(fp)
    if fp.p.name in _REALIZED:
        if _REALIZED[fp.p.name][0] != key:
            raise ValueError(f"another macro named {fp.p.name} was built in this process")
        return _REALIZED[fp.p.name][1]
    c = gf.Component(fp.p.name)
    for pl in fp.cells:
        h = cell_size(pl.cell)[1]
        ref = c.add_ref(CELLS[pl.cell]())
        ref.dcplx_trans = kdb.DCplxTrans(1, 0, pl.mirrored, pl.x, pl.y + h if pl.mirrored else pl.y)
    boundary(c, g.width, g.height)
    draw(c)
    _REALIZED[fp.p.name] = (key, c)
    return c


def cdl(fp: Floorplan) -> str:
    from guidedot.rom.netlist import netlist

    return netlist(fp.p, [(pl.inst, pl.cell, pl.nets) for pl in fp.cells])


AREG_SLOTS = (("A0", "A1", "A2", "CS"), ("A3", "A4", "A5"))   # rows r0, r1


def control(fp: Floorplan, g: Geometry) -> dict[str, Placed]:
    """The registers (r0: A0 A1 A2 CS, r1: A3 ..), the bias current and follower bias (r1, right
    end), the timer and the SAE driver (r2-r3, right end, abutting the sense amps)."""
    from guidedot.rom.netlist import bitline

    p = fp.p
    regs: dict[str, Placed] = {}
    wa = width("gd_areg")
    for r, names in enumerate(AREG_SLOTS):
        y = r * t.ROW_PITCH
        x = fp.row(f"c{r}e", 0.0, y, [(EDGE, {})] * (1 + r))
        for name in names:
            if name == "CS":
                regs[name] = fp.place("reg_CS", "gd_areg", x, y, D="CS", Q="CSQ", QB="CSQB")
            elif int(name[1:]) < p.addr_bits:
                regs[name] = fp.place(f"reg_{name}", "gd_areg", x, y, D=name, Q=f"{name}T", QB=f"{name}C")
            elif r == 0:            # the register slots of r0 keep their places (A2 may be absent)
                fp.row(f"c{r}{name}", x, y, fill_to(x, x + wa))
            else:
                break
            x += wa
        right = [("gd_iref", {"EN": "EN", "IREF": "IREF"}), ("gd_febias", {"EN": "EN", "IREF": "IREF"})] if r else []
        x_end = g.x_array - sum(width(cl) for cl, _ in right)
        x = fp.row(f"c{r}f", x, y, fill_to(x, x_end))
        fp.row(f"c{r}b", x, y, right)
    y = ROW["sa"]
    x_t = g.x_array - width("gd_saedrv") - width("gd_timer")
    x = fp.row("c2f", 0.0, y, fill_to(0.0, x_t, "gd_edge_sa"))
    fp.place("timer", "gd_timer", x, y, TBL=bitline(0, REPLICA_COLUMN))
    fp.place("saedrv", "gd_saedrv", x + width("gd_timer"), y)
    return regs


def floorplan(p: Plan) -> tuple[Floorplan, Geometry, dict[str, Placed]]:
    fp, g = Floorplan(p), geometry(p)
    periphery(fp, g)
    array(fp, g)
    decoder(fp, g)
    bias_rows(fp, g)
    return fp, g, control(fp, g)


# --- the drawn wiring -----------------------------------------------------------------------------
JOG0, JOG_PITCH = 17.64, 0.84        # Metal3 jogs of the register outputs, over the timer's row pair
JOG_ORDER = ("A0T", "A0C", "A1T", "A1C", "A2T", "A3T", "A3C", "A4T", "A4C", "A5T", "A5C")
R4_PCHB_Y, R4_WIN_Y = 2.76, 4.26     # Metal3 runs in the column-select row (clear of its lines)
CSQ_RUN_Y = 0.48                     # Metal3 run to the timer's CSQ, under its pin row


def wire(c, fp: Floorplan, g: Geometry, regs: dict[str, Placed]) -> None:
    from guidedot.cells import menand
    from guidedot.draw import label, rect, via
    from guidedot.rom.wiring import CAP, W, h, pin, stack, v

    p = fp.p
    at = {pl.inst: pl for pl in fp.cells}

    def drop(pl: Placed, name: str, top: int) -> tuple[float, float]:
        """Via stack from a cell pin up to Metal `top`; returns the pin's (x, y)."""
        m, x, y = pin(pl, name)
        stack(c, m, top, x, y)
        return x, y

    # --- register inputs: pins on Metal4 at the bottom edge; the clock --------------------------
    clk_x, clk_ys = 0.48, []
    pin_x: dict[str, float] = {}         # the input pins' Metal4 wires at the bottom edge
    for r, names in enumerate(AREG_SLOTS):
        xs_clk = []
        for name in names:
            if name not in regs:
                continue
            pl = regs[name]
            _, xd, yd = pin(pl, "D")
            xp = pl.x + (1.92 if r == 0 else 0.48)
            v(c, 4, xp, CAP, yd)
            via(c, 3, xp, yd)
            h(c, 3, yd, xp, xd)
            via(c, 2, xd, yd)
            label(c, name, 4, xp, 0.3)
            pin_x[name] = xp
            _, xk, yk = pin(pl, "CLK")
            via(c, 2, xk, yk)
            xs_clk.append(xk)
        if xs_clk:
            h(c, 3, yk, clk_x, max(xs_clk))
            via(c, 3, clk_x, yk)
            clk_ys.append(yk)
    tm = at["timer"]
    _, xt, yt = pin(tm, "CLK")
    v(c, 4, clk_x, CAP, yt)
    via(c, 3, clk_x, yt)
    h(c, 3, yt, clk_x, xt)
    via(c, 2, xt, yt)
    label(c, "CLK", 4, clk_x, 0.3)
    pin_x["CLK"] = clk_x

    # --- register outputs ---------------------------------------------------------------------
    jog = {n: JOG0 + k * JOG_PITCH for k, n in enumerate([n for n in JOG_ORDER if n[:2] in regs])}
    src = {}
    for name, pl in regs.items():
        for q, net in (("Q", pl.nets["Q"]), ("QB", pl.nets["QB"])):
            if net != "CSQB":
                src[net] = drop(pl, q, 4)

    def jogged(net: str, x_to: float) -> float:
        """Source up to its jog, across to x_to; returns the jog's y."""
        xs, ys = src[net]
        y = jog[net]
        v(c, 4, xs, ys, y)
        via(c, 3, xs, y)
        h(c, 3, y, xs, x_to)
        via(c, 3, x_to, y)
        return y

    def down_to(pl: Placed, name: str, x: float, y_from: float) -> None:
        """Metal4 from (x, y_from) onto a Metal2 pin directly above or below."""
        m, xp, yp = pin(pl, name)
        v(c, 4, x, y_from, yp)
        stack(c, m, 4, xp, yp)

    # address lines of the decoder column, from their jogs to the top, tapped row by row
    lines = {}
    for j in range(p.me_inputs):
        for k, tc in enumerate("TC"):
            net = f"A{3 + j}{tc}"
            x = round(g.x_me + menand.ADDR_X[j][k], 4)
            if net in src:
                lines[net] = (x, jogged(net, x))
    vdd_line_y = ROW["mux"] + t.VDD_Y
    for j in range(p.group_bits, p.me_inputs):      # inputs no address bit needs: the VDD line
        x = round(g.x_me + menand.ADDR_X[j][0], 4)
        stack(c, 1, 4, x, vdd_line_y)
        lines[f"VDD{j}"] = (x, vdd_line_y)
    for x, y0 in lines.values():
        v(c, 4, x, y0, g.y_top - CAP)
    for d in range(p.pairs):
        me = at[f"me{d}"]
        for j, net in enumerate(p.me_taps(d)):
            x = lines[net if net != "VDD" else f"VDD{j}"][0]
            via(c, 3, x, me.y + menand.TAP_Y[j])
    # column selects
    cs = at["colsel"]
    for net in ("A0T", "A0C", "A1T", "A1C"):
        _, xp, _ = pin(cs, net)
        y = jogged(net, xp)
        down_to(cs, net, xp, y)
    # wordline-in-pair select
    rc = at["rowctl"]
    if p.row_bits:
        x_ch = g.x_drv - 3.84                       # the gd_fill_dec channel beside gd_vgref / gd_clamp
        y = jogged("A2T", x_ch)
        _, xp, yp = pin(rc, "A2T")
        v(c, 4, x_ch, y, yp)
        via(c, 3, x_ch, yp)
        h(c, 3, yp, x_ch, xp)
        via(c, 2, xp, yp)
        xs, ys = src["A2C"]
        _, xp, yp = pin(rc, "A2C")
        v(c, 4, xs, ys, yp)
        via(c, 3, xs, yp)
        h(c, 3, yp, xs, xp)
        via(c, 2, xp, yp)
    else:                                           # one wordline pair: SE0 always
        for name, rail in (("A2T", Y_ARRAY), ("A2C", Y_ARRAY + t.VDD_Y)):
            _, xp, yp = pin(rc, name)
            x_ch = g.x_drv - (3.84 if name == "A2T" else 4.32)
            h(c, 3, yp, x_ch, xp)
            via(c, 2, xp, yp)
            via(c, 3, x_ch, yp)
            v(c, 4, x_ch, yp, rail)
            stack(c, 1, 4, x_ch, rail)
    # chip select into the timer: across under its pin row (the EN pin's stack stands beside it)
    xs, ys = src["CSQ"]
    _, xp, yp = pin(tm, "CSQ")
    y = ROW["sa"] + CSQ_RUN_Y
    v(c, 4, xs, ys, y)
    via(c, 3, xs, y)
    h(c, 3, y, xs, xp)
    via(c, 3, xp, y)
    down_to(tm, "CSQ", xp, y)

    # --- timer outputs ------------------------------------------------------------------------
    pd = at["pchdrv"]
    xp, yp = drop(tm, "PCHB_N", 4)
    y = ROW["mux"] + R4_PCHB_Y
    v(c, 4, xp, yp, y)
    via(c, 3, xp, y)
    _, x_pd, _ = pin(pd, "PCHB_N")
    _, x_cs, _ = pin(cs, "PCHB_N")
    h(c, 3, y, xp, max(x_pd, x_cs))
    for pl, x in ((pd, x_pd), (cs, x_cs)):
        via(c, 3, x, y)
        down_to(pl, "PCHB_N", x, y)
    xp, yp = drop(tm, "WIN", 4)
    x_win = g.x_drv - 2.40
    y = ROW["mux"] + R4_WIN_Y
    v(c, 4, xp, yp, y)
    if abs(xp - x_win) > 1e-6:
        via(c, 3, xp, y)
        h(c, 3, y, xp, x_win)
        via(c, 3, x_win, y)
    _, xr, yr = pin(rc, "WIN")
    v(c, 4, x_win, y, yr)
    via(c, 3, x_win, yr)
    h(c, 3, yr, x_win, xr)
    via(c, 2, xr, yr)
    # SAEW and SAEF: the timer's right-edge pins meet gd_saedrv's left-edge pins by abutment
    # the replica bitline: from the timer's TBL pin one track left on Metal3 (an address line's
    # Metal4 may pass over the pin or a column left of it), up on Metal4, across on
    # Metal3 above the register outputs' jogs to gd_sa_ref's pad
    from guidedot.cells import saref

    sr = next(pl for pl in fp.cells if pl.cell == "gd_sa_ref")
    x_pad, y_pad = sr.x + saref.TBL_X, sr.y + saref.TBL_Y
    xt, yt = drop(tm, "TBL", 3)
    x_up = round(xt - t.TRACK_V, 4)
    h(c, 3, yt, x_up, xt)
    via(c, 3, x_up, yt)
    v(c, 4, x_up, yt, y_pad)
    via(c, 3, x_up, y_pad)
    h(c, 3, y_pad, x_up, x_pad)
    # bias enable: the reference current (gd_iref) and the follower bias (gd_febias)
    ir, fb = at["c1b_0"], at["c1b_1"]
    xe, ye = drop(tm, "EN", 4)
    _, xi, yi = pin(ir, "EN")
    xf, yf = fb.x + FEBIAS_EN[0], fb.y + FEBIAS_EN[1]
    v(c, 4, xe, ye, min(yi, yf))
    for x, y in ((xi, yi), (xf, yf)):
        via(c, 3, xe, y)
        h(c, 3, y, xe, x)
        via(c, 2, x, y)
    # reference current into the bias (Metal5), follower bias up the decoder column (Metal4)
    xi, yi = drop(ir, "IREF", 5)
    _, _, y_iref = pin(fb, "IREF")
    v(c, 5, xi, yi, y_iref)
    h(c, 5, y_iref, xi, fb.x + 0.3)
    _, _, y_vb = pin(fb, "VB")
    x_vb = round(g.x_me + menand.VB_X, 4)
    h(c, 5, y_vb, x_vb, fb.x + 0.3)
    via(c, 4, x_vb, y_vb)
    v(c, 4, x_vb, y_vb, g.y_top - CAP)
    vg = at["r6_1"]
    for pl in [vg, *(at[f"me{d}"] for d in range(p.pairs))]:
        via(c, 4, x_vb, pin(pl, "VB")[2])
    # the restorers' gate bias from gd_vgref to the driver column's VG strap
    _, _, y_vg = pin(vg, "VG")
    x_vg = g.x_drv + 1.44
    h(c, 5, y_vg, vg.x + width("gd_vgref") - 0.5, x_vg)
    via(c, 4, x_vg, y_vg)
    # read-path supply: a TopMetal1 strap over the bipolar section, a TopVia1 on every VCC rail
    x_tm = g.x_me + menand.CMOS_W + 2.0
    rect(c, t.TOPMETAL1, x_tm - t.TM1_W / 2, Y_ARRAY, x_tm + t.TM1_W / 2, g.y_top)
    for pl in [vg, *(at[f"me{d}"] for d in range(p.pairs))]:
        y = pin(pl, "VCC")[2]
        rect(c, t.TOPVIA1, x_tm - t.TV1_W / 2, y - t.TV1_W / 2, x_tm + t.TV1_W / 2, y + t.TV1_W / 2)
    c.add_label("VCC", position=(x_tm, g.y_top - 1.0), layer=t.TOPMETAL1_TEXT)

    # --- supplies: Metal4 straps over the tap columns through the periphery ----------------------
    x, taps = g.x_array, []
    for s in p.group_columns():
        if s == "tap":
            taps.append(x)
            for dx, rails in ((0.24, (7.56, 15.12, 22.68, 37.80)), (0.72, (3.78, 11.34, 18.90, 26.46, 34.02))):
                v(c, 4, x + dx, CAP, Y_ARRAY)
                for y in rails:
                    stack(c, 1, 4, x + dx, y)
        x += t.COL_PITCH if s == "tap" else 4 * t.COL_PITCH
    for x in taps:                      # every strap a pin shape: the block's grid may land on any
        label(c, "VSS", 4, x + 0.24, 1.0)
        label(c, "VDD", 4, x + 0.72, 1.0)
    # outputs: the latches' DOUT at the bottom edge
    for b in range(p.cfg.bits):
        _, xo, yo = pin(at[next(pl.inst for pl in fp.cells if pl.nets.get("DOUT") == f"DOUT{b}")], "DOUT")
        label(c, f"DOUT{b}", 2, xo, yo)
        rect(c, t.METAL2, xo - W / 2, -BLOCK_MARGIN_Y, xo + W / 2, yo)
    # the inputs' Metal4 pins down to the block's edge (the output latch's pad reaches below y = 0)
    for name, xp in pin_x.items():
        rect(c, t.METALS[4][0], xp - W / 2, -BLOCK_MARGIN_Y, xp + W / 2, CAP)


# gd_febias's EN input is a Metal2 wire (febias.EN_Y) under its ENB run on Metal3: a Via2 left of that run
FEBIAS_EN = (2.88, 2.00)


# --- the command ---------------------------------------------------------------------------------
def build(config: Path, out: Path, log=print) -> tuple[Path, Path, Floorplan, Geometry]:
    """Validate, plan, tile and wire; write <out>/<name>/<name>.gds and .cdl. Bad input raises
    RomInputError before anything is written; each file is written whole or not at all."""
    import functools

    t0 = time.perf_counter()
    cfg = read_config(config)
    p = plan(cfg)
    log(f"plan: {cfg.words} words x {cfg.bits} bits, {p.rows} wordlines in {p.pairs} decoder rows "
        f"({p.me_slice}), {p.addr_bits} address bits ({time.perf_counter() - t0:.2f} s)")
    t1 = time.perf_counter()
    fp, g, regs = floorplan(p)
    comp = realize(fp, g, functools.partial(wire, fp=fp, g=g, regs=regs))
    netlist, stub = cdl(fp), macro_stub(p)
    log(f"layout: {len(fp.cells)} leaf cells, {g.width:.2f} x {g.height:.2f} um = {g.width * g.height:.0f} um2 "
        f"({time.perf_counter() - t1:.2f} s)")
    d = out / cfg.name
    d.mkdir(parents=True, exist_ok=True)
    gds, cdl_path = d / f"{cfg.name}.gds", d / f"{cfg.name}.cdl"
    _write_atomic(gds, lambda f: write_gds(comp, f))
    _write_atomic(cdl_path, lambda f: f.write_text(netlist))
    _write_atomic(stub_path(gds), lambda f: f.write_text(stub))
    t2 = time.perf_counter()
    ab = lef.block_extract(cfg.name, gds, cdl_path)
    block = lef.block_lef_text(ab, f"block LEF of the ROM macro ({cfg.words} words x {cfg.bits} bits), written by "
                                   f"guidedot.rom.macro from {cfg.path.name}")
    _write_atomic(lef_path(gds), lambda f: f.write_text(block))
    t3 = time.perf_counter()
    png = datasheet.render_picture(gds, cfg.name, d / f"{cfg.name}.png")
    pins = [(n, dr, lef.pin_use(n), ", ".join(sorted(ab.ports[n]))) for n, dr in ab.pins.items()]
    page = datasheet.datasheet(p, g, datasheet.read_figures(cfg.name), png.name, pins,
                               block=(ab.size.width() * ab.dbu, ab.size.height() * ab.dbu))
    _write_atomic(datasheet_path(gds), lambda f: f.write_text(page))
    timing, source = datasheet.model_timing(datasheet.read_figures(cfg.name), cfg.vcc_rp_nominal)
    model = macro_model(p, timing, source=source)
    _write_atomic(model_path(gds), lambda f: f.write_text(model))
    _write_atomic(d / cfg.content.path.name, lambda f: f.write_text(cfg.content.path.read_text()))
    log(f"views: LEF ({t3 - t2:.2f} s), datasheet, picture and model ({time.perf_counter() - t3:.2f} s)")
    return gds, cdl_path, fp, g


def model_path(gds: Path) -> Path:
    """The behavioural Verilog model beside a macro's GDS (its content file, which it reads, beside it)."""
    return gds.with_suffix(".v")


def datasheet_path(gds: Path) -> Path:
    """The one-page datasheet beside a macro's GDS (its picture, <name>.png, beside it)."""
    return gds.with_name(f"{gds.stem}_datasheet.md")


def lef_path(gds: Path) -> Path:
    """The block LEF beside a macro's GDS."""
    return gds.with_suffix(".lef")


def stub_path(gds: Path) -> Path:
    """The black-box Verilog beside a macro's GDS: the pin order its LVS reads."""
    return gds.with_name(f"{gds.stem}_stub.v")


def _write_atomic(path: Path, write) -> None:
    tmp = path.with_name(f".{path.name}.{os.getpid()}.tmp{path.suffix}")
    try:
        write(tmp)
        os.replace(tmp, path)
    finally:
        tmp.unlink(missing_ok=True)


def signoff(gds: Path, cdl_path: Path, top: str, log=print, stub: Path | None = None) -> bool:
    """Kit DRC, and the kit LVS (deep) through the order wrapper: the CDL's top line must list
    the pins in the stub's order (stub: default the one beside the GDS)."""
    from guidedot.signoff.kit import drc, lvs_in_order

    t0 = time.perf_counter()
    r = drc(gds, top, gds.parent / "drc")
    log(f"DRC: {'clean' if r.clean else r.violations} ({time.perf_counter() - t0:.0f} s, {r.report})")
    t0 = time.perf_counter()
    m = lvs_in_order(gds, cdl_path, top, stub or stub_path(gds), gds.parent / "lvs", deep=True)
    log(f"LVS: {'match' if m.matched else 'MISMATCH'} ({time.perf_counter() - t0:.0f} s, {m.log})")
    return r.clean and m.matched


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(prog="guidedot-rom", description=__doc__,
                                 formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("config", type=Path)
    ap.add_argument("--out", type=Path, default=Path("build/macro"), help="outputs go to OUT/<name>/")
    ap.add_argument("--signoff", action="store_true", help="then run the kit DRC and LVS on the macro")
    a = ap.parse_args(argv)
    lines: list[str] = []

    def log(msg: str) -> None:
        print(msg, flush=True)
        lines.append(msg)

    try:
        gds, cdl_path, fp, g = build(a.config, a.out, log)
    except RomInputError as e:
        print(f"error: {e}", file=sys.stderr)
        return 2
    t0 = time.perf_counter()
    bad = mismatches(fp.p.cfg.content.words, read_words(gds, fp.p))
    log(f"read-back from the GDS: {'equals the content' if not bad else f'DIFFERS in {len(bad)} words'} "
        f"({time.perf_counter() - t0:.2f} s)")
    ok = not bad
    if ok and a.signoff:
        ok = signoff(gds, cdl_path, fp.p.name, log)
    log(f"{gds}\n{cdl_path}\n{stub_path(gds)}\n{lef_path(gds)}\n{model_path(gds)}\n{datasheet_path(gds)}\ntotal {time.perf_counter() - START:.1f} s with imports")
    (gds.parent / "build.log").write_text("\n".join(lines) + "\n")
    return 0 if ok else 1


if __name__ == "__main__":
    sys.exit(main())
