"""Wordline drivers: gd_wldrv_1, gd_wldrv_2, gd_wldrv_cmos on their kpex netlists.

(a) bench, kept by digest: `make wldrvclk` (guidedot.bench.wldrv, sim/wl_drv.sp) runs every driver
    at typ and slow into 16 and 64 columns of wordline (spice.row_load with the measured bit-cell
    gate capacitance) and writes the static table of reports/wldrv_clk.md: gd_wldrv_1 / _2 take an
    ME dot from an ideal PWL source between the dot-high level of reports/safety.md at that corner
    (the lowest dot high, the worst case for the common-gate input) and 0 V, VG = 0.75 V ideal;
    gd_wldrv_cmos takes a full-swing A. The far end of the wordline must reach > 0.9 VDD selected
    and < 0.1 VDD deselected (before the selection and after it), both edges inside their window.
    Here: the digest is today's, every figure meets its limit (wldrv.STATIC_GATES), and per limit
    the case the report shows closest to it is simulated again and must give the report's figures
    within wldrv.tolerance; the dot-high levels the report used are today's of reports/safety.md.
    The undamaged control of (c) is a report row too, and is compared with it.
(b) the checks of (a) fail on a garbled static table and on a figure just past its limit (first,
    middle or last row); the rerun comparison catches a doubled figure and swapped edges.
(c) damaged copies: the common-gate device's gate on VSS fails the bench (typ, 16 columns, the
    smallest case; the undamaged copy passes it); the common-gate transistor's gate contact
    removed and the output strap of an inverter stage cut (stage 1 and the last stage, one copy
    each) fail kit LVS.
"""
from __future__ import annotations

import pytest

from guidedot import tech as t
from guidedot.bench import proof, wldrv as bench
from guidedot.signoff.kit import lvs

from conftest import CDL, pex_netlist
from damage import Damaged
from faults import damaged
from faults.netlists import wldrv_vg_on_vss
import kept

CELLS = bench.STATIC
ME_CELLS = bench.ME_CELLS
GATES = {g.name: g for g in bench.STATIC_GATES}


@pytest.fixture(scope="session")
def wl_pex():
    return {c: pex_netlist(c) for c in CELLS}


@pytest.fixture(scope="module")
def rows():
    return bench.read_static()


# --- (a) the kept report ------------------------------------------------------------------------
def test_report_is_current():
    proof.check_current(bench.REPORT, bench.inputs_digest())


def test_every_figure_meets_its_limit(rows):
    assert not bench.limit_faults(rows, bench.STATIC_GATES, bench.static_key)


def test_dot_high_is_todays(rows):
    for r in rows:
        if r["cell"] in ME_CELLS:
            assert r["input high V"] == pytest.approx(bench.dot_high(r["corner"]), abs=1e-4), r


@pytest.mark.parametrize("gate", GATES)
def test_tightest_case_runs_again_as_reported(wl_pex, rows, gate):
    kept.check_tightest_runs_again(rows, bench.STATIC_GATES, gate, bench.static_key, bench.STATIC_FLOORS,
                                   lambda *case: bench.run_wl(*case, wl_pex), bench.static_row,
                                   lambda v, corner: bench.check_static(v, bench.STATIC_SUPPLY[corner]))


# --- (b) the checks catch what they exist for -----------------------------------------------------
@pytest.mark.parametrize("garble", kept.TABLE_GARBLES)
def test_garbled_static_table_fails(tmp_path, garble):
    """Deliberate test bugs: copies of reports/wldrv_clk.md with the static table garbled (tests/kept.py's
    table garbles: the heading renamed, a row cut or twice, a NaN, inf, dash or no number for a
    figure, a column gone or renamed, a row short, the table emptied); reading it for the limits and
    the rerun must refuse each (ProofError), and read the copy as it is."""
    assert kept.refuses(bench.read_static, tmp_path, bench.REPORT.read_text(), garble,
                        heading=bench.STATIC_HEAD, column="select ps")


@pytest.mark.parametrize("side", ["past", "inside"])
@pytest.mark.parametrize("gate", GATES)
def test_figure_at_its_limit(rows, gate, side):
    """Deliberate test bugs: in a copy of the static rows, one row's figure set one step (the
    column's resolution) past its limit, and one step inside it, as the first, middle and last row;
    past, limit_faults names that row and figure alone; inside, it passes. For a figure with two
    limits, both."""
    kept.check_at_limits(rows, GATES[gate], bench.STATIC_FLOORS, side,
                         lambda rs: bench.limit_faults(rs, bench.STATIC_GATES, bench.static_key), bench.static_key)


