"""Kit DRC (run_drc.py --no_density) is clean on every cell and on the abutment arrays."""
import pytest

from guidedot.signoff.abutment import ME_SLICES
from guidedot.signoff.kit import ToolDidNotRun, drc

from conftest import BUILD, CELLS


@pytest.mark.parametrize("cell", CELLS)
def test_cell_drc_clean(gds, cell, tmp_path):
    r = drc(gds / f"{cell}.gds", cell, tmp_path)
    assert r.clean, f"{cell}: {r.violations} ({r.report})"


# gd_abut_std: our row cells among sg13g2_stdcell cells (a library cell abuts its neighbours)
ARRAYS = ["gd_abut_mix", "gd_abut_me_lvs", "gd_abut_meclk_lvs", *(f"gd_abut_{s[3:]}" for s in ME_SLICES), "gd_abut_std"]


@pytest.mark.parametrize("array", ARRAYS)
def test_abutment_array_drc_clean(abut, array, tmp_path):
    r = drc(abut / f"{array}.gds", array, tmp_path)
    assert r.clean, f"{array}: {r.violations} ({r.report})"


def test_drc_that_did_not_run_is_an_error(gds, tmp_path):
    with pytest.raises(ToolDidNotRun):
        drc(gds / "gd_tap.gds", "no_such_cell", tmp_path)


def test_hung_tool_is_not_a_verdict(tmp_path, monkeypatch):
    """A kit run that never ends is killed and run again, then reported as a tool failure."""
    from guidedot.signoff import kit

    monkeypatch.setattr(kit, "HANG_SECONDS", 1)
    with pytest.raises(ToolDidNotRun, match="hung 2 times"):
        kit._run(["sleep", "30"], tmp_path / "run.log", tries=2)
    assert kit._run(["true"], tmp_path / "run.log") == 0
