"""Every leaf cell honours the build contract and sits on the slice grid."""
import subprocess
import sys

import klayout.db as db
import pytest

from guidedot import tech as t
from guidedot.cells import CELLS
from guidedot.tile import cell_size, subckt_pins

from conftest import CDL, ROOT


def test_list_cells_prints_every_cell():
    out = subprocess.run([sys.executable, "-m", "guidedot.cells", "--list"], capture_output=True,
                         text=True, check=True, cwd=ROOT).stdout.split()
    assert out == list(CELLS) and len(out) >= 7


@pytest.mark.parametrize("cell", CELLS)
def test_one_top_cell_named_like_the_file(gds, cell):
    ly = db.Layout()
    ly.read(str(gds / f"{cell}.gds"))
    assert [c.name for c in ly.top_cells()] == [cell]
    assert cell.startswith("gd_")


@pytest.mark.parametrize("cell", CELLS)
def test_on_the_slice_grid(cell):
    w, h = cell_size(cell)
    assert abs(w / t.COL_PITCH - round(w / t.COL_PITCH)) < 1e-6, f"{cell} width {w}"
    assert abs(h / t.HALF_ROW - round(h / t.HALF_ROW)) < 1e-6 and h > 0, f"{cell} height {h}"


@pytest.mark.parametrize("cell", CELLS)
def test_hand_written_cdl_beside_it(cell):
    assert (CDL / f"{cell}.cdl").is_file()
    assert "VSS" in subckt_pins(cell)


def test_grid_is_commensurate_with_coresite_and_tracks():
    # HALF_ROW on tracks too: a half-row cell mirrored (MX) keeps its pins on the tracks
    for pitch, unit in ((t.ROW_PITCH, t.CORESITE_H), (t.ROW_PITCH, t.TRACK_H), (t.HALF_ROW, t.CORESITE_H),
                        (t.HALF_ROW, t.TRACK_H), (t.COL_PITCH, t.CORESITE_W), (t.COL_PITCH, t.TRACK_V)):
        assert abs(pitch / unit - round(pitch / unit)) < 1e-9


def test_bit_variants_differ_by_one_via_alone(gds):
    """Content is programmed by one Via1: XOR of every layer leaves exactly that via."""
    a, b = db.Layout(), db.Layout()
    a.read(str(gds / "gd_rombit_via.gds"))
    b.read(str(gds / "gd_rombit_blank.gds"))
    diff = {}
    for li in a.layer_indexes():
        info = a.get_info(li)
        lb = b.find_layer(info)
        ra = db.Region(a.top_cell().begin_shapes_rec(li))
        rb = db.Region(b.top_cell().begin_shapes_rec(lb)) if lb is not None else db.Region()
        if not (ra ^ rb).is_empty():
            diff[(info.layer, info.datatype)] = (ra ^ rb)
    assert list(diff) == [(t.VIA1.layer, t.VIA1.datatype)]
    (via,) = list(diff.values())[0].each()
    assert via.bbox().width() == round(t.VIA_W / a.dbu)
