"""What the macro draws over its cells: every wire is Manhattan, Metal3 runs horizontally and
Metal4 vertically (Metal5 for the bias lines and the register pins' escape where a Metal3 run
would meet a cell's own Metal3), minimum width, each via inside its wires' end caps.

A pin is reached by a via stack from the wire's layer down to the pin's metal at the pin's label
(the cells draw their pins with a via landing there)."""
from __future__ import annotations

import functools

import gdsfactory as gf

from guidedot import tech as t
from guidedot.draw import rect, via

W = t.MN_W                     # wire width (Metal3 .. Metal5)
CAP = t.VIA_W / 2 + t.VIA_ENC_END   # a wire runs this far past a via's centre (Vn.c1)
PAD = (0.26, 0.56)             # landing of a via stack on the metals it passes (Mn.d)


def h(c: gf.Component, metal: int, y: float, x0: float, x1: float) -> None:
    """A horizontal wire from x0 to x1 (vias at both ends)."""
    a, b = sorted((x0, x1))
    rect(c, t.METALS[metal][0], a - CAP, y - W / 2, b + CAP, y + W / 2)


def v(c: gf.Component, metal: int, x: float, y0: float, y1: float) -> None:
    """A vertical wire from y0 to y1 (vias at both ends)."""
    a, b = sorted((y0, y1))
    rect(c, t.METALS[metal][0], x - W / 2, a - CAP, x + W / 2, b + CAP)


def stack(c: gf.Component, lo: int, hi: int, x: float, y: float, vertical: bool = True) -> None:
    """Vias from Metal lo up to Metal hi at (x, y), a landing on each metal between."""
    pw, ph = PAD if vertical else PAD[::-1]
    for n in range(lo, hi):
        via(c, n, x, y)
    for m in range(lo + 1, hi):
        rect(c, t.METALS[m][0], x - pw / 2, y - ph / 2, x + pw / 2, y + ph / 2)


@functools.cache
def _labels(cell: str) -> dict[str, list[tuple[int, float, float]]]:
    """Pin name -> (metal level, x, y) of each of the cell's labels."""
    from guidedot.cells import CELLS

    comp = CELLS[cell]()
    out: dict[str, list] = {}
    for n, (_, _, tl) in t.METALS.items():
        li = comp.kcl.layer(*tl)
        for s in comp.shapes(li).each():
            if s.is_text():
                out.setdefault(s.text.string, []).append((n, s.text.x * comp.kcl.dbu, s.text.y * comp.kcl.dbu))
    return out


def pin(pl, name: str, k: int = 0) -> tuple[int, float, float]:
    """(metal, x, y) of a placed cell's pin label in macro coordinates."""
    from guidedot.tile import cell_size

    metal, x, y = _labels(pl.cell)[name][k]
    if pl.mirrored:
        y = cell_size(pl.cell)[1] - y
    return metal, round(pl.x + x, 4), round(pl.y + y, 4)


