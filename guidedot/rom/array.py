"""The programmed bit array of a ROM macro, from its configuration and content file.

    python -m guidedot.rom.array CONFIG.yaml [--out DIR]

writes DIR/<name>/<name>_array.gds (top cell <name>_array) and <name>_array.cdl, the
netlist generated from content + configuration + leaf CDLs (never extracted from layout).

Bit mapping (4:1 column mux): rows = words / 4, bit columns = bits * 4. Word w sits in row
w // 4 (row 0 at the bottom) and mux column w % 4; bit b of word w is bit column b * 4 + w % 4,
so the four words of a row interleave and each output bit owns four neighbouring columns.
A bit that is 1 is a gd_rombit_via (drain on the bitline), a 0 a gd_rombit_blank.

Layout: each row is gd_edge_row | bit columns, split by gd_tap slices into groups of at most
guidedot.rom.config.TAP_EVERY columns (at least two groups, so every array has a tap carrying the Metal4 straps and
the wordline labels) | gd_edge_row; a row of gd_edge_col (under bit columns) and gd_corner
(under edges and taps) closes the bottom and the top. Top-level ports: WL<r> on Metal3 over the
first tap, BL<c> on Metal2 in the top column ends, VDD and VSS on Metal1 at the left edge.
Hooks for the periphery (decoder slices on the rows, column slices on BL<c>) are the port
positions: they abut where the edge cells stand today."""
from __future__ import annotations

import time

START = time.perf_counter()  # before the heavy imports, so the CLI can report both

import argparse  # noqa: E402
import os  # noqa: E402
import sys  # noqa: E402
from dataclasses import dataclass  # noqa: E402
from pathlib import Path  # noqa: E402

from guidedot import tech as t  # noqa: E402
from guidedot.rom.config import RomConfig, column_plan, read_config  # noqa: E402
from guidedot.rom.content import COLUMN_MUX, RomInputError  # noqa: E402

VIA, BLANK = "gd_rombit_via", "gd_rombit_blank"


