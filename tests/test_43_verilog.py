"""Verilog models of the logic cells: views/verilog/<cell>.v against the CDL, the
Liberty and the extracted netlist.

(a) ports: the model's ports are the CDL's logic pins (supply and bias pins only under
    USE_POWER_PINS, as the kit's sg13g2_stdcell.v leaves them out), with the CDL's directions.
(b) arcs: each model's specify block has exactly the arcs (pin, related pin, unateness or edge,
    checks) of the cell in views/lib/guidedot_<corner>.lib; skipped only while a library file
    is absent. The comparison itself is shown to catch an arc dropped and a unateness flipped.
(c) Icarus against ngspice on the kpex netlist (guidedot/bench/vectors.py): the same vectors into both
    at typ and slow, outputs compared at the end of every period; CMOS outputs must reach 10 % /
    90 % of VDD, the ME dot is read at half its stated high level and must swing past the levels
    of reports/safety.md (checked at the operating bias and at the bias of that report).
(d) damaged copies: a model with an input inverted, a netlist with two inputs swapped or an
    output cut must fail (c).
"""
from __future__ import annotations

import os
import re
from pathlib import Path

import pytest

from guidedot.bench import vectors as vec

from conftest import CDL, ROOT, pex_netlist
from faults import damaged
from faults.models import invert_input
from faults.netlists import cut_pin, swap_pins

CELLS = list(vec.BENCHES)
ME_CELLS = [c for c, b in vec.BENCHES.items() if b.kind == "me"]
BIAS_CELLS = ("gd_clamp", "gd_febias", "gd_vgref")
LIB_DIR = Path(os.environ.get("GUIDEDOT_LIB_DIR", ROOT / "views" / "lib"))   # as tests/test_44_sta.py
LIBS = {"typ": LIB_DIR / "guidedot_typ_1p20V_25C.lib", "slow": LIB_DIR / "guidedot_slow_1p08V_125C.lib"}
POWER_PINS = {"VDD", "VSS", "VCC", "VCL", "VB", "VG"}     # supplies and bias of the read path
DIRECTION = {"I": "input", "O": "output", "B": "inout"}


# --- (a) ports ----------------------------------------------------------------------------------
def cdl_pininfo(cell: str) -> dict[str, str]:
    m = re.search(r"^\*\.PININFO\s+(.*)$", (CDL / f"{cell}.cdl").read_text(), re.M)
    return {p: DIRECTION[d] for p, d in (x.split(":") for x in m.group(1).split())}


def model_ports(model: str, power: bool) -> dict[str, str]:
    """Port -> direction, with or without USE_POWER_PINS (the `ifdef blocks kept or dropped)."""
    text = re.sub(r"//[^\n]*", "", model)
    keep = r"\1" if power else ""
    text = re.sub(r"`ifdef\s+USE_POWER_PINS(.*?)`endif", keep, text, flags=re.S)
    m = re.search(r"\bmodule\s+\w+\s*\((.*?)\)\s*;", text, re.S)
    ports = [p.strip() for p in m.group(1).split(",") if p.strip()]
    dirs = {}
    for d, names in re.findall(r"^\s*(input|output|inout)\s+([\w\s,]+);", text, re.M):
        dirs.update({n.strip(): d for n in names.split(",")})
    assert set(dirs) == set(ports), f"declared {sorted(dirs)} but ports {ports}"
    return dirs


@pytest.mark.parametrize("cell", CELLS)
def test_ports_are_the_cdl_pins(cell):
    pins = cdl_pininfo(cell)
    model = vec.model_text(cell)
    assert model_ports(model, power=True) == pins
    assert model_ports(model, power=False) == {p: d for p, d in pins.items() if p not in POWER_PINS}
    bench = vec.BENCHES[cell]
    assert set(bench.inputs) | set(bench.ties) | set(bench.outputs) == set(pins) - POWER_PINS


def test_port_check_catches_a_wrong_direction():
    """Deliberate test bug: REF made an inout inline (str.replace) in a copy of gd_senseamp's model;
    its ports must no longer equal the CDL's."""
    model = vec.model_text("gd_senseamp").replace("input DL, REF, SAE;", "input DL, SAE;\n\tinout REF;")
    assert model_ports(model, power=False) != {p: d for p, d in cdl_pininfo("gd_senseamp").items()
                                                 if p not in POWER_PINS}


