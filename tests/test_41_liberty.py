"""Liberty views: views/lib/guidedot_<corner>.lib.

(a) The committed libraries are what `make lib` makes now: each library's revision is the digest
    of every input of its characterization (code, decks, the kpex netlists of every cell and
    fixture, cell areas, the kit's model cards, ngspice), recomputed here; and the pipeline
    reproduces the committed numbers here: one combinational and one sequential cell per corner
    are characterized afresh and their groups, with the library frame, are parsed-equal to the
    committed ones (liberty-parser, every attribute and group in order, numbers at the writer's
    DIGITS significant digits, equal or one unit apart in the last digit: a value ngspice gives to
    ~1e-7 may round the other way on another machine). kpex runs with a fixed hash seed: its net
    numbering, and with it ngspice's result, once moved from run to run. The full
    characterization (every cell, both corners) is `make lib`; the characterization time is
    printed, not tested.
(b) One arc per cell and corner re-simulated by a direct transient (sim/char_comb_check.sp,
    built here: one copy, one edge, crossing times read by `meas when`) at a table point and at
    a point between table points, within 10 % of the table / its bilinear interpolation.
(c) OpenSTA reads both libraries without an error or warning.
Damaged copies: a delay table halved is caught by (b); a pin removed is caught by (a); a broken
library is caught by (c).
"""
from __future__ import annotations

import copy
import math
import re
import shutil
import subprocess
import time
from functools import lru_cache
from pathlib import Path

import numpy as np
import pytest
from liberty.parser import parse_liberty
from liberty.types import EscapedString, Group

from guidedot.cache import digest
from guidedot.views import char_seq
from guidedot.views import liberty as L
from guidedot.bench.spice import CORNERS, run_deck, template

from conftest import ROOT, pex_netlist

LIB_DIR = ROOT / "views" / "lib"
CORNER_NAMES = list(L.LIB_CORNERS)
TOL = 0.10             # the gate of (b): what mismatches() reads
STATED_TOL = 0.10      # the README's "within 10 %": the edge cases are written from this, not TOL
IREF = 150e-6          # the decoder benches' reference current (guidedot/bench/me_vs_cmos.py)

# The arc checked per cell: (related pin, table, the related input's edge). The select edge:
# the NANDs' output falls when the last input rises, the drivers' WL rises when their input falls.
CHECK = {
    "gd_menand2": ("A0", "cell_fall", "rise"), "gd_menand3": ("A1", "cell_fall", "rise"),
    "gd_menand4_n1": ("A2", "cell_fall", "rise"), "gd_menand4_n2": ("A3", "cell_fall", "rise"),
    "gd_nand4_cmos": ("D", "cell_fall", "rise"), "gd_wldrv_1": ("DOT", "cell_rise", "fall"),
    "gd_wldrv_2": ("DOT", "cell_rise", "fall"), "gd_wldrv_cmos": ("A", "cell_rise", "fall"),
}
COMB_CELLS = list(CHECK)
FIXTURE_CELLS = ("gd_clamp", "gd_febias", "gd_vgref")


# --- parsed equality -------------------------------------------------------------------------
def _norm(v):
    """An attribute value as comparable data: numbers (also inside quoted lists) rounded."""
    if isinstance(v, list):
        return tuple(_norm(x) for x in v)
    s = v.value if isinstance(v, EscapedString) else v
    if isinstance(s, (int, float)):
        return _round(float(s))
    s = str(s).strip().strip('"')
    parts = [p.strip() for p in s.split(",")]
    try:
        return tuple(_round(float(p)) for p in parts)
    except ValueError:
        return s


def _round(x: float) -> float:
    return 0.0 if x == 0 else float(f"{x:.{L.DIGITS}g}")


def _same(a, b) -> bool:
    """Equal, numbers within one unit of the last rounded digit (see the module text)."""
    if isinstance(a, tuple) and isinstance(b, tuple):
        return len(a) == len(b) and all(_same(x, y) for x, y in zip(a, b))
    if isinstance(a, float) and isinstance(b, float):
        m = max(abs(a), abs(b))
        return a == b or abs(a - b) <= 1.0001 * 10 ** (math.floor(math.log10(m)) - L.DIGITS + 1)
    return a == b


