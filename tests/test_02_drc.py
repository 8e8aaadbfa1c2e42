"""Kit DRC (run_drc.py --no_density) is clean on every cell and on the abutment array."""
import pytest

from guidedot.signoff import ToolDidNotRun, drc

from conftest import BUILD, CELLS


@pytest.mark.parametrize("cell", CELLS)
def test_cell_drc_clean(gds, cell, tmp_path):
    r = drc(gds / f"{cell}.gds", cell, tmp_path)
    assert r.clean, f"{cell}: {r.violations} ({r.report})"


def test_abutment_array_drc_clean(abut, tmp_path):
    r = drc(abut / "gd_abut_mix.gds", "gd_abut_mix", tmp_path, mp=2)
    assert r.clean, f"gd_abut_mix: {r.violations} ({r.report})"


def test_drc_that_did_not_run_is_an_error(gds, tmp_path):
    with pytest.raises(ToolDidNotRun):
        drc(gds / "gd_tap.gds", "no_such_cell", tmp_path)
