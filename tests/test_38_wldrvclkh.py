"""Half-row clocked wordline drivers gd_wldrvclkh_0 / _1 (guidedot/cells/wldrvh.py): the circuit
of gd_wldrvclk_1 in one half row, two per decoder row (_0 as drawn below, _1 mirrored above).

(a) each cell alone: kit DRC clean, kit LVS matched; _0's layout fails LVS against _1's CDL (the
    clock its foot takes is told apart).
(b) the shapes abutment relies on, read from the GDS: DOT on Metal3 at the left edge where the ME
    slice's dot bar ends and on Metal2 up to the top edge, WL on Metal3 at the right edge, the
    SE0 / SE1 / VG Metal4 spines edge to edge on their tracks, no Metal5. Damaged copies fail.
(c) gd_abut_drvh_lvs (`make abut`): three decoder rows of gd_edge_row | gd_menand3 | driver pair |
    wordline stubs over gd_edge_row, kit DRC clean and deep LVS matched against the netlist written
    from the same intent; the array with one upper cell built as _0 fails LVS.
(d) bench (guidedot.bench.wldrvh) on kpex netlists, kept by digest: `make wldrvclkh` runs it at
    typ / slow / fast (a bank of four gd_menand3 rows with both drivers each, 64 columns per
    wordline) and writes reports/wldrv_clkh.md: each window fires only the selected row's wordline
    of its clock, every other wordline stays below 0.1 x VDD, each delay inside its window. Here:
    the digest is today's, every figure meets its limit, and per limit the corner the report shows
    closest to it is simulated again and must give all its figures within wldrv.tolerance; the
    checks fail on a garbled report and a figure just past its limit, the comparison on a doubled
    figure, swapped edges and the least unselected level taken for the largest. Damaged netlists
    fail the smallest bench (bench.CHEAP) that the undamaged ones pass: _1's foot on SE0 (its
    wordline fires in the SE0 window) and _0's common gate on VSS.
"""
from __future__ import annotations

from pathlib import Path

import klayout.db as db
import pytest

from guidedot import tech as t
from guidedot.bench import proof, wldrvh as bench
from guidedot.draw import write_gds
from guidedot.bench.spice import SpiceError
from guidedot.cells.wldrvh import W
from guidedot.signoff.abutment import DRVH, DRVH_ROWS, drvh_layout
from guidedot.signoff.kit import drc, lvs

from conftest import ABUT, CDL, pex_netlist
from damage import Damaged
from faults import damaged
from faults.netlists import swap_pins, wrapper_pin_on
from kept import (REPORT_GARBLES, TABLE_GARBLES, check_at_limits, check_doubled_is_caught, check_swapped_is_caught,
                  check_tightest_in_either_order, refuses, stating)

H = t.HALF_ROW
DOT_Y0, DOT_Y1 = 2.75, 3.15          # the ME slice's DOT bar at its right edge
WL_Y0, WL_Y1 = 1.45, 1.75            # the half-row bits' wordline
SPINES = {"SE0": 0.48, "SE1": 0.96, "VG": 1.44}


# --- (a) alone ------------------------------------------------------------------------------
@pytest.mark.parametrize("cell", DRVH)
def test_cell_drc_clean(leaf_drc, cell):
    r = leaf_drc[cell]
    assert r.clean, f"{cell}: {r.violations} ({r.report})"


@pytest.mark.parametrize("cell", DRVH)
def test_cell_lvs_matches(gds, cell, tmp_path):
    r = lvs(gds / f"{cell}.gds", CDL / f"{cell}.cdl", cell, tmp_path)
    assert r.matched, r.log.read_text()[-2000:]


def test_lower_cell_is_not_the_upper_one(gds, tmp_path):
    """Deliberate test bug: gd_wldrvclkh_0's layout renamed gd_wldrvclkh_1 in a copy; LVS against
    _1's CDL must not match (the clock its foot takes is told apart)."""
    bad = Damaged(gds / "gd_wldrvclkh_0.gds").rename_top("gd_wldrvclkh_1").write(tmp_path / "d.gds")
    assert not lvs(bad, CDL / "gd_wldrvclkh_1.cdl", "gd_wldrvclkh_1", tmp_path / "lvs").matched


