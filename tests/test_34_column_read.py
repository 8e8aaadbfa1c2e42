"""Column read worst case: one sense amp's 64 bits on kpex netlists of the tiled column stack,
extracted flat, REF from the dummy column (guidedot/bench/column.py, sim/col_read.sp).

The gate: at typ and slow, for checkerboard reads of 1 and 0 and the adverse patterns (a 1 among
0s; a 0 among leaking 1s with both neighbour bitlines discharging), the sense amp decides right
and DL - REF while it regenerates exceeds 3 x the offset sigma of the Monte Carlo; the reads of
MISSES do not, and are rows of reports/unmet.md.

Every read of that matrix is `make column-proof` (minutes of kpex and ngspice), which keeps its
figures in reports/column_proof.md with the digest of every input. Here:
(a) that digest is today's;
(b) every row of the report meets its gate, the MISSES rows still miss;
(c) the reads that decide the gates run again (the passing read of least margin at each corner,
    and each read of MISSES) and give the report's figures within column.TOL_V / TOL_T;
(d) the deliberate test bugs (tests/faults/) still fail the check, on the read whose stacks (c)
    already extracts (typ adverse0 read 0), with that read undamaged passing: the sense amp's DL
    and REF swapped in its extracted netlist, and REF held at VDD (a dummy column that never
    discharges) in the deck;
(e) a report garbled or cut, (f) figures just past or just inside each limit, one failing row
    among passing ones, the least margin found in either order.
The column mux is gd_colmux4p (PMOS pass gates, DL precharged to VDD); the NMOS gd_colmux4 fails
this check (reports/column_read.md keeps its table as the recorded negative).
"""
from __future__ import annotations

import dataclasses

import pytest

from guidedot.bench import column as sc
from guidedot.bench import proof
from guidedot.bench.spice import run_deck

from conftest import pex_netlist
from faults import damaged
from faults.decks import ref_held_at_vdd
from faults.netlists import swap_dl_ref
import kept

SIGMA = 21.9e-3          # sense amp offset sigma, 100-sample MC on kpex (reports/column_read.md)
NEED = 3 * SIGMA
# Reads that miss the margin on the flat extraction: each is a row of reports/unmet.md ("Column
# read margin ..."). They still run and must still miss (the row stays true); every other read passes.
MISSES = {("slow", "adverse0", 0)}
# The damaged copies' read: its stacks (adverse0, the dummy column) are extracted for MISSES anyway,
# and it passes undamaged at typ.
DAMAGE_READ = ("typ", "adverse0", 0)


@pytest.fixture(scope="module")
def sa_pex():
    return pex_netlist("gd_senseamp")


@pytest.fixture(scope="module")
def rows():
    return sc.proof_rows(sc.PROOF)


def test_the_bench_gates_what_the_test_says():
    """The kept report is judged by the bench's limit and list of misses: they are this test's."""
    assert sc.NEED == pytest.approx(NEED, abs=1e-12) and set(sc.MISSES) == MISSES
    assert set(sc.MATRIX) == {(c, p, r) for c in ("typ", "slow") for p, r in sc.READS}


# --- (a), (b): the kept report ------------------------------------------------------------------
def test_report_is_current():
    proof.check_current(sc.PROOF, sc.inputs_digest())


def test_every_read_of_the_report_meets_its_gate(rows):
    assert not sc.gate_faults(rows, MISSES, NEED), sc.gate_faults(rows, MISSES, NEED)


# --- (c): the reads that decide the gates, run again --------------------------------------------
@pytest.mark.parametrize("corner", ["typ", "slow"])
def test_least_margin_read_gives_the_reports_figures(sa_pex, rows, corner):
    key = sc.least_margin(rows, corner, MISSES)
    v = sc.col_read(*key)
    assert not sc.mismatches(v, rows[key]), (key, sc.mismatches(v, rows[key]))
    assert sc.ok(v, key[2], NEED), (key, v)