# --- (b) arcs -----------------------------------------------------------------------------------
def _parsed_lib(corner: str):
    from liberty.parser import parse_liberty

    path = LIBS[corner]
    assert path.is_file(), f"{path} is not written (make lib)"
    return parse_liberty(path.read_text())


@pytest.fixture(scope="module", params=list(LIBS))
def lib(request):
    return _parsed_lib(request.param)


@pytest.mark.parametrize("cell", CELLS)
def test_specify_arcs_match_liberty(lib, cell):
    assert vec.specify_arcs(vec.model_text(cell)) == vec.liberty_arcs(lib, cell)


def _damaged_arcs(cell: str) -> list[str]:
    """Deliberate test bugs: copies of the model with its first specify line dropped, and with every
    `-=>` turned `+=>` (or back)."""
    model = vec.model_text(cell)
    body = re.split(r"^\s*specify\s*$", model, maxsplit=1, flags=re.M)[1]
    first = next(ln for ln in body.splitlines() if ln.strip() and not ln.strip().startswith("//"))
    flipped = (model.replace("-=>", "+=>") if "-=>" in model else model.replace("+=>", "-=>"))
    out = [model.replace(first + "\n", "", 1)]
    if flipped != model:
        out.append(flipped)
    return out


@pytest.mark.parametrize("cell", CELLS)
def test_arc_compare_catches_damaged_models(lib, cell):
    """Deliberate test bugs: the model's first specify arc dropped, and its unateness flipped
    (_damaged_arcs); its arcs must differ from the Liberty's."""
    want = vec.liberty_arcs(lib, cell)
    for damaged in _damaged_arcs(cell):
        assert damaged != vec.model_text(cell)
        assert vec.specify_arcs(damaged) != want


def test_arc_readers_agree_on_a_known_pair():
    """Deliberate test bugs: the small model with its unateness flipped, and with a clock edge
    reversed, inline (str.replace); each must differ. Both readers on a small pair written in the
    test (runs without views/lib): the kit's clear style, setup/hold and unateness map to the same
    keys."""
    from liberty.parser import parse_liberty

    lib = parse_liberty("""library (t) { cell (c) {
      pin (Y) { direction : output; timing () { related_pin : "A"; timing_sense : negative_unate; }
                timing () { related_pin : "S"; timing_type : preset; timing_sense : positive_unate; } }
      pin (Q) { direction : output; timing () { related_pin : "C"; timing_type : rising_edge; }
                timing () { related_pin : "C"; timing_type : clear; timing_sense : positive_unate; } }
      pin (D) { direction : input; timing () { related_pin : "C"; timing_type : setup_rising; }
                timing () { related_pin : "C"; timing_type : hold_rising; } } } }""")
    model = """module c (Y, Q, A, S, C, D); specify
        (A -=> Y) = (0, 0); (posedge S => (Y : 1'b1)) = (0, 0);
        (posedge C => (Q : D)) = (0, 0); (negedge C => (Q : 1'b0)) = (0, 0);
        $setuphold (posedge C, negedge D, 0, 0, n); endspecify endmodule"""
    assert vec.specify_arcs(model) == vec.liberty_arcs(lib, "c")
    assert vec.specify_arcs(model.replace("-=>", "+=>")) != vec.liberty_arcs(lib, "c")
    assert vec.specify_arcs(model.replace("posedge C => (Q", "negedge C => (Q")) != vec.liberty_arcs(lib, "c")


# --- (c) Icarus against ngspice -----------------------------------------------------------------
@pytest.fixture(scope="session")
def nets() -> dict[str, Path]:
    return {c: pex_netlist(c) for c in [*CELLS, *BIAS_CELLS]}


_SPICE: dict[tuple, vec.SpiceRun] = {}


def spice(cell: str, corner: str, nets, iref: float = vec.IREF) -> vec.SpiceRun:
    key = (cell, corner, iref)
    if key not in _SPICE:
        _SPICE[key] = vec.run_spice(vec.BENCHES[cell], corner, nets, iref=iref)
    return _SPICE[key]


