"""Clocked wordline drivers gd_wldrvclk_1 / _2: the cg restorer of
reports/restorer_study.md, laid out.

(a) bench, kept by digest: `make wldrvclk` (guidedot.bench.wldrv) runs the clocked bench on kpex
    netlists only (the ME slice gd_menand4_n1 with gd_clamp / gd_febias / gd_vgref and a 16-row
    bank of the cell on one SE clock and VG, every row its kpex netlist) for both cells at typ, slow
    and fast, 16 and 64 columns, the clock opening SETUP after the address, and writes
    reports/wldrv_clk.md. The far end of the wordline stays low in a deselected row's window and in
    the window after the selection, is high at the end of the selected row's window and low after
    the access; each delay falls inside its window. Here: the report's digest is today's; every
    figure meets its limit (wldrv.CLK_GATES); per limit, the case the report shows closest to it is
    simulated again and must give the report's figures within wldrv.tolerance.
(b) the checks of (a) fail on a garbled or missing report, on a figure just past its limit (and
    pass just inside it), whatever the rows' order; the rerun comparison catches a figure off by a
    factor of 2 and two edges swapped.
(c) damaged netlists, on the smallest bench that tells them (one row, no bank, typ, 16 columns): the
    common-gate device's gate on VSS (no restore) and the precharge MPRE removed (X not restored
    between windows) fail the restorer check; the undamaged copy passes it.
(d) kit LVS fails with the NX strap cut (an inner node: one foot finger's source floats) and with
    the SE gate contact removed.
"""
from __future__ import annotations

import math

import pytest

from guidedot.bench import proof, restorer as sr, wldrv
from guidedot import tech as t
from guidedot.cells import wldrv as wldrv_cell
from guidedot.signoff.kit import lvs

from conftest import CDL, pex_netlist
from damage import Damaged
from faults import damaged
from faults.netlists import drop_precharge, restorer_vg_on_vss
import kept

GATES = {g.name: g for g in wldrv.CLK_GATES}


@pytest.fixture(scope="module")
def nets():
    out = {c: pex_netlist(c) for c in (*sr.FRONT, "gd_vgref", *wldrv.CLOCKED)}
    out[sr.RESTORER] = sr.SIM / f"{sr.RESTORER}.cdl"
    return out


@pytest.fixture(scope="module")
def rows():
    return wldrv.read_clk()


# --- (a) the kept report ------------------------------------------------------------------------
def test_report_is_current():
    proof.check_current(wldrv.REPORT, wldrv.inputs_digest())


def test_every_figure_meets_its_limit(rows):
    assert not wldrv.limit_faults(rows, wldrv.CLK_GATES, wldrv.clk_key)


@pytest.mark.parametrize("gate", GATES)
def test_tightest_case_runs_again_as_reported(nets, rows, gate):
    kept.check_tightest_runs_again(rows, wldrv.CLK_GATES, gate, wldrv.clk_key, wldrv.CLK_FLOORS,
                                   lambda *case: wldrv.run_clk(*case, nets), wldrv.clk_row,
                                   lambda v, corner: sr.check(v, sr.SUPPLY[corner]))


# --- (b) the checks catch what they exist for -----------------------------------------------------
def gate_limits(path):
    """The limits gate on a report: ProofError if unreadable, AssertionError on a figure past its limit."""
    assert not wldrv.limit_faults(wldrv.read_clk(path), wldrv.CLK_GATES, wldrv.clk_key)


def gate_rerun_choice(path):
    """The rerun gate's choice of cases from a report."""
    rows = wldrv.read_clk(path)
    return [wldrv.tightest(rows, g, wldrv.clk_key) for g in wldrv.CLK_GATES]


@pytest.mark.parametrize("garble", kept.TABLE_GARBLES)
@pytest.mark.parametrize("gate", [gate_limits, gate_rerun_choice], ids=["limits", "rerun"])
def test_garbled_table_fails_the_gate(tmp_path, gate, garble):
    """Deliberate test bugs: copies of reports/wldrv_clk.md with the clocked table garbled (tests/kept.py's
    table garbles: the heading renamed, a row cut or twice, a NaN, inf, dash or no number for a
    figure, a column gone or renamed, a row short, the table emptied); the limits gate and the rerun
    gate must refuse each (ProofError), and pass the copy as it is."""
    kept.refuses(gate, tmp_path, wldrv.REPORT.read_text(), garble, heading=wldrv.CLK_HEAD, column="WL selected V")


@pytest.mark.parametrize("garble", kept.REPORT_GARBLES)
def test_garbled_digest_fails_the_gate(tmp_path, garble):
    """Deliberate test bugs: a copy of reports/wldrv_clk.md with today's digest passes the digest
    gate; missing, with another digest, without its digest line or without its run line, it fails."""
    today = wldrv.inputs_digest()
    kept.refuses(lambda p: proof.check_current(p, today), tmp_path, kept.stating(wldrv.REPORT.read_text(), today),
                 garble)


@pytest.mark.parametrize("side", ["past", "inside"])
@pytest.mark.parametrize("gate", GATES)
def test_figure_at_its_limit(rows, gate, side):
    """Deliberate test bugs: in a copy of the report's rows, one row's figure set one step (the
    column's resolution) past each of its limits, and one step inside it, as the first, middle and
    last row, for each figure the gate holds; past, limit_faults names that row and figure alone;
    inside, it passes."""
    kept.check_at_limits(rows, GATES[gate], wldrv.CLK_FLOORS, side,
                         lambda rs: wldrv.limit_faults(rs, wldrv.CLK_GATES, wldrv.clk_key), wldrv.clk_key)


