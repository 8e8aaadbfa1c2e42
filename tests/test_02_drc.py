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


def test_crashed_tool_is_run_again_then_not_a_verdict(tmp_path):
    """A KLayout crash is run again, counted: two crashes then a verdict give the verdict; a
    crash on every run is a tool failure, never a pass."""
    from guidedot.signoff import kit

    count = tmp_path / "runs"
    flaky = ["sh", "-c", f'echo x >> {count}; [ $(wc -l < {count}) -ge 3 ] || echo "{kit.CRASH}"; exit 1']
    assert kit._run(flaky, tmp_path / "run.log", tries=3) == 1
    assert len(count.read_text().splitlines()) == 3
    count.unlink()
    with pytest.raises(ToolDidNotRun, match="crashed 2 times"):
        kit._run(flaky, tmp_path / "run.log", tries=2)
    assert len(count.read_text().splitlines()) == 2
    segv = ["sh", "-c", f'echo "{kit.SEGV}"']
    with pytest.raises(ToolDidNotRun, match="crashed 3 times"):
        kit._run(segv, tmp_path / "run.log")
    assert kit._run(["true"], tmp_path / "run.log") == 0
