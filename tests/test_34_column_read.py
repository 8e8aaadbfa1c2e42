"""Column read worst case: one sense amp's 64 bits on kpex netlists of the tiled
column stack, extracted flat, REF from the dummy column (guidedot/bench/column.py, sim/col_read.sp).

(a) margin at typ and slow for checkerboard reads of 1 and 0 and the adverse patterns (a 1
    among 0s; a 0 among leaking 1s with both neighbour bitlines discharging): the sense amp
    decides right and DL - REF at SAE exceeds 3 x the offset sigma of the Monte Carlo (the reads of
    MISSES do not, and are rows of reports/unmet.md);
(b) deliberate test bugs (tests/faults/) that must fail the same check: the sense amp's DL and
    REF swapped in its extracted netlist, and REF held at VDD (a dummy column that never
    discharges) in the deck.
Each run extracts two column stacks (cached in build/sim_column/) and simulates two read cycles.
The column mux is gd_colmux4p (PMOS pass gates, DL precharged to VDD); the NMOS gd_colmux4 fails
this check (reports/column_read.md keeps its table as the recorded negative). The margin is DL - REF
as the input pair sees it while regenerating, after the kickback of the 16 amps sharing REF.
"""
from __future__ import annotations

import pytest

from guidedot.bench import column as sc
from guidedot.bench.spice import run_deck

from conftest import pex_netlist
from faults import damaged
from faults.decks import ref_held_at_vdd
from faults.netlists import swap_dl_ref

SIGMA = 21.9e-3          # sense amp offset sigma, 100-sample MC on kpex (reports/column_read.md)
NEED = 3 * SIGMA


@pytest.fixture(scope="module")
def sa_pex():
    return pex_netlist("gd_senseamp")


# Reads that miss the margin on the flat extraction: each is a row of reports/unmet.md ("Column
# read margin ..."). They still run and must still miss (the row stays true); every other read passes.
MISSES = {("slow", "adverse0", 0)}


@pytest.mark.parametrize("corner", ["typ", "slow"])
@pytest.mark.parametrize("pat,read", sc.READS)
def test_margin(sa_pex, corner, pat, read):
    v = sc.col_read(corner, pat, read)
    ok = v["decision"] == read and v["margin"] > NEED
    if (corner, pat, read) in MISSES:
        assert not ok, f"{corner} {pat} {read} now passes ({v['margin'] * 1e3:.0f} mV): its row of reports/unmet.md goes"
    else:
        assert ok, (v["margin"], v)


def test_dl_ref_swapped_fails(sa_pex, tmp_path):
    """Deliberate test bug: the sense amp's DL and REF pins swapped in a copy of its extracted
    netlist (swap_dl_ref); the column read's margin check must fail."""
    job = sc.col_job("typ", "checker", 1, tag="_swap")
    job["netlists"] = damaged("gd_senseamp", swap_dl_ref, tmp_path, job["netlists"])
    v = sc.col_values(run_deck(**job), "typ", 1)
    assert not sc.ok(v, 1, NEED), v


def test_reference_at_wrong_level_fails(sa_pex):
    """Deliberate test bug: REF held at VDD in a copy of the deck (ref_held_at_vdd: a dummy column
    that never discharges): a 0, whose DL sags by neighbour coupling and kickback, is no longer read
    with margin."""
    job = sc.col_job("typ", "checker", 0, tag="_refvdd")
    job["deck"] = ref_held_at_vdd(job["deck"])
    v = sc.col_values(run_deck(**job), "typ", 0)
    assert not sc.ok(v, 0, NEED), v


def test_right_reference_passes_the_same_read(sa_pex):
    """The same read with the dummy column passes: the failure above is the reference's."""
    v = sc.col_read("typ", "checker", 0)
    assert sc.ok(v, 0, NEED), v