@pytest.mark.parametrize("gate", GATES)
def test_tightest_is_found_in_either_order(rows, gate):
    """Deliberate test bug: a copy of the static rows with the first or the last row made the closest
    to the gate's limit; tightest picks it with the rows in order and reversed."""
    kept.check_tightest_in_either_order(rows, GATES[gate], bench.static_key)


def test_rerun_comparison_catches(rows):
    """Deliberate test bugs: a rerun's figures made from each report row with each figure doubled in
    turn (each figure above twice its tolerance: the levels of a wordline held low sit below
    ngspice's 1 uV resolution), and with select and deselect swapped; mismatches names each, and
    passes each row as it is."""
    kept.check_doubled_is_caught(rows, bench.STATIC_FLOORS)
    kept.check_swapped_is_caught(rows[0], "select ps", "deselect ps", bench.STATIC_FLOORS)


# --- (c) damaged copies ----------------------------------------------------------------------------
@pytest.mark.parametrize("edit", [None, wldrv_vg_on_vss], ids=["control", "dead_restorer"])
def test_bench_sees_a_dead_restorer(wl_pex, rows, edit, tmp_path):
    """Deliberate test bug: gd_wldrv_1's common-gate device with its gate on VSS in a copy of its
    netlist (wldrv_vg_on_vss): it never conducts, and the bench's level check must fail: the
    selected wordline stays low. The undamaged netlist (control) passes the same bench and gives
    the report's row."""
    nets = wl_pex if edit is None else damaged("gd_wldrv_1", edit, tmp_path, wl_pex)
    v = bench.run_wl("gd_wldrv_1", "typ", 16, nets, tag="pex" if edit is None else "dead")
    bad = bench.check_static(v, bench.STATIC_SUPPLY["typ"])
    if edit is None:
        assert not bad, bad
        (row,) = [r for r in rows if bench.static_key(r) == ("gd_wldrv_1", "typ", 16)]
        assert not bench.mismatches(row, bench.static_row("gd_wldrv_1", "typ", 16, v), bench.STATIC_FLOORS)
    else:
        assert any("selected WL" in b for b in bad), v


# --- (b) damaged copies ------------------------------------------------------------------------
def _stages(cell: str):
    """(input pad x, output strap end x, drain xs) of each inverter stage, as wldrv draws them."""
    import gdsfactory as gf

    from guidedot.cells import wldrv

    scratch = gf.Component()
    x = 1.0 if cell in ME_CELLS else 0.48
    if cell in ME_CELLS:
        _, x = wldrv.restorer(scratch, x)
    out = []
    for fingers in wldrv.STAGES[cell]:
        xin, strap_end, x1 = wldrv.inverter(scratch, x, fingers)
        drains = [wldrv._col(x, k) for k in range(1, fingers + 1, 2)]
        out.append((xin, strap_end, drains))
        x = x1 + wldrv.GAP
    return out


@pytest.mark.parametrize("cell", ME_CELLS)
def test_cg_gate_contact_removed_fails_lvs(gds, cell, tmp_path):
    """Deliberate test bug: the common-gate transistor's gate contact removed in a copy of the
    driver; the kit LVS must not match."""
    from guidedot.cells import wldrv

    gx = 1.0 - 0.45          # restorer(x0 = 1.0): gate contact at x0 - 0.45, on PAD_Y
    bad = Damaged(gds / f"{cell}.gds").remove(t.CONT, gx, wldrv.PAD_Y).write(tmp_path / "d.gds")
    assert not lvs(bad, CDL / f"{cell}.cdl", cell, tmp_path / "lvs").matched


@pytest.mark.parametrize("stage", [1, 2])
@pytest.mark.parametrize("cell", CELLS)
def test_stage_output_strap_cut_fails_lvs(gds, cell, stage, tmp_path):
    """Deliberate test bug: an inverter stage's output strap cut in a copy of the driver; the kit
    LVS must not match. Stage 1: its output link to the last stage's input is cut. Last stage: its
    Metal2 strap is cut between its first and second drain (the first finger's drain floats off WL)."""
    from guidedot.cells import wldrv

    st = _stages(cell)
    y0, y1 = wldrv.PAD_Y - 0.15, wldrv.PAD_Y + 0.15
    if stage < len(st) - 1:
        xa, xb = st[stage][1] + 0.03, st[stage + 1][0] - 0.25
    else:
        d = st[stage][2]
        xa, xb = d[0] + 0.2, d[1] - 0.2
    assert xb - xa > 0.05
    bad = Damaged(gds / f"{cell}.gds").cut(t.METAL2, xa, y0, xb, y1).write(tmp_path / "d.gds")
    assert not lvs(bad, CDL / f"{cell}.cdl", cell, tmp_path / "lvs").matched
