"""Deliberate test bugs: damaged copies of a built GDS, each edit one fault a check exists to catch.

Every copy written here is a deliberate test bug, written to a test's own folder and never into
build/ or views/; tests/faults/INDEX.md lists the tests that make them, with the check that
catches each."""
from __future__ import annotations

from pathlib import Path

import klayout.db as db


class Damaged:
    """Deliberate test bug builder: open a GDS, edit one cell (default: the top cell), write the
    copy elsewhere."""

    def __init__(self, src: Path, cell: str | None = None):
        self.ly = db.Layout()
        self.ly.read(str(src))
        self.cell = self.ly.cell(cell) if cell else self.ly.top_cell()
        assert self.cell is not None, f"no cell {cell} in {src}"
        self.edits = 0

    def _li(self, layer) -> int:
        return self.ly.layer(layer.layer, layer.datatype)

    def _point(self, x: float, y: float) -> db.Point:
        return db.Point(round(x / self.ly.dbu), round(y / self.ly.dbu))

    def _shapes_at(self, layer, x: float, y: float) -> list[db.Shape]:
        p = self._point(x, y)
        return [s for s in self.cell.shapes(self._li(layer)).each() if s.polygon and s.polygon.inside(p)]

    def remove(self, layer, x: float, y: float) -> "Damaged":
        """Delete every shape of layer that covers (x, y)."""
        hits = self._shapes_at(layer, x, y)
        assert hits, f"nothing on {layer} at ({x}, {y})"
        for s in hits:
            self.cell.shapes(self._li(layer)).erase(s)
        self.edits += 1
        return self

    def drop_layer(self, layer) -> "Damaged":
        """Delete the layer from the whole layout, every cell."""
        li = self.ly.find_layer(layer.layer, layer.datatype)
        assert li is not None, f"no layer {layer} in the layout"
        self.ly.delete_layer(li)
        self.edits += 1
        return self

    def add(self, layer, x0: float, y0: float, x1: float, y1: float) -> "Damaged":
        """Draw a rectangle on the layer."""
        self.cell.shapes(self._li(layer)).insert(db.DBox(x0, y0, x1, y1).to_itype(self.ly.dbu))
        self.edits += 1
        return self

    def grow_right(self, layer, x: float, y: float, d: float) -> "Damaged":
        """Move the right edge of the shape at (x, y) by d um."""
        (s,) = self._shapes_at(layer, x, y)
        b = s.box
        s.box = db.Box(b.left, b.bottom, b.right + round(d / self.ly.dbu), b.top)
        self.edits += 1
        return self

    def move_shape(self, layer, x: float, y: float, dx: float, dy: float) -> "Damaged":
        """Move the one shape at (x, y) by (dx, dy) um."""
        (s,) = self._shapes_at(layer, x, y)
        s.transform(db.Trans(round(dx / self.ly.dbu), round(dy / self.ly.dbu)))
        self.edits += 1
        return self

    def cut(self, layer, x0: float, y0: float, x1: float, y1: float) -> "Damaged":
        """Remove a window from the layer's shapes."""
        li = self._li(layer)
        win = db.Region(db.DBox(x0, y0, x1, y1).to_itype(self.ly.dbu))
        before = db.Region(self.cell.shapes(li))
        assert not (before & win).is_empty(), f"nothing on {layer} in the cut window"
        self.cell.shapes(li).clear()
        self.cell.shapes(li).insert(before - win)
        self.edits += 1
        return self

    def swap_labels(self, a: str, b: str) -> "Damaged":
        n = 0
        for li in self.ly.layer_indexes():
            for s in self.cell.shapes(li).each():
                if s.is_text() and s.text_string in (a, b):
                    s.text_string = b if s.text_string == a else a
                    n += 1
        assert n >= 2, f"labels {a} and {b} not both found"
        self.edits += 1
        return self

    def flatten_at(self, x: float, y: float) -> "Damaged":
        """Flatten the one instance of the cell under (x, y), so its shapes can be edited alone."""
        p = self._point(x, y)
        hits = [i for i in self.cell.each_overlapping_inst(db.Box(p, p)) if i.bbox().contains(p)]
        assert len(hits) == 1, f"{len(hits)} instances at ({x}, {y})"
        hits[0].flatten()
        return self

    def swap_rows(self, y0: float, y1: float, cells: set[str]) -> "Damaged":
        """Swap the instances of the given cells placed at y0 with those placed at y1."""
        a, b = round(y0 / self.ly.dbu), round(y1 / self.ly.dbu)
        moved = 0
        for inst in list(self.cell.each_inst()):
            if inst.cell.name in cells and inst.trans.disp.y in (a, b):
                dy = b - a if inst.trans.disp.y == a else a - b
                inst.transform(db.Trans(0, dy))
                moved += 1
        assert moved >= 2, f"no {cells} instances at y = {y0} and {y1}"
        self.edits += 1
        return self

    def replace_at(self, x: float, y: float, was: str, cell: str) -> "Damaged":
        """The one instance of `was` under (x, y) becomes an instance of another cell of the
        layout, in the same place and orientation (e.g. a programmed bit becomes a blank one)."""
        p = self._point(x, y)
        hits = [i for i in self.cell.each_overlapping_inst(db.Box(p, p)) if i.bbox().contains(p)]
        assert [i.cell.name for i in hits] == [was], f"instances at ({x}, {y}): {[i.cell.name for i in hits]}"
        other = self.ly.cell(cell)
        assert other is not None and other.cell_index() != hits[0].cell_index, f"no other cell {cell}"
        hits[0].cell_index = other.cell_index()
        self.edits += 1
        return self

    def move(self, cell: str, dx: float, dy: float) -> "Damaged":
        """Move every instance of the named cell by (dx, dy) um."""
        moved = 0
        for inst in list(self.cell.each_inst()):
            if inst.cell.name == cell:
                inst.transform(db.Trans(round(dx / self.ly.dbu), round(dy / self.ly.dbu)))
                moved += 1
        assert moved, f"no instance of {cell}"
        self.edits += 1
        return self

    def rename_top(self, name: str) -> "Damaged":
        self.cell.name = name
        return self

    def write(self, dst: Path) -> Path:
        dst.parent.mkdir(parents=True, exist_ok=True)
        self.ly.write(str(dst))
        return dst