# --- (b) abutment shapes --------------------------------------------------------------------
def edge_problems(path: Path, cell: str) -> list[str]:
    ly = db.Layout()
    ly.read(str(path))
    top = ly.cell(cell)

    def region(layer) -> db.Region:
        li = ly.find_layer(layer.layer, layer.datatype)
        return db.Region() if li is None else db.Region(top.begin_shapes_rec(li)).merged()

    def box(x0, y0, x1, y1) -> db.Region:
        return db.Region(db.DBox(x0, y0, x1, y1).to_itype(ly.dbu))

    w = top.dbbox_per_layer(ly.find_layer(t.PR_BOUNDARY.layer, t.PR_BOUNDARY.datatype)).width()
    bad = []
    if not region(t.METAL5).is_empty():
        bad.append("Metal5 drawn")
    m2, m3, m4 = region(t.METAL2), region(t.METAL3), region(t.METAL4)
    dot = m3.interacting(box(0, DOT_Y0, 0.01, DOT_Y1))
    if not (box(0, DOT_Y0, 0.2, DOT_Y1) - dot).is_empty():
        bad.append(f"DOT: no Metal3 on the left edge over y {DOT_Y0}..{DOT_Y1}")
    riser = m2.interacting(region(t.VIA2).interacting(dot))
    if riser.is_empty() or riser.bbox().to_dtype(ly.dbu).top < H - 1e-6:
        bad.append("DOT: no Metal2 from the left-edge Metal3 up to the top edge")
    if not (box(w - 0.2, WL_Y0, w, WL_Y1) - m3).is_empty():
        bad.append(f"WL: no Metal3 on the right edge over y {WL_Y0}..{WL_Y1}")
    for pin, x in SPINES.items():
        if not (box(x - 0.1, 0, x + 0.1, H) - m4).is_empty():
            bad.append(f"{pin}: no Metal4 spine at x = {x} from edge to edge")
    return bad


@pytest.mark.parametrize("cell", DRVH)
def test_abutment_shapes(gds, cell):
    assert edge_problems(gds / f"{cell}.gds", cell) == []


# deliberate test bugs: edits of a copy of gd_wldrvclkh_0, each with the pin edge_problems must name
DAMAGES = {
    "metal5": (lambda d: d.add(t.METAL5, 0.0, 0.35, 1.0, 0.75), "Metal5"),
    "dot_riser_short": (lambda d: d.cut(t.METAL2, 0.2, H - 0.3, 0.5, H), "DOT"),
    "se1_spine_cut": (lambda d: d.cut(t.METAL4, 0.8, 0.5, 1.1, 0.8), "SE1"),
    "wl_short_of_edge": (lambda d: d.cut(t.METAL3, W - 0.15, 1.3, W, 1.9), "WL"),
}


@pytest.mark.parametrize("damage", DAMAGES)
def test_damaged_abutment_shapes_are_caught(gds, damage, tmp_path):
    """Deliberate test bugs: each DAMAGES edit (Metal5 drawn, the DOT riser short, the SE1 spine
    cut, WL short of the edge) in a copy of gd_wldrvclkh_0; edge_problems must name the pin."""
    edit, pin = DAMAGES[damage]
    bad = edit(Damaged(gds / "gd_wldrvclkh_0.gds")).write(tmp_path / "d.gds")
    found = edge_problems(bad, "gd_wldrvclkh_0")
    assert any(p.startswith(pin) for p in found), found


# --- (c) the abutment array -----------------------------------------------------------------
@pytest.fixture(scope="module")
def array():
    files = [ABUT / "gd_abut_drvh_lvs.gds", ABUT / "gd_abut_drvh_lvs.cdl"]
    assert all(f.is_file() for f in files), "abutment arrays not built (run `make abut`)"
    return files


def test_array_drc_clean(array, tmp_path):
    r = drc(array[0], "gd_abut_drvh_lvs", tmp_path)
    assert r.clean, f"{r.violations} ({r.report})"


def test_array_lvs_matches(array, tmp_path):
    r = lvs(array[0], array[1], "gd_abut_drvh_lvs", tmp_path, deep=True)
    assert r.matched, r.log.read_text()[-2000:]


