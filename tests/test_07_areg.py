"""gd_areg, the macro's address / chip-select register (guidedot/cells/areg.py).

(a) layout: 7.68 x 7.56 um, Metal1 and Metal2 only (the macro routes over it on Metal3 / Metal4),
    pins D, CLK, Q, QB each a Metal2 shape that holds a 0.26 x 0.56 Via2 landing centred on a Metal2
    track; kit DRC clean beside kit cells on both sides (the stdcell island of guidedot.signoff.abutment)
    and between our row cells (a tiled array, one copy mirrored). The kit DRC and LVS of the cell
    alone and its LEF are tests 02, 03 and 40 (parametrized over every cell).
(b) bench on the kpex netlist at typ, slow and fast (guidedot.bench.areg): the clocked sequence
    captures 0 and 1 after both previous values and only on rising edges, the latches hold for
    milliseconds with the clock stopped either way, Q / QB edges into 100 fF are under 150 ps at
    typ; setup / hold (bisection), pin capacitance and leakage (in the states it checks) are
    measured (reports/areg.md).
(c) damaged copies: the slave's feedback cut (kit LVS on the layout; the retention bench on the
    kpex netlist), D and CLK swapped in the netlist (function; the setup bisection finds no
    bracket; the leakage states are not reached), three of the six fingers left in each output
    driver (edge check), a Metal3 shape (metal check), the D pin cut back (pin check), the VDD tie
    stopped short of the cell edge (abutment DRC; clean alone).
"""
from __future__ import annotations

import math
import re

import klayout.db as db
import pytest

from guidedot import tech as t
from guidedot.bench import areg as ab
from guidedot.bench.spice import SpiceError
from guidedot.cells import areg
from guidedot.signoff.kit import lvs
from guidedot.tile import cell_size

from conftest import CDL, pex_netlist
from damage import AREG_TIE_GAP, ROWS_AREG_TIE_GAP, STD_AREG_TIE_GAP, Damaged
from drc_batch import batch_drc  # noqa: F401  (a fixture: the tests' layouts in one kit run)
from faults import damaged
from faults.netlists import cut_slave_feedback, swap_d_clk, weaken_drivers

CELL = "gd_areg"
CORNERS = list(ab.SUPPLY)
PINS = ("D", "CLK", "Q", "QB")
ONLY_METALS = {"Metal1": t.METAL1, "Via1": t.VIA1, "Metal2": t.METAL2}
ABOVE = {"Via2": t.VIA2, "Metal3": t.METAL3, "Via3": t.VIA3, "Metal4": t.METAL4, "Via4": t.VIA4,
         "Metal5": t.METAL5, "TopVia1": t.LAYER.TopVia1drawing, "TopMetal1": t.LAYER.TopMetal1drawing}


@pytest.fixture(scope="module")
def nets():
    return {CELL: pex_netlist(CELL)}


# --- (a) layout -----------------------------------------------------------------------------
def _read(path):
    ly = db.Layout()
    ly.read(str(path))
    return ly, ly.top_cell()


def metal_problems(path) -> list[str]:
    """Layers above Metal2 drawn anywhere in the cell."""
    ly, top = _read(path)
    bad = []
    for name, layer in ABOVE.items():
        li = ly.find_layer(layer.layer, layer.datatype)
        if li is not None and not db.Region(top.begin_shapes_rec(li)).is_empty():
            bad.append(name)
    return bad