def canon(g: Group) -> tuple:
    return (g.group_name, tuple(str(a) for a in g.args),
            tuple((a.name, _norm(a.value)) for a in g.attributes),
            tuple(canon(x) for x in g.groups))


def differences(a: Group, b: Group, path: str = "") -> list[str]:
    """Where two parsed libraries differ (first few), for a readable failure."""
    here = f"{path}/{a.group_name}({','.join(map(str, a.args))})"
    out = []
    if _same(canon(a), canon(b)):
        return out
    aa = [(x.name, _norm(x.value)) for x in a.attributes]
    ba = [(x.name, _norm(x.value)) for x in b.attributes]
    if not _same(tuple(aa), tuple(ba)):
        out.append(f"{here}: attributes differ: {[x for x in aa if x not in ba][:3]} / {[x for x in ba if x not in aa][:3]}")
    ka = [(x.group_name, tuple(map(str, x.args))) for x in a.groups]
    kb = [(x.group_name, tuple(map(str, x.args))) for x in b.groups]
    if ka != kb:
        out.append(f"{here}: groups differ: only committed {[k for k in ka if k not in kb]}, "
                   f"only regenerated {[k for k in kb if k not in ka]}")
    else:
        for x, y in zip(a.groups, b.groups):
            out += differences(x, y, here)
    return out[:8]


def read(path: Path) -> Group:
    return parse_liberty(path.read_text())


def _committed(corner: str) -> Group:
    path = LIB_DIR / f"guidedot_{corner}.lib"
    assert path.is_file(), f"{path} missing: run `make lib`"
    return read(path)


def _cells(lib: Group) -> dict[str, Group]:
    return {str(g.args[0]).strip('"'): g for g in lib.groups if g.group_name == "cell"}


# characterized afresh in CI: the cheapest combinational and sequential cell (the digest covers all)
REGENERATED = ("gd_wldrv_cmos", "gd_outlatch")


@pytest.mark.parametrize("corner", CORNER_NAMES)
def test_committed_library_is_current(corner):
    """The revision the library was written with is the digest of today's inputs."""
    have = str(_committed(corner)["revision"]).strip('"')
    want = f"inputs {L.inputs_digest(corner)}"
    assert have == want, (f"views/lib/guidedot_{corner}.lib was characterized from other inputs "
                          f"({have} != {want}): run `make lib` and commit the libraries")


def test_digest_sees_a_changed_netlist(tmp_path):
    """Deliberate test bug: one device width changed in a copy of an extracted netlist changes the
    digest; its comment lines (kpex's date) do not."""
    net = pex_netlist("gd_wldrv_cmos")
    text = net.read_text()
    dated, wider = tmp_path / "dated.spice", tmp_path / "wider.spice"
    dated.write_text("* Date: another day\n" + text)
    wider.write_text(re.sub(r"w=7\.4e-07", "w=8e-07", text, count=1))
    assert wider.read_text() != text
    assert digest([dated]) == digest([net]) != digest([wider])


def test_extracted_netlist_is_canonical(tmp_path):
    """Deliberate test bug: one device made wider in a copy of the extraction, which must wrap to
    other text. kpex's inner net names and pin order move from run to run: the wrapped netlist does
    not. The same extraction with its inner nets renumbered and its pins in another order wraps to
    the same text; one device made wider does not."""
    from guidedot.signoff.pexwrap import wrap

    cell = "gd_wldrv_cmos"
    raw = (ROOT / "build" / "pex" / f"{cell}.kpex.spice")
    pex_netlist(cell)
    text = raw.read_text()
    inner = sorted(set(re.findall(r"\\\$\d+", text)), key=lambda n: int(n[2:]))
    assert len(inner) >= 2, inner
    moved = re.sub(r"\\\$(\d+)", lambda m: f"\\$9{m.group(1)}", text)      # every inner net renamed
    head = re.search(rf"^\.SUBCKT {cell} (.*)$", text, re.M)
    moved = moved.replace(head.group(0), f".SUBCKT {cell} {' '.join(reversed(head.group(1).split()))}")
    wider = re.sub(r"w=7\.4e-07", "w=8e-07", text, count=1)
    outs = []
    for k, t_ in enumerate((text, moved, wider)):
        (tmp_path / f"{k}.spice").write_text(t_)
        wrap(cell, tmp_path / f"{k}.spice", tmp_path / f"w{k}.spice")
        outs.append([ln for ln in (tmp_path / f"w{k}.spice").read_text().splitlines() if not ln.startswith("*")])
    assert moved != text and outs[0] == outs[1] != outs[2]


