"""Place leaf cells on the slice grid by abutment, and write the matching CDL netlist.

A grid is a list of rows, bottom row first; each entry is a leaf-cell name, or the name with
":MX" for the cell mirrored about its horizontal centre line (the upper row of a pair of
half-row cells, as a flipped standard-cell row). Cells in one row share a height; columns
advance by each cell's width, so every row must add up to the same width. The netlist is
written from the same intent (cell names and a net-naming rule), never extracted from the layout."""
from __future__ import annotations

import re
from collections.abc import Callable
from pathlib import Path

import gdsfactory as gf
from klayout import db as kdb

from guidedot.cells import CELLS
from guidedot.draw import label

CDL_DIR = Path(__file__).resolve().parent.parent / "views" / "cdl"


def cell_size(name: str) -> tuple[float, float]:
    """Width and height of a leaf cell's prBoundary (rails overhang it by half their width)."""
    from guidedot import tech as t

    comp = CELLS[name]()
    idx = comp.kcl.layer(*t.PR_BOUNDARY)
    box = comp.dbbox(idx)
    return round(box.width(), 4), round(box.height(), 4)


Label = tuple[str, int, float, float]  # text, metal level, x, y
MIRRORED = ":MX"


def leaf(entry: str) -> tuple[str, bool]:
    """(cell name, mirrored) of a grid entry."""
    return (entry[:-len(MIRRORED)], True) if entry.endswith(MIRRORED) else (entry, False)


_TILED: dict[str, tuple[tuple, gf.Component]] = {}   # name -> (grid and labels, component)


def tile_layout(name: str, grid: list[list[str]], labels: list[Label] = (),
                draw: Callable[[gf.Component], None] | None = None) -> gf.Component:
    """Abut the grid's cells; labels name the top-level ports on their metal; draw(c) adds the
    wiring abutment does not make. A name is made once per process (gdsfactory keeps one cell
    per name): the same name again returns that cell, another grid under a used name is an error."""
    drawn = (getattr(draw, "func", draw), getattr(draw, "args", ()), tuple(sorted(getattr(draw, "keywords", {}).items())))
    key = (tuple(map(tuple, grid)), tuple(map(tuple, labels)), drawn)
    if name in _TILED:
        if _TILED[name][0] != key:
            raise ValueError(f"cell {name} was tiled from another grid in this process")
        return _TILED[name][1]
    c = gf.Component(name)
    try:
        _abut(c, grid, labels)
        if draw is not None:
            draw(c)
    except Exception:
        c.delete()   # leave the name free
        raise
    _TILED[name] = (key, c)
    return c


def _abut(c: gf.Component, grid: list[list[str]], labels: list[Label]) -> None:
    y = 0.0
    widths = None
    for r, row in enumerate(grid):
        x = 0.0
        heights = {cell_size(leaf(n)[0])[1] for n in row}
        if len(heights) != 1:
            raise ValueError(f"row {r} mixes cell heights {sorted(heights)}")
        h = next(iter(heights))
        for entry in row:
            n, mirrored = leaf(entry)
            c.add_ref(CELLS[n]()).dcplx_trans = kdb.DCplxTrans(1, 0, mirrored, x, y + h if mirrored else y)
            x += cell_size(n)[0]
        if widths is not None and abs(x - widths) > 1e-6:
            raise ValueError(f"row {r} is {x} um wide, row 0 is {widths} um")
        widths = x
        y += heights.pop()
    for text, metal, lx, ly in labels:
        label(c, text, metal, lx, ly)


def subckt_pins(cell: str) -> list[str]:
    text = (CDL_DIR / f"{cell}.cdl").read_text()
    m = re.search(rf"^\.SUBCKT\s+{cell}\s+(.*)$", text, re.M | re.I)
    if not m:
        raise ValueError(f"{CDL_DIR / cell}.cdl has no .SUBCKT {cell}")
    return m.group(1).split()


def tile_netlist(name: str, grid: list[list[str]], net: Callable[[str, str, int, int], str],
                 ports: list[str]) -> str:
    """CDL of the tiled grid: one X instance per cell, pins named by net(cell, pin, row, col)."""
    return tiles_netlist(name, [("", grid, net)], ports)


def tiles_netlist(name: str, tiles: list[tuple[str, list[list[str]], Callable[[str, str, int, int], str]]],
                  ports: list[str]) -> str:
    """CDL of several grids placed in one cell (e.g. columns of different row heights side by
    side): tiles are (instance prefix, grid, net); instances X<prefix>_<row>_<col>."""
    cells = sorted({leaf(n)[0] for _, grid, _ in tiles for row in grid for n in row})
    # quoted: KLayout's netlist reader takes an unquoted path with a '-' for an expression
    lines = [f"* {name}: tiled from leaf cells", *(f'.INCLUDE "{CDL_DIR / c}.cdl"' for c in cells),
             f".SUBCKT {name} {' '.join(ports)}"]
    for prefix, grid, net in tiles:
        for r, row in enumerate(grid):
            for col, entry in enumerate(row):
                cell = leaf(entry)[0]
                nets = [net(cell, p, r, col) for p in subckt_pins(cell)]
                lines.append(f"X{prefix}_{r}_{col} {' '.join(nets)} {cell}")
    lines.append(".ENDS")
    return "\n".join(lines) + "\n"
