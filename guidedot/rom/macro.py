"""The ROM macro, tiled from a content file and a configuration into one cell.

    python -m guidedot.rom.macro CONFIG.yaml [--out DIR] [--signoff]      (guidedot-rom CONFIG.yaml)

writes DIR/<name>/<name>.gds (top cell <name>), <name>.cdl (written from the circuit: plan,
content and the leaf CDLs) and build.log. Floorplan (docs/macro.md), every row on the slice grid:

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
from guidedot.rom.config import read_config  # noqa: E402
from guidedot.rom.content import RomInputError  # noqa: E402
from guidedot.rom.plan import Plan, plan  # noqa: E402

EDGE = "gd_edge_row"
DRIVERS = ("gd_wldrvclkh_0", "gd_wldrvclkh_1")
H_SA = 2 * t.ROW_PITCH                   # sense-amp and latch rows
ROW = {"latch": 0.0, "sa": H_SA, "mux": 2 * H_SA, "pch": 2 * H_SA + t.ROW_PITCH}
Y_ARRAY = 2 * H_SA + 2 * t.ROW_PITCH     # the reference pair, then the data pairs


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


def width(cell: str) -> float:
    from guidedot.tile import cell_size

    return cell_size(cell)[0]


# --- geometry that follows from the plan ------------------------------------------------------
@dataclass(frozen=True)
class Geometry:
    x_me: float          # ME slice
    x_drv: float         # driver column
    x_array: float       # first array column
    w_array: float
    y_top: float         # the top row (column ends)

    @property
    def width(self) -> float:
        return round(self.x_array + self.w_array, 4)

    @property
    def height(self) -> float:
        return round(self.y_top + t.HALF_ROW, 4)


def geometry(p: Plan) -> Geometry:
    x_me = width(EDGE)
    x_drv = x_me + width(p.me_slice)
    x_array = x_drv + width(DRIVERS[0]) + width("gd_wlpass")
    cols = sum(4 if s != "tap" else 1 for s in p.group_columns()) + 1       # + the right edge
    return Geometry(round(x_me, 4), round(x_drv, 4), round(x_array, 4), round(cols * t.COL_PITCH, 4),
                    round(Y_ARRAY + (1 + p.pairs) * t.ROW_PITCH, 4))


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
            rows["sa"].append(("gd_sa_ref", {}))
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
    fp.place("pchdrv", "gd_pchdrv", xd, y, SE0="pchdrv_SE0", SE1="pchdrv_SE1", VG="pchdrv_VG")
    # r4: beside the column muxes; gd_fill_dec under gd_clamp's bipolar section
    from guidedot.cells.menand import CMOS_W

    y = ROW["mux"]
    x = fp.row("r4", 0.0, y, [(EDGE, {})] + fill_to(0.0, g.x_me + CMOS_W)[1:])
    x = fp.row("r4d", x, y, fill_to(x, g.x_me + width("gd_clamp"), "gd_fill_dec"))
    xs = g.x_array - width("gd_colsel")
    x = fp.row("r4f", x, y, fill_to(x, xs))
    fp.place("colsel", "gd_colsel", xs, y, PCHB="PCHD", SE0="colsel_SE0", SE1="colsel_SE1", VG="colsel_VG",
             **{f"A{k}{tc}": f"A{k}{tc}" for k in (0, 1) for tc in "TC"})


# --- the cell and its netlist ---------------------------------------------------------------------
def realize(fp: Floorplan, g: Geometry, draw) -> "gf.Component":
    """The macro cell: every leaf placed as planned, then draw(c) adds the wiring."""
    import gdsfactory as gf
    from klayout import db as kdb

    from guidedot.cells import CELLS
    from guidedot.draw import boundary
    from guidedot.tile import cell_size

    c = gf.Component(fp.p.name)
    for pl in fp.cells:
        h = cell_size(pl.cell)[1]
        ref = c.add_ref(CELLS[pl.cell]())
        ref.dcplx_trans = kdb.DCplxTrans(1, 0, pl.mirrored, pl.x, pl.y + h if pl.mirrored else pl.y)
    boundary(c, g.width, g.height)
    draw(c)
    return c


def cdl(fp: Floorplan) -> str:
    from guidedot.rom.netlist import netlist

    return netlist(fp.p, [(pl.inst, pl.cell, pl.nets) for pl in fp.cells])