def pin_problems(path) -> list[str]:
    """Pins whose Metal2 under the label cannot hold a PIN_W x PIN_H box centred on a Metal2
    track (x = k * TRACK_V), or that have no Metal2 label."""
    ly, top = _read(path)
    m2 = db.Region(top.begin_shapes_rec(ly.find_layer(t.METAL2.layer, t.METAL2.datatype))).merged()
    txt = ly.find_layer(t.METAL2_TEXT.layer, t.METAL2_TEXT.datatype)
    labels = {s.text_string: db.Point(s.text.x, s.text.y) for s in top.shapes(txt).each() if s.is_text()}
    dbu, bad = ly.dbu, []
    hw, hh, pitch = round(areg.PIN_W / 2 / dbu), round(areg.PIN_H / 2 / dbu), round(t.TRACK_V / dbu)
    for name in PINS:
        if name not in labels:
            bad.append(f"{name}: no Metal2 label")
            continue
        shape = db.Region([p for p in m2.each() if p.inside(labels[name])])
        core = shape.sized(1 - hw, 1 - hh, 2)    # centres (+- 1 dbu) of the boxes the shape holds
        b = core.bbox()
        tracks = [k * pitch for k in range(-(-b.left // pitch), b.right // pitch + 1)] if not core.is_empty() else []
        if not any(not (core & db.Region(db.Box(x - 1, b.bottom - 1, x + 1, b.top + 1))).is_empty() for x in tracks):
            bad.append(f"{name}: no {areg.PIN_W} x {areg.PIN_H} Metal2 on a track under its label")
    return bad


def test_size_on_the_grid():
    assert cell_size(CELL) == (8 * t.COL_PITCH, t.ROW_PITCH)


def test_metal1_and_metal2_only(gds):
    assert metal_problems(gds / f"{CELL}.gds") == []


def test_pins_hold_a_via2_landing_on_a_track(gds):
    assert pin_problems(gds / f"{CELL}.gds") == []
    assert [p for p in re.findall(r"^\.SUBCKT gd_areg (.*)$", (CDL / f"{CELL}.cdl").read_text(), re.M)[0].split()
            if p not in ("VDD", "VSS")] == list(PINS)


# The abutted layouts (tests/drc_batch.py): gd_abut_std_areg, beside kit cells on both edges in
# both orientations; gd_abut_areg, in rows of our cells (drc_batch.AREG_ROWS, one copy mirrored).
ABUTTED = {"kit": "gd_abut_std_areg", "rows": "gd_abut_areg"}


@pytest.mark.parametrize("kind", ["kit", "rows"])
def test_abutted_drc_clean(batch_drc, kind):
    r = batch_drc[ABUTTED[kind]]
    assert r.clean, f"{ABUTTED[kind]}: {r.violations} ({r.report})"


# --- (b) bench on the kpex netlist -----------------------------------------------------------
@pytest.mark.parametrize("corner", CORNERS)
def test_function_and_timing(nets, corner):
    f = ab.function(corner, nets)
    ab.edges(f)                         # every clock-to-output and edge time is there
    print(f"\n{corner}: clock-to-Q rise/fall {f['ctq_r'] * 1e12:.0f}/{f['ctq_f'] * 1e12:.0f} ps, "
          f"clock-to-QB rise/fall {f['ctqb_r'] * 1e12:.0f}/{f['ctqb_f'] * 1e12:.0f} ps, Q 10-90 % "
          f"{f['sq_r'] * 1e12:.0f}/{f['sq_f'] * 1e12:.0f} ps, QB {f['sqb_r'] * 1e12:.0f}/{f['sqb_f'] * 1e12:.0f} ps")
    assert ab.function_errors(f, corner) == []
    if corner == "typ":
        assert edge_problems(f) == []


def test_a_run_without_an_edge_has_no_timing(nets):
    """Deliberate test bug: a function run's values with one clock-to-output left out (Q never made
    that edge); edges() of them is an error, not a run with one delay fewer."""
    f = ab.function("typ", nets)
    assert set(ab.edges(f)) == set(ab.EDGES)
    for k in ab.EDGES:
        with pytest.raises(SpiceError, match="never made the edge"):
            ab.edges({x: y for x, y in f.items() if x != k})


def edge_problems(f: dict) -> list[str]:
    e = ab.edges(f)
    return [f"{k} {e[k] * 1e12:.0f} ps" for k in ("sq_r", "sq_f", "sqb_r", "sqb_f") if e[k] >= ab.EDGE_TARGET]


@pytest.mark.parametrize("corner", CORNERS)
def test_retention(nets, corner):
    assert ab.function_errors(ab.retention(corner, nets), corner) == []


@pytest.mark.parametrize("corner", CORNERS)
def test_setup_hold(nets, corner):
    v = ab.setup_hold(corner, nets)
    print(f"\n{corner}: " + ", ".join(f"{k} {x * 1e12:.1f} ps" for k, x in sorted(v.items())))
    for k, x in v.items():     # inside the bisection brackets; the settled clock-to-Q positive
        lo, hi = (0.0, ab.PERIOD / 2) if k.startswith("tcq") else ab.BRACKETS[k.split("_")[0]]
        assert math.isfinite(x) and lo < x < hi, (k, x)


@pytest.mark.parametrize("corner", CORNERS)
def test_pin_caps_and_leakage(nets, corner):
    c = ab.pin_caps(corner, nets)
    p = ab.leakage(corner, nets)
    print(f"\n{corner}: " + ", ".join(f"{k} {x * 1e15:.2f} fF" for k, x in c.items()) + "; leakage "
          + ", ".join(f"{k} {x * 1e9:.3g} nW" for k, x in p.items()))


# --- (c) damaged copies ----------------------------------------------------------------------
def _slave_fb_window() -> tuple[float, float, float, float]:
    """Metal1 rows A and C between the slave's VSS column and its forward gate: the only wires of
    S2 to the feedback gates."""
    return areg.ux("VSSs") + 0.03, areg.uy(areg.RC) - 0.2, areg.ux("g8") - 0.16, areg.uy(areg.RA) + 0.2


def test_slave_feedback_cut_fails_lvs(gds, tmp_path):
    """Deliberate test bug: Metal1 rows A and C cut between the slave's VSS column and its forward
    gate in a copy of gd_areg (the feedback's only wires); still Metal1 / Metal2 only, the kit LVS
    must not match."""
    bad = Damaged(gds / f"{CELL}.gds").cut(t.METAL1, *_slave_fb_window()).write(tmp_path / "d.gds")
    assert metal_problems(bad) == []
    assert not lvs(bad, CDL / f"{CELL}.cdl", CELL, tmp_path / "lvs").matched


def test_slave_feedback_cut_fails_retention(nets, tmp_path):
    """Deliberate test bug: gd_areg's slave feedback cut in a copy of its netlist
    (cut_slave_feedback); the retention check must fail, on slave samples only."""
    v = ab.retention("typ", damaged(CELL, cut_slave_feedback, tmp_path, nets), tag="_fbcut")
    bad = ab.function_errors(v, "typ")
    assert bad and all(b.startswith("slave") for b in bad), bad


def test_d_clk_swapped_fails_function(nets, tmp_path):
    """Deliberate test bug: gd_areg's D and CLK swapped in a copy of its netlist (swap_d_clk); the
    function check must fail, the setup bisection find no bracket and the leakage states not be
    reached."""
    bad_nets = damaged(CELL, swap_d_clk, tmp_path, nets)
    f = ab.function("typ", bad_nets, tag="_swap")
    bad = ab.function_errors(f, "typ")
    assert bad, "D and CLK swapped, yet the sequence passed"
    with pytest.raises(AssertionError, match="does not bracket"):
        ab.bisect(lambda s: ab.trial("typ", "setup", 1, s, bad_nets)["t_q"] < 1e-9, *ab.BRACKETS["setup"])
    with pytest.raises(AssertionError, match="leakage state"):
        ab.leakage("typ", bad_nets)


def test_weak_drivers_fail_the_edge_check(nets, tmp_path):
    """Deliberate test bug: three fingers of each gd_areg output driver removed in a copy of its
    netlist (weaken_drivers); the function still passes, the edge check must flag all four edges."""
    f = ab.function("typ", damaged(CELL, weaken_drivers(areg.FINGERS), tmp_path, nets), tag="_weak")
    assert ab.function_errors(f, "typ") == []
    assert len(edge_problems(f)) == 4, edge_problems(f)


def test_metal3_shape_is_caught(gds, tmp_path):
    """Deliberate test bug: a Metal3 shape drawn in a copy of gd_areg; metal_problems must name
    Metal3."""
    bad = Damaged(gds / f"{CELL}.gds").add(t.METAL3, 1.0, 3.5, 3.0, 3.7).write(tmp_path / "d.gds")
    assert metal_problems(bad) == ["Metal3"]


def test_cut_back_pin_is_caught(gds, tmp_path):
    """Deliberate test bug: the D pin's Metal2 cut back in a copy of gd_areg; pin_problems must say
    it holds no Via2 landing on a track."""
    x, y = 6 * t.TRACK_V, areg.uy(areg.RA)           # the D pin
    bad = Damaged(gds / f"{CELL}.gds").cut(t.METAL2, x - 0.2, y + 0.1, x + 0.2, y + 0.3).write(tmp_path / "d.gds")
    assert pin_problems(bad) == [f"D: no {areg.PIN_W} x {areg.PIN_H} Metal2 on a track under its label"]


@pytest.mark.parametrize("kind", ["kit", "rows"])
def test_tie_short_of_the_edge_fails_abutted_drc(batch_drc, kind):
    """Deliberate test bug: the VDD (NWell) tie of gd_areg stopped 0.09 um short of its left edge,
    alone (AREG_TIE_GAP) and in a copy of the abutted layout (STD_AREG_TIE_GAP, ROWS_AREG_TIE_GAP):
    clean alone, but the neighbour's tie beside it breaks Act.b. Kit DRC in the shared gallery of
    tests/drc_batch.py."""
    assert batch_drc[AREG_TIE_GAP].clean, batch_drc[AREG_TIE_GAP].violations
    bad = {"kit": STD_AREG_TIE_GAP, "rows": ROWS_AREG_TIE_GAP}[kind]
    assert bad.top == ABUTTED[kind]
    assert "Act.b" in batch_drc[bad].violations


def test_function_check_refuses_a_run_with_samples_missing():
    """Deliberate test bugs: a run's values with one sample's Q, or its QB, missing, and a run with
    no sample. function_errors on values written from the bench's own plan (Q and QB at their wanted
    levels): the whole sequence passes; one sample's Q, or its QB, missing is an error naming it,
    not a sample skipped; a run with no sample at all is an error too."""
    vdd = ab.SUPPLY["typ"]
    full = {}
    for name, _, want in ab.function_plan()[2]:
        full[f"q_{name}"], full[f"qb_{name}"] = (vdd, 0.0) if want else (0.0, vdd)
    assert ab.function_errors(full, "typ") == []
    name = ab.function_plan()[2][3][0]
    for k in (f"q_{name}", f"qb_{name}"):
        cut = {x: y for x, y in full.items() if x != k}
        with pytest.raises(ValueError, match=f"1 sample.s. missing from the run: {k}"):
            ab.function_errors(cut, "typ")
    with pytest.raises(ValueError, match="no samples to check"):
        ab.function_errors({}, "typ")