def test_array_with_upper_cell_built_as_lower_fails_lvs(array, tmp_path):
    """Deliberate test bug: the driver array built with one upper cell as gd_wldrvclkh_0; its deep
    LVS against the intended netlist must not match."""
    upper = [DRVH[1]] * DRVH_ROWS
    upper[1] = DRVH[0]
    write_gds(drvh_layout("gd_abut_drvh_bad", tuple(upper)), tmp_path / "b.gds")
    bad = Damaged(tmp_path / "b.gds").rename_top("gd_abut_drvh_lvs").write(tmp_path / "d.gds")
    assert not lvs(bad, array[1], "gd_abut_drvh_lvs", tmp_path / "lvs", deep=True).matched


# --- (d) bench on the extracted netlists, kept by digest -------------------------------------
@pytest.fixture(scope="module")
def nets():
    return {c: pex_netlist(c) for c in bench.CELLS}


@pytest.fixture(scope="module")
def kept():
    return bench.read()


TABLES = {  # gate name -> (which of read()'s tables, the gate, its key, its floors)
    **{g.name: (0, g, bench.corner_key, bench.CORNER_FLOORS) for g in bench.CORNER_GATES},
    **{g.name: (1, g, bench.access_key, bench.ACCESS_FLOORS) for g in bench.ACCESS_GATES},
    **{g.name: (2, g, bench.access_key, bench.A0_FLOORS) for g in bench.A0_GATES},
}


def test_report_is_current():
    proof.check_current(bench.REPORT, bench.inputs_digest())


def test_every_figure_meets_its_limit(kept):
    assert not bench.limit_faults(*kept)


@pytest.mark.parametrize("gate", TABLES)
def test_tightest_corner_runs_again_as_reported(nets, kept, gate):
    """The corner the report shows closest to the gate's limit, simulated again: the function
    holds, and every figure of that corner (all three tables) equals the report's within tolerance."""
    table, g, key, _ = TABLES[gate]
    worst = bench.kept.tightest(kept[table], g, key)
    corner = worst["corner"]
    v = bench.simulate(corner, nets=nets, tag=bench.TAG)
    print(f"\n{gate}: {corner}, margin {g.margin(worst):g} to {g.columns}")
    assert not bench.check(v, bench.SUPPLY[corner])
    crow, arows, a0rows = bench.tables(corner, v)
    assert not bench.limit_faults([crow], arows, a0rows)
    bad = []
    for rep, sim, k, floors in ((kept[0], [crow], bench.corner_key, bench.CORNER_FLOORS),
                                (kept[1], arows, bench.access_key, bench.ACCESS_FLOORS),
                                (kept[2], a0rows, bench.access_key, bench.A0_FLOORS)):
        mine = [r for r in rep if r["corner"] == corner]
        assert [k(r) for r in mine] == [k(r) for r in sim]
        bad += [f"{k(r)} {m}" for r, s in zip(mine, sim) for m in bench.kept.mismatches(r, s, floors)]
        bad += [f"{k(r)} wordline {r['wordline']} != {s['wordline']}" for r, s in zip(mine, sim)
                if "wordline" in r and r["wordline"] != s["wordline"]]
    assert not bad, bad


@pytest.mark.parametrize("garble", TABLE_GARBLES)
@pytest.mark.parametrize("heading", [bench.CORNER_HEAD, bench.ACCESS_HEAD, bench.A0_HEAD])
def test_garbled_table_fails(tmp_path, heading, garble):
    """Deliberate test bugs: copies of reports/wldrv_clkh.md with one kept table garbled (tests/kept.py's
    table garbles: the heading renamed, a row cut or twice, a NaN, inf, dash or no number for a
    figure, a column gone or renamed, a row short, the table emptied); reading the report for the
    limits and the rerun must refuse each (ProofError), and read the copy as it is."""
    assert all(refuses(bench.read, tmp_path, bench.REPORT.read_text(), garble, heading=heading))


@pytest.mark.parametrize("garble", REPORT_GARBLES)
def test_garbled_digest_fails(tmp_path, garble):
    """Deliberate test bugs: a copy of reports/wldrv_clkh.md with today's digest passes the digest
    gate; missing, with another digest, without its digest line or its run line, it fails."""
    today = bench.inputs_digest()
    refuses(lambda p: proof.check_current(p, today), tmp_path, stating(bench.REPORT.read_text(), today), garble)


def _with_table(kept, table: int, rows: list[dict]) -> list[list[dict]]:
    """The report's three tables with one of them replaced by `rows`."""
    return [rows if i == table else rs for i, rs in enumerate(kept)]


