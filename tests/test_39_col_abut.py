"""The column periphery joined by abutment: gd_abut_colper (guidedot.signoff.abutment.colper_grid).

Six mux groups (a tap column after three, the last group the dummy column), bottom first: latch
row (gd_outlatch, gd_colfill under the tap, gd_edge_sa under the dummy), sense-amp row (gd_senseamp, gd_colfill under the tap, gd_sa_ref
under the dummy), mux row (gd_colmux4p, gd_colfill7), precharge row (gd_precharge, gd_tap),
column end, two bit rows, column end. Nothing is drawn in the array cell, and SAE, REF, SELB0..3,
PCHB_DL and PCHB are each labelled once at the row's left end.
(a) kit DRC clean; (b) kit LVS (deep) matched against the netlist written from the same intent
    (REF of every amp = the dummy mux's DL; DL, Q / QB, DOUT per group);
(c) the joins are by abutment: the cells' pins reach the edges they join at;
(d) damaged copies that must fail LVS: one sense amp's DL cut at its top edge, the SAE line cut
    in the tap column's gd_colfill, the dummy's DL spine cut in gd_sa_ref.
"""
from __future__ import annotations

import klayout.db as db
import pytest

from guidedot import tech as t
from guidedot.cells import colmux_p as mp, outlatch as ol, senseamp as sa
from guidedot.signoff.abutment import _slots, build_colper, colper_grid
from guidedot.signoff.kit import lvs

from conftest import ABUT
from damage import Damaged
from drc_batch import batch_drc  # noqa: F401  (a fixture: the tests' layouts in one kit run)

TOP = "gd_abut_colper"


@pytest.fixture(scope="module")
def stack():
    return build_colper(ABUT)


def test_drc(batch_drc):
    """The stack as build_colper draws it, in the shared gallery of tests/drc_batch.py."""
    r = batch_drc[TOP]
    assert r.clean, r.violations


def test_lvs(stack, tmp_path):
    r = lvs(stack[0], stack[1], TOP, tmp_path, deep=True)
    assert r.matched, r.log.read_text()[-2000:]


def test_grid_has_every_periphery_cell():
    grid = colper_grid()
    used = [n for row in grid for n in row]
    for cell in ("gd_outlatch", "gd_senseamp", "gd_sa_ref", "gd_colfill", "gd_colfill7", "gd_colmux4p",
                 "gd_precharge", "gd_tap", "gd_edge_sa"):
        assert cell in used, cell
    assert grid[1].count("gd_sa_ref") == 1 and grid[2].count("gd_colfill7") == 1


def _metal(path, layer) -> db.Region:
    ly = db.Layout()
    ly.read(str(path))
    li = ly.find_layer(layer.layer, layer.datatype)
    return db.Region() if li is None else db.Region(ly.top_cell().begin_shapes_rec(li)).merged()


def _covered(path, layer, box: db.DBox) -> bool:
    return (db.Region(box.to_itype(0.001)) - _metal(path, layer)).is_empty()


def abutment_problems(gds, paths: dict | None = None) -> list[str]:
    """Pins that do not reach the cell edge they join at: Metal5 spines (a minimum-width wire end
    0.05 um long on the edge at the join's x), the latch's DOUT on Metal2 at its bottom edge, and
    the Metal3 lines (a minimum-width wire on the line's y from the left edge to the right edge).
    paths: cell -> GDS instead of gds/<cell>.gds (a damaged copy)."""
    from guidedot.tile import cell_size

    path = lambda c: (paths or {}).get(c, gds / f"{c}.gds")  # noqa: E731
    hw = t.MN_W / 2
    bad = []
    joins = [("gd_colmux4p", t.METAL5, mp.DL_EXIT_X, "bottom"), ("gd_senseamp", t.METAL5, sa.DL_X, "top"),
             ("gd_sa_ref", t.METAL5, sa.DL_X, "top"),
             ("gd_senseamp", t.METAL5, sa.Q_X, "bottom"), ("gd_senseamp", t.METAL5, sa.QB_X, "bottom"),
             ("gd_outlatch", t.METAL5, sa.Q_X, "top"), ("gd_outlatch", t.METAL5, sa.QB_X, "top"),
             ("gd_outlatch", t.METAL2, ol.DOUT_X, "bottom")]
    for c, layer, x, edge in joins:
        y = 0.0 if edge == "bottom" else cell_size(c)[1]
        box = db.DBox(x - hw, y, x + hw, y + 0.05) if edge == "bottom" else db.DBox(x - hw, y - 0.05, x + hw, y)
        if not _covered(path(c), layer, box):
            bad.append(f"{c}: no {layer} at x = {x} on its {edge} edge")
    lines = [(c, y) for c in ("gd_senseamp", "gd_sa_ref", "gd_colfill") for y in (sa.SAE_Y, sa.REF_Y)]
    lines += [(c, y) for c in ("gd_colmux4p", "gd_colfill7") for y in (*mp.SELB_Y, mp.PCHB_Y)]
    for c, y in lines:
        if not _covered(path(c), t.METAL3, db.DBox(0, y - hw, cell_size(c)[0], y + hw)):
            bad.append(f"{c}: no Metal3 line at y = {y} edge to edge")
    return bad