@pytest.mark.parametrize("corner", ["typ", "slow"])
@pytest.mark.parametrize("cell", CELLS)
def test_model_matches_extracted(nets, cell, corner):
    bench = vec.BENCHES[cell]
    model = vec.run_icarus(bench)
    s = spice(cell, corner, nets)
    logic, level = vec.compare(bench, corner, model, s)
    print(f"\n{cell} {corner}: {len(bench.vectors)} vectors x {len(bench.outputs)} outputs, "
          f"ngspice {s.seconds:.1f} s")
    assert not logic, logic
    if bench.kind != "me":        # the dot's levels: test_dot_reaches_the_stated_levels
        assert not level, level


@pytest.mark.parametrize("iref", [vec.IREF, vec.IREF_SAFETY], ids=["operating", "safety_bias"])
@pytest.mark.parametrize("corner", ["typ", "slow"])
@pytest.mark.parametrize("cell", ME_CELLS)
def test_dot_reaches_the_stated_levels(nets, cell, corner, iref):
    """The extracted slice's dot against reports/safety.md's worst case of the corner (a
    selected dot at most its low level, a deselected one at least its high level), at the
    operating bias (IREF 150 uA, guidedot.bench.me_vs_cmos) and at the report's own (guidedot.bench.safety)."""
    bench = vec.BENCHES[cell]
    s = spice(cell, corner, nets, iref)
    d = vec.dot_levels(corner)
    model = vec.run_icarus(bench)
    logic, level = vec.compare(bench, corner, model, s)
    hi = min(v[0] for v, m in zip(s.volts, model) if m[0] == 1)
    lo = max(v[0] for v, m in zip(s.volts, model) if m[0] == 0)
    print(f"\n{cell} {corner} IREF {iref * 1e6:g} uA: dot high min {hi:.3f} V (stated >= {d.high_min}), "
          f"low max {lo:.4f} V (stated <= {d.low_max})")
    assert not logic and not level, logic + level


# --- (d) damaged copies ---------------------------------------------------------------------------
@pytest.mark.parametrize("cell", CELLS)
def test_model_with_an_input_inverted_fails(nets, cell):
    """Deliberate test bug: the model's first input inverted in a copy (invert_input); Icarus
    against ngspice must show a logic mismatch."""
    bench = vec.BENCHES[cell]
    bad = invert_input(vec.model_text(cell), bench.inputs[0])
    logic, _ = vec.compare(bench, "typ", vec.run_icarus(bench, bad), spice(cell, "typ", nets))
    assert logic, f"{cell}: {bench.inputs[0]} inverted in the model went unnoticed"


def test_icarus_sample_count_is_checked():
    """Deliberate test bug: a copy of the model that stops the simulation early (inline edit) gives
    fewer samples than vectors: an error, not a shorter comparison."""
    bench = vec.BENCHES["gd_nand4_cmos"]
    stops = vec.model_text("gd_nand4_cmos").replace("endmodule", "\tinitial #1 $finish;\nendmodule")
    with pytest.raises(RuntimeError, match="samples for"):
        vec.run_icarus(bench, stops)


# deliberate test bugs: the netlist fault per cell (tests/faults/netlists.py) for test_damaged_netlist_fails
# Symmetric NANDs and single-input drivers have no swap that changes their function: their
# output is cut instead.
NETLIST_DAMAGE = {
    "gd_senseamp": ("swap", "DL", "REF"),
    "gd_outlatch": ("swap", "S", "R"),
    "gd_wldrv_1": ("swap", "DOT", "VG"),
    "gd_menand2": ("cut", "DOT"),
    "gd_menand4_n2": ("cut", "DOT"),
    "gd_nand4_cmos": ("cut", "Y"),
    "gd_wldrv_cmos": ("cut", "WL"),
}


@pytest.mark.parametrize("cell", list(NETLIST_DAMAGE))
def test_damaged_netlist_fails(nets, cell, tmp_path):
    """Deliberate test bug: two inputs swapped, or the output cut, in a copy of the cell's kpex
    netlist (NETLIST_DAMAGE); Icarus against ngspice must show a logic mismatch."""
    bench = vec.BENCHES[cell]
    how, *pins = NETLIST_DAMAGE[cell]
    edit = swap_pins(cell, *pins) if how == "swap" else cut_pin(cell, *pins)
    s = vec.run_spice(bench, "typ", damaged(cell, edit, tmp_path, nets), tag=f"_{how}")
    logic, level = vec.compare(bench, "typ", vec.run_icarus(bench), s)
    assert logic or level, f"{cell} with {how} {pins} matched the model"
    assert logic, f"{cell} with {how} {pins}: only levels off ({level[:3]})"