@pytest.mark.parametrize("side", ["past", "inside"])
@pytest.mark.parametrize("gate", TABLES)
def test_figure_at_its_limit(kept, gate, side):
    """Deliberate test bugs: in a copy of the report's rows, one row's figure set one step (the
    column's resolution) past each of its limits, and one step inside, as the first, middle and last
    row of its table; past, limit_faults names that row and figure alone; inside, it passes."""
    table, g, key, floors = TABLES[gate]
    check_at_limits(kept[table], g, floors, side, lambda rs: bench.limit_faults(*_with_table(kept, table, rs)), key)


@pytest.mark.parametrize("gate", TABLES)
def test_tightest_is_found_in_either_order(kept, gate):
    """Deliberate test bug: a copy of the report's rows with the first or the last row of the gate's
    table made the closest to its limit; tightest picks it with the rows in order and reversed."""
    table, g, key, _ = TABLES[gate]
    check_tightest_in_either_order(kept[table], g, key)


def test_rerun_comparison_catches(kept):
    """Deliberate test bugs: a rerun's figures made from the report's rows with each figure doubled
    in turn, select and deselect swapped, and the smallest unselected wordline level taken for the
    largest; mismatches names each, and passes the rows as they are."""
    for rows, floors in ((kept[0], bench.CORNER_FLOORS), (kept[1], bench.ACCESS_FLOORS), (kept[2], bench.A0_FLOORS)):
        check_doubled_is_caught(rows, floors, every=True)      # every figure resolved
    for r in kept[1]:
        check_swapped_is_caught(r, "select SE->WL ps", "deselect SE->WL ps", bench.ACCESS_FLOORS)


def test_max_taken_as_min_is_caught(nets, kept):
    """Deliberate test bug: the tightest corner's unselected-wordline figure made from the smallest of
    the run's lo_ levels instead of the largest; the comparison with the report must catch it."""
    g = bench.CORNER_GATES[0]
    (col,) = g.columns
    row = bench.kept.tightest(kept[0], g, bench.corner_key)
    v = bench.simulate(row["corner"], nets=nets, tag=bench.TAG)
    crow = bench.tables(row["corner"], v)[0]
    assert not bench.kept.mismatches(row, crow, bench.CORNER_FLOORS)
    low = min(x for k, x in v.items() if k.startswith("lo_")) * 1e3
    assert bench.kept.mismatches(row, {**crow, col: low}, bench.CORNER_FLOORS)


@pytest.mark.parametrize("cell,edit,sign", [
    ("gd_wldrvclkh_1", None, None),                                          # the control
    ("gd_wldrvclkh_1", swap_pins("gd_wldrvclkh_1", "SE0", "SE1"), "wl1_"),   # an upper wordline rises in an SE0 window
    ("gd_wldrvclkh_0", wrapper_pin_on("gd_wldrvclkh_0", "VG", "VSS"), "access"),   # the lower wordline never fires
], ids=["control", "upper_foot_on_se0", "lower_vg_on_vss"])
def test_smallest_bench_sees_the_damage(nets, cell, edit, sign, tmp_path):
    """Deliberate test bugs: _1's SE0 and SE1 swapped, and _0's VG tied to VSS in its wrapper, in
    copies of their netlists; on the smallest bench (bench.CHEAP: rows 0 and 1, the first access,
    row 1's lower wordline on SE0) the check must fail (an upper wordline in the SE0 window; the
    access does not fire, and no delays are given). The undamaged netlists (control) pass it."""
    n = nets if edit is None else damaged(cell, edit, tmp_path, nets)
    tag = "_cheap" if edit is None else f"_cheap_{edit.__name__}"
    v = bench.simulate("typ", nets=n, tag=tag, **bench.CHEAP)
    bad = bench.check(v, bench.SUPPLY["typ"], bench.CHEAP["accesses"])
    if edit is None:
        assert not bad, bad
        assert all(len(x) == 1 for x in bench.delays(v, bench.CHEAP["accesses"]).values())
        return
    assert any(sign in b for b in bad), bad
    if sign == "access":                 # no wordline edge: no delays from such a run
        with pytest.raises(SpiceError, match="never switched"):
            bench.delays(v, bench.CHEAP["accesses"])