@pytest.mark.parametrize("corner", CORNER_NAMES)
@pytest.mark.parametrize("cell", REGENERATED)
def test_committed_cell_equals_regenerated(cell, corner):
    """The cell's group against a fresh characterization of that cell."""
    committed = _cells(_committed(corner))
    assert cell in committed, f"{cell} missing from the committed {corner} library"
    t0 = time.time()
    fresh = parse_liberty(str(L.library(corner, {cell: L.regenerated_cell(cell, corner)}, L.vdot_at(corner),
                                        char_seq.templates())) + "\n")
    print(f"\n{cell} {corner}: characterized in {time.time() - t0:.0f} s")
    bad = differences(committed[cell], _cells(fresh)[cell])
    assert not bad, "\n".join(bad)


@pytest.mark.parametrize("corner", CORNER_NAMES)
def test_committed_library_equals_regenerated(corner):
    """The library around the cells (header, voltage maps with the measured dot high, templates,
    the set of cells) regenerated; the cells' own groups are the test above."""
    committed = _committed(corner)
    cells = _cells(committed)
    assert sorted(cells) == sorted([*L.SPECS, *L.SEQ_CELLS])
    fresh = parse_liberty(str(L.library(corner, cells, L.vdot_at(corner), char_seq.templates())) + "\n")
    bad = differences(committed, fresh)
    assert not bad, "\n".join(bad)


def test_missing_pin_is_caught(tmp_path):
    """Deliberate test bug: a copy of the library with one pin removed; it differs from the
    committed one (the check of (a))."""
    lib = read(LIB_DIR / f"guidedot_{CORNER_NAMES[0]}.lib")
    damaged = copy.deepcopy(lib)
    cell = damaged.get_group("cell", "gd_menand2")
    cell.groups = [g for g in cell.groups if not (g.group_name == "pin" and g.args == ["A1"])]
    assert len(cell.groups) < len(lib.get_group("cell", "gd_menand2").groups)
    (tmp_path / "d.lib").write_text(str(damaged))
    bad = differences(lib, read(tmp_path / "d.lib"))
    assert bad and any("pin" in b for b in bad), bad


# --- (b) direct re-simulation ----------------------------------------------------------------
def _vmap(lib: Group) -> dict[str, float]:
    return {str(v[0]): float(v[1]) for v in lib.get_attributes("voltage_map")}


def _fixture(cell: str, related: str, vdd: float) -> tuple[str, list[str]]:
    """The cell between its supplies and bias cells (as guidedot/bench/me_vs_cmos.py biases the
    decoder): ME slices with gd_febias (IREF, enabled) and gd_clamp; the drivers with gd_vgref."""
    spec = L.SPECS[cell]
    ins = " ".join("in" if p == related else "vdd" for p in spec.inputs)
    lines = [f"VDD vdd 0 {vdd}"]
    if spec.kind == "me":
        cells = [cell, "gd_febias", "gd_clamp"]
        lines += [f"VCC vcc 0 {vdd}", f"IREF vdd iref {IREF}", "XF iref vdd vb vdd 0 gd_febias",
                  "XC vcl vdd 0 gd_clamp", f"XDUT {ins} out vcc vb vcl vdd 0 {cell}"]
    elif spec.kind == "wldrv":
        cells = [cell, "gd_febias", "gd_vgref"]
        lines += [f"IREF vdd iref {IREF}", "XF iref vdd vb vdd 0 gd_febias", "XV vb vg vdd vcl vdd 0 gd_vgref",
                  f"XDUT in vg out vdd 0 {cell}"]
    else:
        cells = [cell]
        lines.append(f"XDUT {ins} out vdd 0 {cell}")
    return "\n".join(lines), cells