def test_pins_reach_the_edges_they_join_at(gds):
    assert abutment_problems(gds) == []
    assert mp.DL_EXIT_X == sa.DL_X
    assert all(abs(y / t.TRACK_H - round(y / t.TRACK_H)) < 1e-9 for y in (sa.SAE_Y, sa.REF_Y))   # on tracks
    assert abs(ol.DOUT_X / t.TRACK_V - round(ol.DOUT_X / t.TRACK_V)) < 1e-9


def test_a_spine_stopped_short_of_the_edge_is_caught(gds, tmp_path):
    """Deliberate test bugs: a copy of gd_senseamp with its Q spine ending 0.1 um above its bottom
    edge, and of gd_colfill with the SAE line stopped 0.1 um short of its right edge; both are
    reported."""
    bad_sa = Damaged(gds / "gd_senseamp.gds").cut(t.METAL5, sa.Q_X - 0.2, -0.1, sa.Q_X + 0.2, 0.1) \
        .write(tmp_path / "gd_senseamp.gds")
    bad_cf = Damaged(gds / "gd_colfill.gds").cut(t.METAL3, t.COL_PITCH - 0.1, sa.SAE_Y - 0.2, t.COL_PITCH,
                                                 sa.SAE_Y + 0.2).write(tmp_path / "gd_colfill.gds")
    got = abutment_problems(gds, {"gd_senseamp": bad_sa, "gd_colfill": bad_cf})
    assert got == [f"gd_senseamp: no {t.METAL5} at x = {sa.Q_X} on its bottom edge",
                   f"gd_colfill: no Metal3 line at y = {sa.SAE_Y} edge to edge"], got


def _x(grid, r: int, cell: str, k: int = 0) -> float:
    """x of the k-th `cell` in row r."""
    cols = [c for c, n in enumerate(grid[r]) if n == cell]
    return _slots(grid)[r][cols[k]] * t.COL_PITCH


def test_dl_cut_at_senseamp_top_edge_fails_lvs(stack, tmp_path):
    """Deliberate test bug: the DL spine of the second sense amp cut for its top 0.3 um in a copy of
    gd_abut_colper: its mux's DL reaches no amp."""
    grid = colper_grid()
    x, y = _x(grid, 1, "gd_senseamp", 1) + sa.DL_X, 2 * sa.H
    bad = Damaged(stack[0]).flatten_at(x, y - 1.0).cut(t.METAL5, x - 0.3, y - 0.3, x + 0.3, y) \
        .write(tmp_path / "d.gds")
    assert not lvs(bad, stack[1], TOP, tmp_path / "lvs", deep=True).matched


def test_sae_cut_in_the_tap_column_fails_lvs(stack, tmp_path):
    """Deliberate test bug: the SAE line cut inside gd_colfill in a copy of gd_abut_colper: the amps
    right of the tap column lose SAE."""
    grid = colper_grid()
    x, y = _x(grid, 1, "gd_colfill") + t.COL_PITCH / 2, sa.H + sa.SAE_Y
    bad = Damaged(stack[0]).flatten_at(x, sa.H + 7.0).cut(t.METAL3, x - 0.1, y - 0.2, x + 0.1, y + 0.2) \
        .write(tmp_path / "d.gds")
    assert not lvs(bad, stack[1], TOP, tmp_path / "lvs", deep=True).matched


def test_dummy_dl_off_ref_fails_lvs(stack, tmp_path):
    """Deliberate test bug: gd_sa_ref's spine cut above the REF line in a copy of gd_abut_colper:
    the dummy column no longer drives REF."""
    grid = colper_grid()
    x, y = _x(grid, 1, "gd_sa_ref") + sa.DL_X, sa.H + (sa.REF_Y + sa.H) / 2
    bad = Damaged(stack[0]).flatten_at(x, y).cut(t.METAL5, x - 0.3, y - 0.2, x + 0.3, y + 0.2) \
        .write(tmp_path / "d.gds")
    assert not lvs(bad, stack[1], TOP, tmp_path / "lvs", deep=True).matched
