"""Read the ROM content back from the array's GDS: the drain Via1 of each bit cell.

The array's shape (rows, bit columns, where the taps stand) follows from words and bits by
the same plan the tiler uses; the content comes from the flattened layout alone: a Via1
centred on (cell x + BL_X, cell y + DRN_Y) is a stored 1.

    python -m guidedot.rom.readback CONFIG.yaml [--gds FILE]   (default: build/rom/<name>/<name>_array.gds)
"""
from __future__ import annotations

import argparse
import sys
from pathlib import Path

import klayout.db as db

from guidedot import tech as t
from guidedot.cells import rombit
from guidedot.rom.config import RomConfig, column_plan, read_config
from guidedot.rom.content import COLUMN_MUX, RomInputError


class ReadbackError(RuntimeError):
    """The GDS is not the array the configuration describes."""


def read_words(gds: Path, cfg: RomConfig) -> list[int]:
    rows, cols = cfg.words // COLUMN_MUX, cfg.bits * COLUMN_MUX
    slices = [None, *column_plan(cols), None]
    top_name = f"{cfg.name}_array"
    ly = db.Layout()
    ly.read(str(gds))
    top = ly.cell(top_name)
    if top is None:
        raise ReadbackError(f"{gds} has no cell {top_name}")
    width, height = len(slices) * t.COL_PITCH, (rows + 1) * t.ROW_PITCH
    pr = top.dbbox_per_layer(ly.layer(t.PR_BOUNDARY.layer, t.PR_BOUNDARY.datatype))
    if abs(pr.width() - width) > 1e-3 or abs(pr.height() - height) > 1e-3:
        raise ReadbackError(f"{gds}: array is {pr.width()} x {pr.height()} um, "
                            f"{cfg.words} words x {cfg.bits} bits make {width:.2f} x {height:.2f} um")
    dbu = ly.dbu
    vias = set()
    li = ly.find_layer(t.VIA1.layer, t.VIA1.datatype)
    if li is not None:
        for it in top.begin_shapes_rec(li):
            c = it.shape().bbox().transformed(it.trans()).center()
            vias.add((c.x, c.y))
    words = [0] * cfg.words
    for i, col in enumerate(slices):
        if col is None:
            continue
        x = round((i * t.COL_PITCH + t.BL_X) / dbu)
        for r in range(rows):
            y = round((t.HALF_ROW + r * t.ROW_PITCH + rombit.DRN_Y) / dbu)
            if (x, y) in vias:
                words[r * COLUMN_MUX + col % COLUMN_MUX] |= 1 << (col // COLUMN_MUX)
    return words


def mismatches(expected, got) -> list[tuple[int, int, int]]:
    """(address, expected, read) of every word that differs."""
    return [(a, e, g) for a, (e, g) in enumerate(zip(expected, got, strict=True)) if e != g]


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("config", type=Path)
    ap.add_argument("--gds", type=Path)
    a = ap.parse_args(argv)
    try:
        cfg = read_config(a.config)
    except RomInputError as e:
        print(f"error: {e}", file=sys.stderr)
        return 2
    gds = a.gds or Path("build/rom") / cfg.name / f"{cfg.name}_array.gds"
    try:
        bad = mismatches(cfg.content.words, read_words(gds, cfg))
    except (ReadbackError, OSError, RuntimeError) as e:
        print(f"error: {e}", file=sys.stderr)
        return 2
    digits = (cfg.bits + 3) // 4
    for a_, e, g in bad:
        print(f"word {a_}: content {e:0{digits}X}, layout {g:0{digits}X}")
    print(f"{gds}: {cfg.words} words read back, {len(bad)} differ from {cfg.content.path}")
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main())