def simulate_delay(cell: str, corner: str, slew_ns: float, load_pf: float, lib: Group) -> float:
    """The checked arc's delay (ns) by one direct transient, thresholds from the library."""
    related, table, idir = CHECK[cell]
    spec = L.SPECS[cell]
    sc, vdd = L.LIB_CORNERS[corner]
    c = CORNERS[sc]
    vdot = _vmap(lib)["VDOT"]
    vin = vdot if spec.in_dot else vdd
    vout = vdot if spec.out_dot else vdd
    pct = float(lib["input_threshold_pct_rise"]) / 100
    span = (float(lib["slew_upper_threshold_pct_rise"]) - float(lib["slew_lower_threshold_pct_rise"])) / 100
    ramp = slew_ns * 1e-9 / span
    v0, v1 = (0.0, vin) if idir == "rise" else (vin, 0.0)
    t0 = 0.5e-9
    fixture, cells = _fixture(cell, related, vdd)
    deck = template("char_comb_check.sp", title=f"{cell} {related} {table} {corner} {slew_ns} ns {load_pf} pF",
                    libs=c.lib_lines(), temp=c.temp, includes="\n".join(f".include {x}.spice" for x in cells),
                    v0=v0, v1=v1, t0=t0, t0e=t0 + ramp, ramp=f"{ramp:.4g}", load=f"{load_pf}p", fixture=fixture,
                    tstop=t0 + ramp + 4e-9, vin50=vin * pct, vout50=vout * pct, idir=idir,
                    odir="fall" if table == "cell_fall" else "rise")
    r = run_deck(f"libcheck_{cell}_{corner}_{slew_ns:g}_{load_pf:g}", deck, cells=cells,
                 netlists={x: pex_netlist(x) for x in cells}, need=["t_in", "t_out"])
    return (r["t_out"] - r["t_in"]) * 1e9


def table_of(lib: Group, cell: str) -> tuple[np.ndarray, np.ndarray, np.ndarray]:
    related, table, _ = CHECK[cell]
    out = next(p for p in lib.get_group("cell", cell).get_groups("pin")
               if p.get_attribute("direction") == "output")
    t = next(t for t in out.get_groups("timing") if _norm(t["related_pin"]) == related)
    g = t.get_group(table)
    return g.get_array("index_1")[0], g.get_array("index_2")[0], g.get_array("values")


def bilinear(x: np.ndarray, y: np.ndarray, v: np.ndarray, xi: float, yi: float) -> float:
    i = int(np.clip(np.searchsorted(x, xi) - 1, 0, len(x) - 2))
    j = int(np.clip(np.searchsorted(y, yi) - 1, 0, len(y) - 2))
    fx, fy = (xi - x[i]) / (x[i + 1] - x[i]), (yi - y[j]) / (y[j + 1] - y[j])
    return float((1 - fx) * (1 - fy) * v[i, j] + fx * (1 - fy) * v[i + 1, j]
                 + (1 - fx) * fy * v[i, j + 1] + fx * fy * v[i + 1, j + 1])


def points(x: np.ndarray, y: np.ndarray) -> list[tuple[str, float, float]]:
    """A table point and a point halfway between table points on both axes."""
    return [("table", float(x[1]), float(y[3])),
            ("between", float((x[2] + x[3]) / 2), float((y[1] + y[2]) / 2))]


@lru_cache(maxsize=None)
def resim(cell: str, corner: str) -> tuple[tuple[str, float, float, float], ...]:
    """(point, slew, load, simulated delay) of the checked arc, on the committed library's axes."""
    lib = read(LIB_DIR / f"guidedot_{corner}.lib")
    x, y, _ = table_of(lib, cell)
    return tuple((name, s, ld, simulate_delay(cell, corner, s, ld, lib)) for name, s, ld in points(x, y))


def delay_error(want: float, sim: float) -> float:
    """|table - simulated| / simulated for two delays; a delay that is not a positive number (a
    crossing before the input's, a failed measure) is an infinite error, never a small one."""
    if not (math.isfinite(want) and math.isfinite(sim) and want > 0 and sim > 0):
        return math.inf
    return abs(want - sim) / sim


def mismatches(lib: Group, cell: str, corner: str) -> list[str]:
    x, y, v = table_of(lib, cell)
    bad = []
    for name, s, ld, sim in resim(cell, corner):
        want = bilinear(x, y, v, s, ld)
        err = delay_error(want, sim)
        print(f"{cell} {corner} {name} ({s:g} ns, {ld:g} pF): table {want * 1e3:.1f} ps, direct {sim * 1e3:.1f} ps "
              f"({100 * err:.1f} %)")
        if err > TOL:
            bad.append(f"{name} point ({s:g} ns, {ld:g} pF): table {want:.4g} ns, simulated {sim:.4g} ns")
    return bad