@pytest.mark.parametrize("corner,pat,read", sorted(MISSES))
def test_missed_read_still_misses(sa_pex, rows, corner, pat, read):
    v = sc.col_read(corner, pat, read)
    assert not sc.mismatches(v, rows[(corner, pat, read)]), sc.mismatches(v, rows[(corner, pat, read)])
    assert not sc.ok(v, read, NEED), f"{corner} {pat} {read} now passes ({v['margin'] * 1e3:.0f} mV): its row of reports/unmet.md goes"


# --- (d): damaged copies ------------------------------------------------------------------------
def test_dl_ref_swapped_fails(sa_pex, tmp_path):
    """Deliberate test bug: the sense amp's DL and REF pins swapped (swap_dl_ref) in a copy of its
    extracted netlist; the column read's margin check must fail."""
    corner, pat, read = DAMAGE_READ
    job = sc.col_job(corner, pat, read, tag="_swap")
    job["netlists"] = damaged("gd_senseamp", swap_dl_ref, tmp_path, job["netlists"])
    v = sc.col_values(run_deck(**job), corner, read)
    assert not sc.ok(v, read, NEED), v


def test_reference_at_wrong_level_fails(sa_pex):
    """Deliberate test bug: REF held at VDD in a copy of the deck (ref_held_at_vdd: a dummy column
    that never discharges): a 0, whose DL sags by neighbour coupling and kickback, is no longer read
    with margin."""
    corner, pat, read = DAMAGE_READ
    assert read == 0
    job = sc.col_job(corner, pat, read, tag="_refvdd")
    job["deck"] = ref_held_at_vdd(job["deck"])
    v = sc.col_values(run_deck(**job), corner, read)
    assert not sc.ok(v, read, NEED), v


def test_right_reference_passes_the_same_read(sa_pex):
    """The read of both damaged copies, undamaged, passes: their failures are the damage's."""
    v = sc.col_read(*DAMAGE_READ)
    assert sc.ok(v, DAMAGE_READ[2], NEED), v


# --- (e): a report that cannot prove anything ---------------------------------------------------
def verdict(path, today: str) -> list[str]:
    """What CI makes of a kept report: ProofError if it is stale or cannot be read, else its gate
    faults (none for a report that proves the gate)."""
    proof.check_current(path, today)
    return sc.gate_faults(sc.proof_rows(path), MISSES, NEED)


def _row_start(key) -> str:
    c, p, r = key
    return f"| {c} | {p} | {r} |"


# garble -> what the refusal must name (a ProofError's message, or one of the gate faults)
GARBLES = {**kept.SAYS, "a row cut": "missing", "a row twice": "the read twice", "decision unknown": "decision 'yes'",
           "verdict flipped": "states pass yes", "limit changed": "need 60.0 mV"}
# the column each cell garble is made in, if not the margin
COLUMN = {"a dash cell": "REF regen V"}


@pytest.mark.parametrize("garble", GARBLES)
def test_garbled_report_fails(tmp_path, garble):
    """Deliberate test bug: copies of reports/column_proof.md missing, stale, cut or garbled (tests/kept.py's
    garbles: the digest, run line or heading gone, a row cut or twice, a NaN, inf, dash or no number
    for a figure, a column gone or renamed, a row short, no rows; and an unknown decision, a verdict
    its figures do not give, another limit). Each is a ProofError or a gate fault naming what is
    wrong, never a pass."""
    text = sc.PROOF.read_text()
    today = proof.stated(sc.PROOF).digest
    assert not verdict(sc.PROOF, today)
    row = _row_start(sc.least_margin(sc.proof_rows(sc.PROOF), "typ", MISSES))
    miss = _row_start(sorted(MISSES)[0])
    own = {
        "decision unknown": lambda: kept.with_cell(text, sc.PROOF_HEADING, row, "decision", "yes"),
        "verdict flipped": lambda: kept.with_cell(text, sc.PROOF_HEADING, miss, "pass", "yes"),
        "limit changed": lambda: kept.with_cell(text, sc.PROOF_HEADING, row, "need mV", "60.0"),
    }
    new = own[garble]() if garble in own else kept.garbled(text, garble, sc.PROOF_HEADING, row,
                                                          COLUMN.get(garble, "margin mV"))
    path = kept.written(tmp_path / "column_proof.md", text, new)
    said = kept.said(lambda p: verdict(p, today), path)
    assert GARBLES[garble] in said, f"{garble}: {said or 'read as a proof'}"


