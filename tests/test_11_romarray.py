"""Programmed bit arrays from the test cases: kit DRC clean, kit LVS against the netlist
generated from the content, content read back from the GDS; damaged copies are caught."""
import pytest

from guidedot import tech as t
from guidedot.cells import rombit
from guidedot.rom.readback import mismatches, read_words
from guidedot.rom.array import BLANK, VIA, build
from guidedot.rom.config import TAP_EVERY
from guidedot.rom.config import read_config
from guidedot.signoff.kit import drc, lvs

from conftest import ROOT
from damage import Damaged

CASES = ROOT / "tests" / "cases"
GOOD = ["rom64x16_checker", "rom64x16_zeros", "rom64x16_ones", "rom16x4", "rom64x16_random"]
_built: dict = {}


@pytest.fixture
def array(tmp_path_factory):
    """Build a case once per test process: (gds, cdl, plan, config)."""
    def get(case):
        if case not in _built:
            out = tmp_path_factory.mktemp("rom")
            cfg = read_config(CASES / f"{case}.yaml")
            _built[case] = (*build(CASES / f"{case}.yaml", out), cfg)
        return _built[case]
    return get


@pytest.mark.parametrize("case", GOOD)
def test_array_drc_clean(array, case, tmp_path):
    gds, _, p, _ = array(case)
    r = drc(gds, p.name, tmp_path, mp=1)  # mp=1 is the fastest here: see romarray.signoff
    assert r.clean, f"{case}: {r.violations} ({r.report})"


@pytest.mark.parametrize("case", GOOD)
def test_array_lvs_matches(array, case, tmp_path):
    gds, cdl, p, _ = array(case)
    r = lvs(gds, cdl, p.name, tmp_path, deep=True)
    assert r.matched, r.log.read_text()[-2000:]


@pytest.mark.parametrize("case", GOOD)
def test_readback_equals_content(array, case):
    gds, _, _, cfg = array(case)
    assert read_words(gds, cfg) == list(cfg.content.words)


@pytest.mark.parametrize("case", GOOD)
def test_grid_follows_the_content(array, case):
    """One via bit per stored 1, taps every 16 bit columns at most, edges all round."""
    _, cdl, p, cfg = array(case)
    ones = sum(bin(w).count("1") for w in cfg.content.words)
    body = p.grid[1:-1]
    assert sum(r.count(VIA) for r in body) == ones
    assert sum(r.count(BLANK) for r in body) == cfg.words * cfg.bits - ones
    assert cdl.read_text().count(f" {VIA}\n") == ones
    for row in body:
        assert row[0] == row[-1] == "gd_edge_row"
        runs = "".join("t" if n == "gd_tap" else "b" for n in row[1:-1]).split("t")
        assert len(runs) >= 2 and max(map(len, runs)) <= TAP_EVERY
    assert p.grid[0] == p.grid[-1] and set(p.grid[0]) == {"gd_corner", "gd_edge_col"}


def _first_via(p):
    for r in range(p.rows):
        for c in range(p.bit_columns):
            x, y = p.cell_origin(r, c)
            if p.grid[r + 1][p.slice_columns.index(c)] == VIA:
                return r, c, x + t.BL_X, y + rombit.DRN_Y
    raise AssertionError("no via bit")


def test_removed_via_is_caught_by_readback_and_lvs(array, tmp_path):
    gds, cdl, p, cfg = array("rom16x4")
    r, c, x, y = _first_via(p)
    bad = Damaged(gds).flatten_at(x, y).remove(t.VIA1, x, y).write(tmp_path / "d.gds")
    word = r * 4 + c % 4
    got = read_words(bad, cfg)
    assert mismatches(cfg.content.words, got) == [(word, cfg.content.words[word],
                                                    cfg.content.words[word] & ~(1 << (c // 4)))]
    assert not lvs(bad, cdl, p.name, tmp_path / "lvs", deep=True).matched


def test_swapped_address_rows_are_caught_by_lvs(array, tmp_path):
    gds, cdl, p, cfg = array("rom16x4")
    assert p.grid[1] != p.grid[2], "rows 0 and 1 must differ for the swap to be a fault"
    y0, y1 = (t.HALF_ROW + r * t.ROW_PITCH for r in (0, 1))
    bad = Damaged(gds).swap_rows(y0, y1, {VIA, BLANK}).write(tmp_path / "d.gds")
    assert [a for a, _, _ in mismatches(cfg.content.words, read_words(bad, cfg))]  # the layout did change
    assert not lvs(bad, cdl, p.name, tmp_path / "lvs", deep=True).matched