@pytest.mark.parametrize("gate", GATES)
def test_past_limit_through_the_text(tmp_path, gate):
    """Deliberate test bug: a copy of reports/wldrv_clk.md whose last clocked row has a figure of the
    gate written one step past its limit (each figure in turn); read back, the limits gate fails
    naming that figure alone."""
    g = GATES[gate]
    text = wldrv.REPORT.read_text()
    row = wldrv.read_clk()[-1]
    for col in g.columns:
        lo, hi = g.lo(row), g.hi(row)
        x = lo - wldrv.CLK_FLOORS[col] if math.isfinite(lo) else hi + wldrv.CLK_FLOORS[col]
        bad = tmp_path / "bad.md"
        bad.write_text(kept.with_cell(text, wldrv.CLK_HEAD, -1, col, wldrv.fig(x)))
        found = wldrv.limit_faults(wldrv.read_clk(bad), wldrv.CLK_GATES, wldrv.clk_key)
        assert len(found) == 1 and col in found[0], found


@pytest.mark.parametrize("gate", GATES)
def test_tightest_is_found_in_either_order(rows, gate):
    """Deliberate test bug: a copy of the report's rows with the first or the last row made the
    closest to the gate's limit (half the least margin from it, in each figure the gate holds);
    tightest picks it with the rows in order and reversed."""
    kept.check_tightest_in_either_order(rows, GATES[gate], wldrv.clk_key)


@pytest.mark.parametrize("fault", ["factor 2", "swapped edges"])
def test_rerun_comparison_catches(rows, fault):
    """Deliberate test bugs: a rerun's figures made from each report row with each figure doubled in
    turn (each figure above twice its tolerance: the levels of a wordline held low sit below
    ngspice's 1 uV resolution), and with the select and deselect delays swapped; mismatches must
    name each, and pass the row as it is."""
    row = wldrv.tightest(rows, GATES["selected"], wldrv.clk_key)
    assert wldrv.mismatches(row, row, wldrv.CLK_FLOORS) == []
    if fault == "factor 2":
        kept.check_doubled_is_caught(rows, wldrv.CLK_FLOORS)
    else:
        kept.check_swapped_is_caught(row, "select SE->WL ps", "deselect SE->WL ps", wldrv.CLK_FLOORS)


# --- (c) damaged netlists on the smallest bench -------------------------------------------------------
CHEAP = dict(cell="gd_wldrvclk_1", corner="typ", ncol=16, bank_rows=1)


@pytest.mark.parametrize("edit,sign", [(None, None), (restorer_vg_on_vss, "selected row (w1)"),
                                       (drop_precharge, "row just deselected (w2)")],
                         ids=["control", "dead_restorer", "no_precharge"])
def test_smallest_bench_sees_the_damage(nets, edit, sign, tmp_path):
    """Deliberate test bugs: gd_wldrvclk_1's common-gate device gate on VSS, or its precharge MPRE
    removed, in a copy of its netlist (restorer_vg_on_vss, drop_precharge); on the one-row bench
    (no bank) the restorer check must fail, naming the window it fails in (the selected wordline
    stays low; the wordline stays high into the next window). The undamaged netlist (control)
    passes the same bench."""
    cell, corner = CHEAP["cell"], CHEAP["corner"]
    n = nets if edit is None else damaged(cell, edit, tmp_path, nets)
    tag = "_cheap" if edit is None else f"_cheap_{edit.__name__}"
    v = wldrv.run_clk(cell, corner, CHEAP["ncol"], n, bank_rows=CHEAP["bank_rows"], delays=False, tag=tag)
    bad = sr.check(v, sr.SUPPLY[corner])
    if edit is None:
        assert not bad, (bad, v)
    else:
        assert any(b.startswith(sign) for b in bad), (bad, v)


# --- (d) damaged layouts --------------------------------------------------------------------------
def _foot() -> tuple[float, float, float]:
    """The MFT columns (NX, X, NX) as wldrv.clock_foot draws them for the clocked cells."""
    drn = wldrv_cell._col(wldrv_cell.CLK_X0, 1)
    xu = drn - t.CNT / 2 - t.CNT_ACT_ENC
    return tuple(wldrv_cell._col(xu, k) for k in range(3))


@pytest.mark.parametrize("cell", wldrv.CLOCKED)
def test_nx_strap_cut_fails_lvs(gds, cell, tmp_path):
    """Deliberate test bug: the NX Metal2 strap cut in a copy of the cell (one foot finger's source
    floats); the kit LVS must not match."""
    u0, u1, u2 = _foot()
    bad = Damaged(gds / f"{cell}.gds").cut(t.METAL2, u1 + 0.15, wldrv_cell.NX_Y - 0.15, u2 - 0.2,
                                           wldrv_cell.NX_Y + 0.15).write(tmp_path / "d.gds")
    assert not lvs(bad, CDL / f"{cell}.cdl", cell, tmp_path / "lvs").matched


@pytest.mark.parametrize("cell", wldrv.CLOCKED)
def test_se_contact_removed_fails_lvs(gds, cell, tmp_path):
    """Deliberate test bug: the SE gate contact removed in a copy of the cell; the kit LVS must not
    match."""
    bad = Damaged(gds / f"{cell}.gds").remove(t.CONT, wldrv_cell.SE_X, wldrv_cell.U_PAD).write(tmp_path / "d.gds")
    assert not lvs(bad, CDL / f"{cell}.cdl", cell, tmp_path / "lvs").matched
