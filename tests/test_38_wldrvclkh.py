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
(d) bench (guidedot.bench.wldrvh) on kpex netlists at typ / slow / fast: a bank of four gd_menand3
    rows with both drivers each, 64 columns per wordline; each window fires only the selected
    row's wordline of its clock, every other wordline stays below 0.1 x VDD. Damaged netlists
    fail it: _1's foot on SE0 (its wordline fires in SE0 windows) and _0's common gate on VSS.
"""
from __future__ import annotations

from pathlib import Path

import klayout.db as db
import pytest

from guidedot import tech as t
from guidedot.bench import wldrvh as bench
from guidedot.draw import write_gds
from guidedot.bench.spice import SpiceError
from guidedot.cells.wldrvh import W
from guidedot.signoff.abutment import DRVH, DRVH_ROWS, drvh_layout
from guidedot.signoff.kit import drc, lvs

from conftest import ABUT, CDL, pex_netlist
from damage import Damaged
from faults import damaged
from faults.netlists import swap_pins, wrapper_pin_on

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


# --- (d) bench on the extracted netlists ----------------------------------------------------
@pytest.fixture(scope="module")
def nets():
    return {c: pex_netlist(c) for c in bench.CELLS}


@pytest.mark.parametrize("corner", ["typ", "slow", "fast"])
def test_bench_extracted(nets, corner):
    v = bench.simulate(corner, nets=nets)
    bad = bench.check(v, bench.SUPPLY[corner])
    d = bench.delays(v)
    ps = lambda k: "/".join(f"{x * 1e12:.0f}" for x in d[k])  # noqa: E731
    print(f"\n{corner} {bench.NCOL} col: A0->WL lower {ps('sel0')} upper {ps('sel1')} ps, SE->WL lower "
          f"{ps('se0')} upper {ps('se1')} ps, deselect lower {ps('desel0')} upper {ps('desel1')} ps, "
          f"dot {v['dot_hi']:.3f}/{v['dot_lo']:.3f} V, VG {v['vg_lvl']:.3f} V")
    assert not bad, bad
    assert len(d["sel0"]) == 2 and len(d["sel1"]) == 2


@pytest.mark.parametrize("cell,edit,sign", [
    ("gd_wldrvclkh_1", swap_pins("gd_wldrvclkh_1", "SE0", "SE1"), "wl1_"),   # an upper wordline rises in an SE0 window
    ("gd_wldrvclkh_0", wrapper_pin_on("gd_wldrvclkh_0", "VG", "VSS"), "access"),   # the lower wordlines never fire
], ids=["upper_foot_on_se0", "lower_vg_on_vss"])
def test_bench_sees_the_damage(nets, cell, edit, sign, tmp_path):
    """Deliberate test bugs: _1's SE0 and SE1 swapped, and _0's VG tied to VSS in its wrapper, in
    copies of their netlists; the bench check must fail (an upper wordline in an SE0 window; no
    access fires, and no delays are given)."""
    v = bench.simulate("typ", nets=damaged(cell, edit, tmp_path, nets), tag=f"_{edit.__name__}")
    bad = bench.check(v, bench.SUPPLY["typ"])
    assert any(sign in b for b in bad), bad
    if sign == "access":                 # no wordline edge: no delays from such a run
        with pytest.raises(SpiceError, match="never switched"):
            bench.delays(v)
