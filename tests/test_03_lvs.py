"""Kit LVS matches each cell with devices against its hand-written CDL; the device-less
slices (tap, edges, corner) are matched in context, in the gd_abut_lvs array (the half-row ones
in gd_abut_half, tests/test_06_half_bits.py; the column periphery's gd_colfill, gd_colfill7,
gd_edge_sa in gd_abut_colper, tests/test_39_col_abut.py; gd_wlpass in the macros,
tests/test_12_macro.py)."""
import pytest

from guidedot.rom.config import read_config
from guidedot.rom.macro import floorplan
from guidedot.rom.plan import plan
from guidedot.signoff.abutment import colper_grid, half_grid, lvs_grid
from guidedot.signoff.kit import ToolDidNotRun, lvs
from guidedot.tile import leaf

from conftest import CDL, DEVICE_CELLS, PLAIN_CELLS, ROOT


@pytest.mark.parametrize("cell", DEVICE_CELLS)
def test_cell_lvs_matches(gds, cell, tmp_path):
    r = lvs(gds / f"{cell}.gds", CDL / f"{cell}.cdl", cell, tmp_path)
    assert r.matched, r.log.read_text()[-2000:]


@pytest.mark.parametrize("array", ["gd_abut_lvs", "gd_abut_me_lvs", "gd_abut_meclk_lvs"])
def test_abutment_array_lvs_matches(abut, array, tmp_path):
    r = lvs(abut / f"{array}.gds", abut / f"{array}.cdl", array, tmp_path, deep=True)
    assert r.matched, r.log.read_text()[-2000:]


def test_every_plain_cell_is_in_the_lvs_array():
    """gd_abut_lvs, gd_abut_half (the half-row cells: tests/test_06_half_bits.py),
    gd_abut_colper (the column periphery's fillers: tests/test_39_col_abut.py) or the 64x16 macro
    (tests/test_12_macro.py)."""
    placed = {leaf(n)[0] for row in [*lvs_grid(), *half_grid(), *colper_grid()] for n in row}
    placed |= {pl.cell for pl in floorplan(plan(read_config(ROOT / "tests/cases/rom64x16_checker.yaml")))[0].cells}
    assert PLAIN_CELLS and set(PLAIN_CELLS) <= placed


def test_lvs_that_did_not_run_is_an_error(gds, tmp_path):
    with pytest.raises(ToolDidNotRun):
        lvs(gds / "gd_rombit_via.gds", CDL / "gd_rombit_via.cdl", "no_such_cell", tmp_path)
