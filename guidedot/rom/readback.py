"""Read the ROM content back from a macro's GDS: the programming Via1 of each bit.

The macro's shape follows from words and bits by the plan the tiler uses (guidedot.rom.plan,
guidedot.rom.plan.geometry); the content comes from the flattened layout alone: a Via1 centred
where a bit cell's drain meets its bitline is a stored 1.

    python -m guidedot.rom.readback CONFIG.yaml [--gds FILE]   (default: build/macro/<name>/<name>.gds)
"""
from __future__ import annotations

import argparse
import sys
from pathlib import Path

import klayout.db as db

from guidedot import tech as t
from guidedot.cells import rombit
from guidedot.rom.config import read_config
from guidedot.rom.content import COLUMN_MUX, RomInputError
from guidedot.rom.plan import REPLICA_COLUMN, Y_ARRAY, Plan, geometry, plan


class ReadbackError(RuntimeError):
    """The GDS is not the macro the configuration describes."""


def via_positions(p: Plan) -> tuple[dict[tuple[int, int], tuple[float, float]], list[tuple[float, float]]]:
    """Where the programming Via1 of each bit sits (um): (wordline, bit column) -> position for the
    data bits, and the replica column's (a bit on every data wordline) in wordline order."""
    g = geometry(p)
    data, replica = {}, []
    x = g.x_array
    for s in p.group_columns():
        if s == "tap":
            x += t.COL_PITCH
            continue
        for k in range(COLUMN_MUX):
            if s or k == REPLICA_COLUMN:
                for r in range(p.rows):
                    half = 2 + r
                    y0 = Y_ARRAY + half * t.HALF_ROW
                    y = y0 + (t.HALF_ROW - rombit.DRN_Y if half % 2 else rombit.DRN_Y)
                    xy = (round(x + k * t.COL_PITCH + t.BL_X, 4), round(y, 4))
                    if s:
                        data[(r, COLUMN_MUX * (s - 1) + k)] = xy
                    else:
                        replica.append(xy)
        x += COLUMN_MUX * t.COL_PITCH
    return data, replica


def bit_positions(p: Plan) -> dict[tuple[int, int], tuple[float, float]]:
    """(wordline, bit column) -> where the programming via of that bit sits (um)."""
    return via_positions(p)[0]


def read_words(gds: Path, p: Plan) -> list[int]:
    """The words the layout stores. The replica column stores a 1 on every wordline whatever the
    content, so a layout whose programming layer is gone or moved is refused, not read as zeros."""
    ly = db.Layout()
    ly.read(str(gds))
    top = ly.cell(p.name)
    if top is None:
        raise ReadbackError(f"{gds} has no cell {p.name}")
    g = geometry(p)
    pr = top.dbbox_per_layer(ly.layer(t.PR_BOUNDARY.layer, t.PR_BOUNDARY.datatype))
    if abs(pr.width() - g.width) > 1e-3 or abs(pr.height() - g.height) > 1e-3:
        raise ReadbackError(f"{gds}: macro is {pr.width()} x {pr.height()} um, {p.cfg.words} words x "
                            f"{p.cfg.bits} bits make {g.width:.2f} x {g.height:.2f} um")
    dbu = ly.dbu
    li = ly.find_layer(t.VIA1.layer, t.VIA1.datatype)
    if li is None:
        raise ReadbackError(f"{gds} has no Via1 layer ({t.VIA1.layer}/{t.VIA1.datatype}): "
                            "the programming layer the read-back reads is not there")
    vias = set()
    for it in top.begin_shapes_rec(li):
        c = it.shape().bbox().transformed(it.trans()).center()
        vias.add((c.x, c.y))
    data, replica = via_positions(p)
    lost = [r for r, (x, y) in enumerate(replica) if (round(x / dbu), round(y / dbu)) not in vias]
    if lost:
        raise ReadbackError(f"{gds}: the replica column's Via1 is missing on {len(lost)} of {len(replica)} "
                            f"wordlines (first: wordline {lost[0]}); a layout without its programming vias "
                            "where they belong cannot be read")
    words = [0] * p.cfg.words
    for (r, col), (x, y) in data.items():
        if (round(x / dbu), round(y / dbu)) in vias:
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
        p = plan(read_config(a.config))
    except RomInputError as e:
        print(f"error: {e}", file=sys.stderr)
        return 2
    gds = a.gds or Path("build/macro") / p.name / f"{p.name}.gds"
    try:
        bad = mismatches(p.cfg.content.words, read_words(gds, p))
    except (ReadbackError, OSError, RuntimeError) as e:
        print(f"error: {e}", file=sys.stderr)
        return 2
    digits = (p.cfg.bits + 3) // 4
    for a_, e, g in bad:
        print(f"word {a_}: content {e:0{digits}X}, layout {g:0{digits}X}")
    print(f"{gds}: {p.cfg.words} words read back, {len(bad)} differ from {p.cfg.content.path}")
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main())