def bit(words: tuple[int, ...], row: int, column: int) -> int:
    """Stored bit at (row, bit column): word row*4 + column%4, bit column//4."""
    return (words[row * COLUMN_MUX + column % COLUMN_MUX] >> (column // COLUMN_MUX)) & 1


@dataclass(frozen=True)
class ArrayPlan:
    name: str            # top cell
    rows: int
    bit_columns: int
    plan: list[int | None]
    grid: list[list[str]]

    @property
    def slice_columns(self) -> list[int | None]:
        """Bit column index of every grid column (edges and taps: None)."""
        return [None, *self.plan, None]

    def cell_origin(self, row: int, column: int) -> tuple[float, float]:
        """Lower-left corner of the bit cell at (row, bit column)."""
        x = (self.slice_columns.index(column)) * t.COL_PITCH
        return x, t.HALF_ROW + row * t.ROW_PITCH


def plan_array(cfg: RomConfig) -> ArrayPlan:
    rows, cols = cfg.words // COLUMN_MUX, cfg.bits * COLUMN_MUX
    plan = column_plan(cols)
    words = cfg.content.words
    end = ["gd_corner", *("gd_corner" if c is None else "gd_edge_col" for c in plan), "gd_corner"]
    body = [["gd_edge_row", *("gd_tap" if c is None else (VIA if bit(words, r, c) else BLANK) for c in plan),
             "gd_edge_row"] for r in range(rows)]
    return ArrayPlan(f"{cfg.name}_array", rows, cols, plan, [end, *body, end])


def labels(p: ArrayPlan) -> list:
    w, h = t.COL_PITCH, t.ROW_PITCH
    tap_x = (p.slice_columns.index(None, 1) + 0.5) * w
    top = t.HALF_ROW + p.rows * h
    out = [(f"WL{r}", 3, tap_x, t.HALF_ROW + r * h + t.WL_Y) for r in range(p.rows)]
    out += [(f"BL{c}", 2, i * w + t.BL_X, top + t.HALF_ROW / 2)
            for i, c in enumerate(p.slice_columns) if c is not None]
    out += [("VSS", 1, w / 2, t.HALF_ROW), ("VDD", 1, w / 2, t.HALF_ROW + t.VDD_Y)]
    return out


def netlist(p: ArrayPlan) -> str:
    from guidedot.tile import tile_netlist

    cols = p.slice_columns

    def net(cell: str, pin: str, r: int, col: int) -> str:
        if pin == "BL":
            return f"BL{cols[col]}"
        if pin == "WL":
            return f"WL{r - 1}"  # grid row 0 is the bottom column end
        return pin

    ports = [*(f"WL{r}" for r in range(p.rows)), *(f"BL{c}" for c in range(p.bit_columns)), "VDD", "VSS"]
    return tile_netlist(p.name, p.grid, net, ports)


def layout(p: ArrayPlan):
    from guidedot.tile import tile_layout

    return tile_layout(p.name, p.grid, labels(p))   # built once per process and name


def _write_atomic(path: Path, write) -> None:
    tmp = path.with_name(f".{path.name}.tmp{path.suffix}")
    try:
        write(tmp)
        os.replace(tmp, path)
    finally:
        tmp.unlink(missing_ok=True)


def build(config: Path, out: Path) -> tuple[Path, Path, ArrayPlan]:
    """Validate everything, then write GDS and CDL; bad input raises RomInputError, writes nothing."""
    cfg = read_config(config)
    p = plan_array(cfg)
    comp = layout(p)
    cdl = netlist(p)
    d = out / cfg.name
    d.mkdir(parents=True, exist_ok=True)
    gds_path, cdl_path = d / f"{p.name}.gds", d / f"{p.name}.cdl"
    _write_atomic(gds_path, comp.write_gds)
    _write_atomic(cdl_path, lambda f: f.write_text(cdl))
    return gds_path, cdl_path, p


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("config", type=Path)
    ap.add_argument("--out", type=Path, default=Path("build/rom"), help="outputs go to OUT/<name>/")
    ap.add_argument("--signoff", action="store_true", help="then run kit DRC and LVS (deep) on the array")
    a = ap.parse_args(argv)
    t0 = time.perf_counter()
    try:
        gds, cdl, p = build(a.config, a.out)
    except RomInputError as e:
        print(f"error: {e}", file=sys.stderr)
        return 2
    built = time.perf_counter() - t0
    from guidedot.rom.readback import mismatches, read_words

    cfg = read_config(a.config)
    bad = mismatches(cfg.content.words, read_words(gds, cfg))
    print(gds)
    print(cdl)
    vias = sum(r.count(VIA) for r in p.grid)
    print(f"{p.name}: {p.rows} rows x {p.bit_columns} bit columns, {vias} vias; "
          f"built in {built:.2f} s ({time.perf_counter() - START:.1f} s with imports); "
          f"read-back {'equals the content' if not bad else f'DIFFERS in {len(bad)} words'}")
    if bad:
        return 1
    return signoff(gds, cdl, p.name) if a.signoff else 0


def signoff(gds: Path, cdl: Path, top: str) -> int:
    from guidedot.signoff.kit import drc, lvs

    d = gds.parent
    t0 = time.perf_counter()
    # mp=1: the kit runs its whole deck in one KLayout process; --mp=N starts one process per rule
    # table, each loading the layout, which measured 2-3x slower on a 64x16 array.
    r = drc(gds, top, d / "drc", mp=1)
    print(f"DRC {top}: {'clean' if r.clean else r.violations} ({time.perf_counter() - t0:.0f} s, {r.report})")
    t0 = time.perf_counter()
    m = lvs(gds, cdl, top, d / "lvs", deep=True)
    print(f"LVS {top}: {'match' if m.matched else 'MISMATCH'} ({time.perf_counter() - t0:.0f} s, {m.log})")
    return 0 if r.clean and m.matched else 1


if __name__ == "__main__":
    sys.exit(main())