def test_delay_error_of_a_delay_that_is_not_one():
    """A negative, zero or NaN delay on either side fails at any tolerance; a delay 1 % off does not."""
    assert delay_error(0.101, 0.1) == pytest.approx(0.01)
    for want, sim in ((0.1, -0.1), (-0.1, 0.1), (0.1, 0.0), (0.0, 0.1), (0.1, math.nan), (math.nan, 0.1)):
        assert delay_error(want, sim) == math.inf, (want, sim)


@pytest.mark.parametrize("corner", CORNER_NAMES)
@pytest.mark.parametrize("cell", COMB_CELLS)
def test_arc_resimulated(cell, corner):
    lib = read(LIB_DIR / f"guidedot_{corner}.lib")
    bad = mismatches(lib, cell, corner)
    assert not bad, bad


def test_halved_delay_table_is_caught():
    """Deliberate test bug: a library whose checked delay table is halved; it fails the
    re-simulation check."""
    cell, corner = "gd_menand2", CORNER_NAMES[0]
    lib = read(LIB_DIR / f"guidedot_{corner}.lib")
    _, table, _ = CHECK[cell]
    x, y, v = table_of(lib, cell)
    related = CHECK[cell][0]
    out = next(p for p in lib.get_group("cell", cell).get_groups("pin") if p.get_attribute("direction") == "output")
    t = next(t for t in out.get_groups("timing") if _norm(t["related_pin"]) == related)
    t.get_group(table).set_array("values", v / 2)
    assert np.allclose(table_of(lib, cell)[2], v / 2, rtol=1e-4)
    assert len(mismatches(lib, cell, corner)) == 2


def _scaled(cell: str, corner: str, k: float) -> Group:
    """Deliberate test bug (k past the tolerance): the committed library with the checked delay
    table of `cell` scaled by k."""
    lib = read(LIB_DIR / f"guidedot_{corner}.lib")
    related, table, _ = CHECK[cell]
    v = table_of(lib, cell)[2]
    out = next(p for p in lib.get_group("cell", cell).get_groups("pin") if p.get_attribute("direction") == "output")
    t = next(t for t in out.get_groups("timing") if _norm(t["related_pin"]) == related)
    t.get_group(table).set_array("values", v * k)
    return lib


@pytest.mark.parametrize("side", ["high", "low"])
def test_tolerance_edge(side):
    """Deliberate test bug: the table scaled so that its worst checked point sits 0.5 % past the
    stated 10 %, on the high side and on the low side, fails; 0.5 % inside it, passes. Written from
    the stated number: a gate widened to 20 % passes the first and fails here."""
    cell, corner = "gd_menand2", CORNER_NAMES[0]
    x, y, v = table_of(read(LIB_DIR / f"guidedot_{corner}.lib"), cell)
    ratios = [bilinear(x, y, v, s, ld) / sim for _, s, ld, sim in resim(cell, corner)]
    eps = 0.005
    if side == "high":
        past, inside = (1 + STATED_TOL + eps) / max(ratios), (1 + STATED_TOL - eps) / max(ratios)
    else:
        past, inside = (1 - STATED_TOL - eps) / min(ratios), (1 - STATED_TOL + eps) / min(ratios)
    assert all(abs(inside * r - 1) < STATED_TOL for r in ratios), ratios      # the other point stays inside
    assert mismatches(_scaled(cell, corner, past), cell, corner)
    assert mismatches(_scaled(cell, corner, inside), cell, corner) == []


# --- (c) OpenSTA -----------------------------------------------------------------------------
def sta_read(lib: Path, tmp: Path) -> str:
    script = tmp / "read.tcl"
    script.write_text(f"read_liberty {lib}\nexit\n")
    p = subprocess.run([shutil.which("sta") or "sta", "-no_splash", "-exit", str(script)], capture_output=True,
                       text=True)
    return p.stdout + p.stderr + ("" if p.returncode == 0 else f"\nrc={p.returncode}")


def sta_problems(log: str) -> list[str]:
    return [ln for ln in log.splitlines() if "error" in ln.lower() or "warning" in ln.lower() or ln.startswith("rc=")]


