"""Deliberate test bugs: damaged copies of a built GDS, each edit one fault a check exists to catch.

Every copy written here is a deliberate test bug, written to a test's own folder (DRC_FAULTS: the
session's, tests/drc_batch.py) and never into build/gds, build/abut or views/;
tests/faults/INDEX.md lists the tests that make them, with the check that catches each."""
from __future__ import annotations

from collections.abc import Callable
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from guidedot import tech as t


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
        """No timestamp: the same copy, byte for byte, in every process, so a DRC run kept by the
        copy's digest (tests/drc_batch.py) is shared by the test workers."""
        dst.parent.mkdir(parents=True, exist_ok=True)
        opt = db.SaveLayoutOptions()
        opt.gds2_write_timestamps = False
        self.ly.write(str(dst), opt)
        return dst


# --- damaged copies checked by the kit DRC in the shared gallery of tests/drc_batch.py -------------
@dataclass(frozen=True)
class LayoutFault:
    """Deliberate test bug: a damaged copy of a layout, its top cell `top`. make(base, dst) writes
    it to dst; base(name) is the GDS of a built cell (build/gds) or of a layout of the DRC batch
    (tests/drc_batch.py). Each is made in every test worker the same, byte for byte."""
    name: str
    top: str
    make: Callable[[Callable[[str], Path], Path], Path]


# the VDD (NWell) tie stopped 0.09 um short of the left edge of a ROW_PITCH cell / of a half-row cell
ROW_TIE_GAP = (t.ACTIV, 0.0, t.VDD_Y - 0.2, 0.09, t.VDD_Y + 0.2)
HALF_TIE_GAP = (t.ACTIV, 0.0, t.HALF_ROW - 0.2, 0.09, t.HALF_ROW + 0.2)


def _nand4_pad_a_grown(base, dst):
    from guidedot.cells import nand4_cmos as nand4

    x, y = nand4._gate(4) + t.GAT_L / 2 - 0.15, nand4.PAD_Y     # input A's gate pad
    return Damaged(base("gd_nand4_cmos")).grow_right(t.METAL1, x, y, 0.06).write(dst)


def _tap2_straps_close(base, dst):
    from guidedot.cells import tap

    return Damaged(base("gd_tap2")).grow_right(t.METAL4, tap.VSS_X, t.HALF_ROW / 2, 0.1).write(dst)


def _dec_vcc_narrow(base, dst):
    from guidedot.devices import npn13g2_ports
    from guidedot.cells import menand
    from guidedot.tile import cell_size

    c = npn13g2_ports(1).collector
    cy = menand.NPN_Y + (c[1] + c[3]) / 2       # the VCC rail's centre (over the collectors)
    w = cell_size("gd_menand3")[0]
    return Damaged(base("gd_abut_dec_menand3"), "gd_menand3").cut(t.METAL5, 0, cy + 0.25, w, cy + 0.4).write(dst)


def _pair_too_close(base, dst):
    from guidedot.signoff import kit

    kit.gallery({"gd_tap": base("gd_tap"), "gd_rombit_via": base("gd_rombit_via")}, dst.with_suffix(".close.gds"), gap=0.1)
    return Damaged(dst.with_suffix(".close.gds")).rename_top("gd_pair_too_close").write(dst)


def _cut(src: str, cell: str | None, window):
    """A window cut from `cell` (default: the top) of the layout src."""
    return lambda base, dst: Damaged(base(src), cell).cut(*window).write(dst)


# what each breaks, and the rule that must catch it: its test's docstring and tests/faults/INDEX.md
NAND4_PAD_A_GROWN = LayoutFault("nand4_pad_a_grown", "gd_nand4_cmos", _nand4_pad_a_grown)
STD_NAND4_TIE_GAP = LayoutFault("std_nand4_tie_gap", "gd_abut_std_nand4", _cut("gd_abut_std_nand4", "gd_nand4_cmos", ROW_TIE_GAP))
TAP2_STRAPS_CLOSE = LayoutFault("tap2_straps_close", "gd_tap2", _tap2_straps_close)
TAP2_TIE_GAP = LayoutFault("tap2_tie_gap", "gd_tap2", _cut("gd_tap2", None, HALF_TIE_GAP))
HALF_TIE_GAP_IN_PATCH = LayoutFault("half_tie_gap", "gd_abut_half", _cut("gd_abut_half", "gd_tap2", HALF_TIE_GAP))
HALF_MIX_SHIFTED = LayoutFault("half_mix_shifted", "gd_abut_half_mix", lambda base, dst: Damaged(
    base("gd_abut_half_mix")).move("gd_abut_half_mix_h", 0, t.HALF_ROW).write(dst))
AREG_TIE_GAP = LayoutFault("areg_tie_gap", "gd_areg", _cut("gd_areg", None, ROW_TIE_GAP))
STD_AREG_TIE_GAP = LayoutFault("std_areg_tie_gap", "gd_abut_std_areg", _cut("gd_abut_std_areg", "gd_areg", ROW_TIE_GAP))
ROWS_AREG_TIE_GAP = LayoutFault("rows_areg_tie_gap", "gd_abut_areg", _cut("gd_abut_areg", "gd_areg", ROW_TIE_GAP))
DEC_VCC_NARROW = LayoutFault("dec_vcc_narrow", "gd_abut_dec_menand3", _dec_vcc_narrow)
PAIR_TOO_CLOSE = LayoutFault("pair_too_close", "gd_pair_too_close", _pair_too_close)
DRC_FAULTS = (NAND4_PAD_A_GROWN, STD_NAND4_TIE_GAP, TAP2_STRAPS_CLOSE, TAP2_TIE_GAP, HALF_TIE_GAP_IN_PATCH,
              HALF_MIX_SHIFTED, AREG_TIE_GAP, STD_AREG_TIE_GAP, ROWS_AREG_TIE_GAP, DEC_VCC_NARROW, PAIR_TOO_CLOSE)
