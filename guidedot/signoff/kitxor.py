"""Compare our cells with every cell of the kit's sg13g2_stdcell library: Activ, GatPoly and
Metal1 are XOR-ed after moving both cells to the lower-left corner of those layers. A cell
whose three XORs are all empty is a copy of a kit cell (the project forbids that)."""
from __future__ import annotations

import argparse
import sys
from pathlib import Path

import klayout.db as db

from guidedot import tech as t


def _layers(layout: db.Layout) -> list[int]:
    return [layout.find_layer(l.layer, l.datatype) for l in t.XOR_LAYERS.values()]


def _signature(layout: db.Layout, cell: db.Cell) -> list[db.Region] | None:
    regions = []
    for li in _layers(layout):
        regions.append(db.Region() if li is None else db.Region(cell.begin_shapes_rec(li)).merged())
    box = db.Box()
    for r in regions:
        box += r.bbox()
    if box.empty():
        return None
    return [r.moved(-box.left, -box.bottom) for r in regions]


def kit_signatures(gds: Path = t.STDCELL_GDS) -> dict[str, list[db.Region]]:
    ly = db.Layout()
    ly.read(str(gds))
    sigs = {}
    for cell in ly.each_cell():
        s = _signature(ly, cell)
        if s is not None:
            sigs[cell.name] = s
    if not sigs:
        raise RuntimeError(f"no kit cell read from {gds}")
    return sigs


def copies(gds_files: list[Path], kit: dict[str, list[db.Region]]) -> list[tuple[str, str]]:
    """(our cell, kit cell) for every top cell whose Activ, GatPoly and Metal1 equal a kit cell's."""
    found, seen = [], 0
    for path in gds_files:
        ly = db.Layout()
        ly.read(str(path))
        for cell in ly.top_cells():
            seen += 1
            ours = _signature(ly, cell)
            if ours is None:
                continue
            for kname, ksig in kit.items():
                if all(a.bbox() == b.bbox() for a, b in zip(ours, ksig)) and \
                        all((a ^ b).is_empty() for a, b in zip(ours, ksig)):
                    found.append((cell.name, kname))
    if seen == 0:
        raise RuntimeError("no cell to compare")
    return found


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(description=__doc__)
    ap.add_argument("gds", nargs="+", type=Path)
    a = ap.parse_args(argv)
    kit = kit_signatures()
    hits = copies(a.gds, kit)
    for ours, theirs in hits:
        print(f"{ours} equals kit cell {theirs} on {', '.join(t.XOR_LAYERS)}")
    print(f"compared {len(a.gds)} file(s) with {len(kit)} kit cells: {len(hits)} copies")
    return 1 if hits else 0


if __name__ == "__main__":
    sys.exit(main())