# --- (c), (f): the limits, one row among many, the comparison's tolerance -----------------------
def _with(row, **values):
    v = {**row.values, **values}
    return dataclasses.replace(row, values=v, verdict=sc.ok(v, row.read, NEED))


def test_margin_just_past_and_inside_the_limit(rows):
    """Deliberate test bug: copies of the kept rows with the margin moved to 1 mV under 3 sigma,
    to 3 sigma itself (the gate is strictly above) and 0.1 mV over, each row in turn. Under and at
    fail; over passes, and for a read of MISSES the other way round (it must still miss)."""
    for key, row in rows.items():
        for margin, passes in ((NEED - 1e-3, False), (NEED, False), (NEED + 0.1e-3, True)):
            faults = sc.gate_faults({**rows, key: _with(row, margin=margin, decision=key[2])}, MISSES, NEED)
            expect_fault = passes if key in MISSES else not passes
            assert bool(faults) == expect_fault, (key, margin, faults)
            assert all(str(key) in f for f in faults), faults


def test_wrong_or_no_decision_fails_with_any_margin(rows):
    """Deliberate test bug: copies of the kept rows with the decision wrong or unresolved and the
    margin 100 mV over the limit: each is a miss."""
    for key, row in rows.items():
        if key in MISSES:
            continue
        for dec in (1 - key[2], -1):
            faults = sc.gate_faults({**rows, key: _with(row, margin=NEED + 0.1, decision=dec)}, MISSES, NEED)
            assert faults and all(str(key) in f for f in faults), (key, dec, faults)


def test_one_failing_row_among_passing_ones_is_named(rows):
    """Deliberate test bug: one kept row at a time moved 1 mV under the limit, the others as
    kept: exactly that row is named."""
    for key, row in rows.items():
        if key in MISSES:
            continue
        faults = sc.gate_faults({**rows, key: _with(row, margin=NEED - 1e-3)}, MISSES, NEED)
        assert len(faults) == 1 and str(key) in faults[0], (key, faults)


def test_least_margin_in_either_order(rows):
    """The read that decides a corner is the least margin whatever the order of the rows: the
    kept rows forward and reversed, and each row in turn made the least (placed first and last)."""
    for corner in ("typ", "slow"):
        mine = [k for k in rows if k[0] == corner and k not in MISSES]
        want = min(mine, key=lambda k: rows[k].values["margin"])
        assert sc.least_margin(rows, corner, MISSES) == want
        assert sc.least_margin(dict(reversed(list(rows.items()))), corner, MISSES) == want
        for k in mine:
            low = {**rows, k: _with(rows[k], margin=rows[want].values["margin"] - 1e-3)}
            for order in (list(low.items()), list(reversed(list(low.items())))):
                assert sc.least_margin(dict(order), corner, MISSES) == k
        # a read of MISSES (lower still at slow) never decides the passing gate
        assert want not in MISSES


def test_comparison_catches_a_changed_figure(rows):
    """Deliberate test bug: a kept row compared with figures changed from it: within the tolerance
    (0.9 mV, 1.9 ps) it matches; 1.1 mV or 2.1 ps off, the margin doubled or of the other sign, the
    decision flipped, or another read's figures (the largest margin for the least) do not."""
    key = sc.least_margin(rows, "typ", MISSES)
    row = rows[key]
    most = max((k for k in rows if k[0] == "typ"), key=lambda k: rows[k].values["margin"])
    v = dict(row.values)
    assert not sc.mismatches(v, row)
    assert not sc.mismatches({**v, "margin": v["margin"] + 0.9e-3, "t_read": v["t_read"] + 1.9e-12}, row)
    changed = [{**v, "margin": v["margin"] + 1.1e-3}, {**v, "dl_res": v["dl_res"] - 1.1e-3},
               {**v, "t_read": v["t_read"] + 2.1e-12}, {**v, "margin": 2 * v["margin"]},
               {**v, "margin": -v["margin"]}, {**v, "decision": 1 - key[2]}, dict(rows[most].values)]
    for c in changed:
        assert sc.mismatches(c, row), c