@pytest.mark.parametrize("corner", CORNER_NAMES)
def test_opensta_reads(corner, tmp_path):
    log = sta_read(LIB_DIR / f"guidedot_{corner}.lib", tmp_path)
    assert not sta_problems(log), log


def test_opensta_sees_a_broken_library(tmp_path):
    """Deliberate test bug: a copy of the library with one delay table a row short of its index_1;
    OpenSTA must complain."""
    text = (LIB_DIR / f"guidedot_{CORNER_NAMES[0]}.lib").read_text()
    lines = text.splitlines(keepends=True)
    first = next(n for n, ln in enumerate(lines) if ln.strip().startswith("values (")) + 1
    bad = tmp_path / "bad.lib"
    bad.write_text("".join(lines[:first] + lines[first + 1:]))
    assert sta_problems(sta_read(bad, tmp_path))


def test_equality_admits_only_a_last_digit_rounding():
    """The parsed equality lets a number differ by one unit of its last written digit and no
    more: two units, a halved value or another string are differences."""
    assert _same((0.022183, "x"), (0.022184, "x"))
    assert not _same((0.022183,), (0.022185,))
    assert not _same((0.022183,), (0.0110915,))
    assert not _same((0.022183, "x"), (0.022183, "y"))
    assert not _same((0.1, 0.2), (0.1,))


def test_the_stated_tolerance_is_the_readmes():
    """STATED_TOL is the README's number for the re-simulation, read from it."""
    m = re.search(r"interpolated point within (\d+) %", (ROOT / "README.md").read_text())
    assert m and int(m.group(1)) / 100 == STATED_TOL


def test_the_gate_is_the_stated_tolerance():
    """The constant the gate reads is the README's 10 %; a copy that widens it fails here and in
    test_tolerance_edge."""
    assert TOL == STATED_TOL == 0.10


# --- the writer refuses what is not a number ------------------------------------------------------
@pytest.mark.parametrize("bad", [math.nan, math.inf, -math.inf])
def test_writer_refuses_a_value_that_is_not_a_finite_number(bad):
    """Deliberate test bug: a table with one NaN or infinite value (a measure that failed); refused
    by both writers naming the cell, the table and the row, never written as 0; the same table with
    the value finite is written."""
    values = np.array([[0.1, 0.2], [0.3, 0.4]])
    assert str(L._table("cell_rise", "t", [0.01, 0.1], [0.001, 0.01], values)).count("0.4") == 1
    values[1, 0] = bad
    with pytest.raises(char_seq.LibertyValueError, match=r"cell_rise values row 1\[0\] is -?(nan|inf)"):
        L._table("cell_rise", "t", [0.01, 0.1], [0.001, 0.01], values)
    with pytest.raises(char_seq.LibertyValueError, match=r"rise_constraint values row 1\[0\]"):
        char_seq._table("rise_constraint", "t", [0.01, 0.1], [0.01, 0.1], values)
    with pytest.raises(char_seq.LibertyValueError, match="index_2"):
        L._table("cell_rise", "t", [0.01, 0.1], [0.001, bad], np.ones((2, 2)))
    with pytest.raises(char_seq.LibertyValueError, match="setup_rising"):
        char_seq._scalar("setup_rising", bad)
    assert L.fmt(0.0) == "0" and L.fmt(-1.234567e-3) == "-0.0012346"


def test_writer_names_the_cell_of_a_bad_value():
    """Deliberate test bug: one arc's delay NaN in a copy of a combinational cell's arcs (from the
    committed library's numbers); its group is refused naming the cell."""
    corner = CORNER_NAMES[0]
    cell = "gd_wldrv_cmos"
    arcs, static = L.comb_char(cell, corner, L.vdot_at(corner))
    good = L.cell_group(L.SPECS[cell], arcs, static, L.vdot_at(corner), L._area(cell))
    assert good.group_name == "cell"
    bad = copy.deepcopy(arcs)
    bad[0].cell_rise[0, 0] = math.nan
    with pytest.raises(char_seq.LibertyValueError, match=f"^{cell}: cell_rise values row 0.0. is nan"):
        L.cell_group(L.SPECS[cell], bad, static, L.vdot_at(corner), L._area(cell))
