"""Liberty views of the logic cells: NLDM tables characterized in ngspice on the kpex
netlists, written with liberty-parser and parsed back.

    python -m guidedot.views.liberty --out views/lib      # both corners, every cell
    python -m guidedot.views.liberty --cells gd_wldrv_1 --corners typ_1p20V_25C --out /tmp/lib

One deck (sim/char_comb_tran.sp) per cell, corner and related input holds one copy of the cell
per table point (input transition x output load), each with its own bias fixture and supply
sources, so the whole table comes from one transient. The read-path supply VCC is at VDD's value
(1.2 V typ, 1.08 V slow), as the decoder benches (guidedot/bench/me_vs_cmos.py) bias it; the ME slices'
sink bias VB comes from gd_febias (IREF 150 uA, enabled), their clamp level VCL from gd_clamp,
the restorers' VG from gd_vgref - all on their kpex netlists, one set per copy.

The ME dot swings from 0 V (row selected) to the dot high of the corner, not to VDD: the library
declares that level as voltage_map VDOT (measured per corner: an ME slice with one input low) and
DOT pins carry output_signal_level / input_signal_level VDOT, so every threshold on a DOT pin is
a percentage of the dot swing.

The sense amp and output latch come as whole cell groups from guidedot.views.char_seq.cell_group.
"""
from __future__ import annotations

import argparse
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from liberty.parser import parse_liberty
from liberty.types import Attribute, EscapedString, Group

from guidedot.cache import digest, memo, pex_inputs, pex_netlists
from guidedot.views import char_seq
from guidedot.views.char_seq import DIGITS, LIB_CORNERS, QUIET, LibertyValueError, edge_energy, fmt, numbers  # noqa: F401  (DIGITS: the one rounding of both writers)
from guidedot.bench.spice import CORNERS, Result, run_deck, simulator_inputs, template

ROOT = Path(__file__).resolve().parents[2]
LIB_NAME = "guidedot"

IREF = 150e-6                      # into gd_febias, as the decoder benches (report_me.py)
# Thresholds (% of the pin's swing), as the kit's sg13g2_stdcell libraries.
DELAY_PCT, SLEW_LO, SLEW_HI = 50.0, 20.0, 80.0
SLEW_SPAN = (SLEW_HI - SLEW_LO) / 100.0   # a linear ramp of full length r has a 20-80 % slew 0.6 r

# Table indices. Inputs: stdcell-driven address lines (sg13g2 outputs at light to heavy load are
# ~0.02..0.5 ns) and the dot (its own transitions, measured in the ME tables, reach ~0.6 ns slow).
SLEWS_NS = (0.02, 0.06, 0.15, 0.35, 0.8)
# Loads (pF). DOT: the restorer's source (a few fF) + Metal wire across the slices, up to twice that
# and beyond. Y of gd_nand4_cmos: one gd_wldrv_cmos input + wire. WL: 16..64 columns of bit gates
# and Metal3 (spice.row_load: ~0.6 fF / column), from half of 16 to 1.5 x 64 columns.
LOADS_DOT_PF = (0.002, 0.005, 0.01, 0.02, 0.04)
LOADS_WL_PF = (0.005, 0.012, 0.025, 0.05, 0.1)

T1 = 0.5e-9                        # first edge of the related input
SETTLE = {"me": 3e-9, "wldrv": 3e-9, "cmos": 2e-9}   # after the slowest ramp, before the next edge
DECK_SECONDS: dict[tuple[str, str], float] = {}   # (cell, corner) -> summed ngspice wall time


@dataclass(frozen=True)
class CellSpec:
    name: str
    kind: str                      # "me" (ME slice), "wldrv" (dot -> WL restorer), "cmos"
    inputs: tuple[str, ...]        # logic inputs (CDL names)
    output: str
    function: str                  # Liberty function of the output
    loads: tuple[float, ...]       # pF
    # the row's idle (deselected) state: "before" the related input's first edge (its
    # deselecting level: low, or the dot high) or "after" it (gd_wldrv_cmos: A high)
    idle: str = "before"

    @property
    def in_dot(self) -> bool:
        return self.kind == "wldrv"

    @property
    def out_dot(self) -> bool:
        return self.kind == "me"



def _me(name: str, n: int) -> CellSpec:
    ins = tuple(f"A{i}" for i in range(n))
    return CellSpec(name, "me", ins, "DOT", "!(" + "&".join(ins) + ")", LOADS_DOT_PF)


SPECS: dict[str, CellSpec] = {s.name: s for s in (
    _me("gd_menand2", 2), _me("gd_menand3", 3), _me("gd_menand4_n1", 4), _me("gd_menand4_n2", 4),
    CellSpec("gd_nand4_cmos", "cmos", ("A", "B", "C", "D"), "Y", "!(A&B&C&D)", LOADS_DOT_PF),
    CellSpec("gd_wldrv_1", "wldrv", ("DOT",), "WL", "!DOT", LOADS_WL_PF),
    CellSpec("gd_wldrv_2", "wldrv", ("DOT",), "WL", "!DOT", LOADS_WL_PF),
    CellSpec("gd_wldrv_cmos", "cmos", ("A",), "WL", "!A", LOADS_WL_PF, idle="after"),
)}
SEQ_CELLS = ("gd_senseamp", "gd_outlatch")
FIXTURES = {"me": ("gd_clamp", "gd_febias"), "wldrv": ("gd_febias", "gd_vgref"), "cmos": ()}
# What a characterization depends on besides its netlists: a change here characterizes again.
SOURCES = (Path(__file__), Path(char_seq.__file__), ROOT / "guidedot" / "bench" / "spice.py",
           *sorted((ROOT / "sim").glob("char_*.sp")))


def _inputs(corner: str, cells) -> list:
    return [corner, *SOURCES, *pex_netlists(cells).values()]


def inputs_digest(corner: str) -> str:
    """Digest of everything a corner's library is made from (code, decks, the layouts and CDLs
    every cell's and fixture's extraction is made from, cell areas, the kit's models and ngspice): written into the library
    as its revision, so a committed library that is not what `make lib` would make now shows."""
    cells = sorted({*SPECS, *SEQ_CELLS, *(f for fx in FIXTURES.values() for f in fx)})
    areas = [(c, _area(c)) for c in [*SPECS, *SEQ_CELLS]]
    return digest([corner, *SOURCES, *pex_inputs(cells), *simulator_inputs(), areas])


def vdot_at(corner: str) -> float:
    """dot_high(corner), measured once for every cell and test that needs it."""
    cells = [*(s.name for s in SPECS.values() if s.kind == "me"), *FIXTURES["me"]]
    return memo(f"vdot_{corner}", _inputs(corner, cells), lambda: dot_high(corner))


def comb_char(cell: str, corner: str, vdot: float, workers: int = 2) -> tuple[list["Arc"], dict[str, float]]:
    """The arcs and static power of one combinational cell at one corner, measured once."""
    spec = SPECS[cell]
    return memo(f"comb_{cell}_{corner}", [vdot, *_inputs(corner, [cell, *FIXTURES[spec.kind]])],
                lambda: (characterize([cell], corner, vdot, workers)[cell], static_power([cell], corner, vdot)[cell]))


def regenerated_cell(cell: str, corner: str) -> Group:
    """The cell's Liberty group, characterized (once) from the current netlists and code."""
    if cell in SEQ_CELLS:
        return char_seq.cell_group(cell, corner)
    arcs, static = comb_char(cell, corner, vdot_at(corner))
    return cell_group(SPECS[cell], arcs, static, vdot_at(corner), _area(cell))


# --- the dot level --------------------------------------------------------------------------
def dot_high(corner: str) -> float:
    """Dot high (V) at a library corner: mean over the ME slices, each with A0 low and the
    other inputs high (one follower on against its sink), settled. Printed with its spread."""
    sc, vdd = LIB_CORNERS[corner]
    c = CORNERS[sc]
    me = [s for s in SPECS.values() if s.kind == "me"]
    lines = [f"VDD vdd 0 {vdd}", "IREF vdd iref 150u".replace("150u", f"{IREF:g}"),
             "XF iref vdd vb vdd 0 gd_febias", "XC vcl vdd 0 gd_clamp"]
    for k, s in enumerate(me):
        ins = ["0"] + ["vdd"] * (len(s.inputs) - 1)
        lines.append(f"X{k} {' '.join(ins)} dot{k} vdd vb vcl vdd 0 {s.name}")
    meas = [f"meas tran vdot{k} find v(dot{k}) at=9.9n" for k in range(len(me))]
    deck = template("char_comb_tran.sp", title=f"dot high {corner}", ncopies=len(me), libs=c.lib_lines(),
                    temp=c.temp, includes="\n".join(f".include {x}.spice" for x in [*(s.name for s in me), *FIXTURES["me"]]),
                    copies="\n".join(lines), analysis="tran 10p 10n", measures="\n".join(meas))
    cells = [*(s.name for s in me), *FIXTURES["me"]]
    r = run_deck(f"lib_vdot_{corner}", deck, cells=cells, netlists=pex_netlists(cells),
                 need=[f"vdot{k}" for k in range(len(me))])
    v = [r[f"vdot{k}"] for k in range(len(me))]
    print(f"{corner}: dot high per ME slice {', '.join(f'{x:.4f}' for x in v)} V")
    return round(sum(v) / len(v), 3)


# --- one deck: every table point of one arc ----------------------------------------------------
@dataclass
class Arc:
    """Measured tables of one related input (index [slew][load]), SI units."""
    related: str
    slews: tuple[float, ...]       # ns
    loads: tuple[float, ...]       # pF
    cell_rise: np.ndarray = None
    cell_fall: np.ndarray = None
    rise_transition: np.ndarray = None
    fall_transition: np.ndarray = None
    rise_energy: np.ndarray = None   # internal energy, output rising (J)
    fall_energy: np.ndarray = None
    cap_rise: float = 0.0            # input pin (F)
    cap_fall: float = 0.0


def _levels(spec: CellSpec, vdd: float, vdot: float) -> tuple[float, float]:
    """(input swing, output swing) in V."""
    return (vdot if spec.in_dot else vdd), (vdot if spec.out_dot else vdd)


def _timing(spec: CellSpec, slews: tuple[float, ...]) -> tuple[float, float, float]:
    ramp_max = max(slews) * 1e-9 / SLEW_SPAN
    t2 = T1 + ramp_max + SETTLE[spec.kind]
    return T1, t2, t2 + ramp_max + SETTLE[spec.kind]


def copy_netlist(spec: CellSpec, k: int, related: str, slew_ns: float, load_pf: float, vdd: float,
                 vdot: float, t1: float, t2: float, selected: bool | None = None) -> str:
    """Copy k: its fixture, the cell, its input source and load. The related input starts in
    the state that deselects (ME, CMOS: low; wldrv: dot high), so edge 1 makes the output fall
    for the NANDs and rise for the drivers. selected True/False: a DC input in that state instead."""
    vin, _ = _levels(spec, vdd, vdot)
    ramp = slew_ns * 1e-9 / SLEW_SPAN
    lo, hi = (vin, 0.0) if spec.in_dot else (0.0, vin)
    if selected is None:
        src = (f"Vin_{k} in_{k} 0 pwl(0 {lo:g} {t1:.6g} {lo:g} {t1 + ramp:.6g} {hi:g} "
               f"{t2:.6g} {hi:g} {t2 + ramp:.6g} {lo:g})")
    else:
        src = f"Vin_{k} in_{k} 0 {hi if selected else lo:g}"
    nets = {p: (f"in_{k}" if p == related else "vddf") for p in spec.inputs}
    lines = [f"* copy {k}: {related} transition {slew_ns} ns, load {load_pf} pF", src,
             f"Vdd_{k} vdd_{k} 0 {vdd}", f"CL_{k} out_{k} 0 {load_pf}p"]
    if spec.kind == "me":
        lines += [f"Vcc_{k} vcc_{k} 0 {vdd}", f"IREF_{k} vddf iref_{k} {IREF:g}",
                  f"XF_{k} iref_{k} vddf vb_{k} vddf 0 gd_febias", f"XC_{k} vcl_{k} vddf 0 gd_clamp",
                  f"X_{k} {' '.join(nets[p] for p in spec.inputs)} out_{k} vcc_{k} vb_{k} vcl_{k} vdd_{k} 0 {spec.name}"]
    elif spec.kind == "wldrv":
        lines += [f"IREF_{k} vddf iref_{k} {IREF:g}", f"XF_{k} iref_{k} vddf vb_{k} vddf 0 gd_febias",
                  f"XV_{k} vb_{k} vg_{k} vddf vcl_{k} vddf 0 gd_vgref",
                  f"X_{k} in_{k} vg_{k} out_{k} vdd_{k} 0 {spec.name}"]
    else:
        lines.append(f"X_{k} {' '.join(nets[p] for p in spec.inputs)} out_{k} vdd_{k} 0 {spec.name}")
    return "\n".join(lines)


def copy_measures(spec: CellSpec, k: int, vdd: float, vdot: float, t1: float, t2: float,
                  tstop: float, ramp: float) -> str:
    vin, vout = _levels(spec, vdd, vdot)
    # edge 1: input falls for the drivers (dot selected), rises for the NANDs; output the opposite
    in1, out1 = ("fall", "rise") if spec.in_dot else ("rise", "fall")
    in2, out2 = out1, in1
    lo, hi = vout * SLEW_LO / 100, vout * SLEW_HI / 100
    m = []
    for e, (ti, di, do) in enumerate(((t1, in1, out1), (t2, in2, out2)), 1):
        td = ti - 1e-12
        m.append(f"meas tran d{e}_{k} trig v(in_{k}) val={vin * DELAY_PCT / 100:.6g} {di}=1 td={td:.6g} "
                 f"targ v(out_{k}) val={vout * DELAY_PCT / 100:.6g} {do}=1 td={td:.6g}")
        a, b = (lo, hi) if do == "rise" else (hi, lo)
        m.append(f"meas tran s{e}_{k} trig v(out_{k}) val={a:.6g} {do}=1 td={td:.6g} "
                 f"targ v(out_{k}) val={b:.6g} {do}=1 td={td:.6g}")
    p = f"-({vdd}*i(vdd_{k})" + (f" + {vdd}*i(vcc_{k}))" if spec.kind == "me" else ")")
    m.append(f"let p_{k} = {p}")
    m += [f"meas tran ps0_{k} avg p_{k} from={t1 - QUIET:.6g} to={t1 - 1e-12:.6g}",
          f"meas tran ps1_{k} avg p_{k} from={t2 - QUIET:.6g} to={t2 - 1e-12:.6g}",
          f"meas tran ps2_{k} avg p_{k} from={tstop - QUIET:.6g} to={tstop:.6g}",
          f"meas tran e1_{k} integ p_{k} from={t1:.6g} to={t2:.6g}",
          f"meas tran e2_{k} integ p_{k} from={t2:.6g} to={tstop:.6g}",
          # input charge over the edge and a short tail, and the input's settled current after it
          f"meas tran q1_{k} integ i(vin_{k}) from={t1:.6g} to={t1 + ramp + QUIET:.6g}",
          f"meas tran q2_{k} integ i(vin_{k}) from={t2:.6g} to={t2 + ramp + QUIET:.6g}",
          f"meas tran is1_{k} avg i(vin_{k}) from={t2 - QUIET:.6g} to={t2 - 1e-12:.6g}",
          f"meas tran is2_{k} avg i(vin_{k}) from={tstop - QUIET:.6g} to={tstop:.6g}"]
    return "\n".join(m)


def arc_job(spec: CellSpec, corner: str, related: str, vdot: float) -> dict:
    sc, vdd = LIB_CORNERS[corner]
    c = CORNERS[sc]
    slews, loads = SLEWS_NS, spec.loads
    t1, t2, tstop = _timing(spec, slews)
    copies, measures = ["VF vddf 0 %g" % vdd], []
    k = 0
    for s in slews:
        for ld in loads:
            copies.append(copy_netlist(spec, k, related, s, ld, vdd, vdot, t1, t2))
            measures.append(copy_measures(spec, k, vdd, vdot, t1, t2, tstop, s * 1e-9 / SLEW_SPAN))
            k += 1
    cells = [spec.name, *FIXTURES[spec.kind]]
    deck = template("char_comb_tran.sp", title=f"{spec.name} {related} {corner}", ncopies=k,
                    libs=c.lib_lines(), temp=c.temp, includes="\n".join(f".include {x}.spice" for x in cells),
                    copies="\n\n".join(copies), analysis=f"tran 5p {tstop:.6g}", measures="\n".join(measures))
    need = [f"{n}_{i}" for i in range(k) for n in ("d1", "d2", "s1", "s2", "e1", "e2", "ps0", "ps1", "ps2",
                                                   "q1", "q2", "is1", "is2")]
    return {"run": f"lib_{spec.name}_{related}_{corner}", "deck": deck, "cells": cells,
            "netlists": pex_netlists(cells), "need": need}


def arc_from_result(spec: CellSpec, corner: str, related: str, vdot: float, r: Result) -> Arc:
    _, vdd = LIB_CORNERS[corner]
    vin, vout = _levels(spec, vdd, vdot)
    slews, loads = SLEWS_NS, spec.loads
    t1, t2, tstop = _timing(spec, slews)
    shape = (len(slews), len(loads))
    get = lambda n: np.array([r[f"{n}_{i}"] for i in range(shape[0] * shape[1])]).reshape(shape)  # noqa: E731
    d1, d2, s1, s2 = get("d1"), get("d2"), get("s1"), get("s2")
    # edge energies without the static power: that of the state before the edge up to the
    # output's 50 % crossing (input 50 % at edge + ramp / 2, plus the delay), after it that of
    # the state after (an ME slice's sink draws ~0.2 mW while deselected: over a slow input
    # ramp that is more than the edge's own energy)
    ramp = slews_ramp(slews)[:, None]
    tc1, tc2 = t1 + ramp / 2 + d1, t2 + ramp / 2 + d2
    e1 = edge_energy(get("e1"), get("ps0"), get("ps1"), t1, tc1, t2)
    e2 = edge_energy(get("e2"), get("ps1"), get("ps2"), t2, tc2, tstop)
    # the load's charge drawn from the supply on a rising output (C * swing * supply) belongs to
    # the switching power the timer adds, not to the cell's internal energy
    c_load = np.array(loads)[None, :] * 1e-12
    e_load = c_load * vout * vdd
    # input charge over each edge (and QUIET after it), the input's settled DC current taken out
    q1 = get("q1") - get("is1") * (ramp + QUIET)
    q2 = get("q2") - get("is2") * (ramp + QUIET)
    a = Arc(related, slews, loads)
    if spec.in_dot:      # edge 1: input falls, output rises
        a.cell_rise, a.rise_transition, a.rise_energy = d1, s1, e1 - e_load
        a.cell_fall, a.fall_transition, a.fall_energy = d2, s2, e2
        q_rise_in, q_fall_in = q2, q1
    else:                # edge 1: input rises, output falls
        a.cell_fall, a.fall_transition, a.fall_energy = d1, s1, e1
        a.cell_rise, a.rise_transition, a.rise_energy = d2, s2, e2 - e_load
        q_rise_in, q_fall_in = q1, q2
    # input capacitance: the charge the source delivers over the edge at the fastest transition
    # and lightest load (the charge of a slower edge mixes in the stage's own switching), / swing
    a.cap_rise = abs(float(q_rise_in[0, 0])) / vin
    a.cap_fall = abs(float(q_fall_in[0, 0])) / vin
    return a


def slews_ramp(slews) -> np.ndarray:
    return np.array(slews) * 1e-9 / SLEW_SPAN


def static_power(cells: list[str], corner: str, vdot: float) -> dict[str, dict[str, float]]:
    """Settled power (W) from the cell's own supplies (VDD; ME: VDD + VCC) in the deselected and
    selected states, by operating point (a transient's tail is too noisy for pW leakage)."""
    sc, vdd = LIB_CORNERS[corner]
    c = CORNERS[sc]
    copies, meas, keys = [f"VF vddf 0 {vdd:g}"], [], []
    for cell in cells:
        spec = SPECS[cell]
        for state in ("before", "after"):
            k = len(keys)
            copies.append(copy_netlist(spec, k, spec.inputs[0], SLEWS_NS[0], spec.loads[0], vdd, vdot, 0, 0,
                                       selected=state == "after"))
            p = f"-({vdd}*i(vdd_{k})" + (f" + {vdd}*i(vcc_{k}))" if spec.kind == "me" else ")")
            meas += [f"let p_{k} = {p}", f'echo "pst_{k} = $&p_{k}"']
            keys.append((cell, state))
    used = sorted({x for cell in cells for x in (cell, *FIXTURES[SPECS[cell].kind])})
    deck = template("char_comb_tran.sp", title=f"static power {corner}", ncopies=len(keys), libs=c.lib_lines(),
                    temp=c.temp, includes="\n".join(f".include {x}.spice" for x in used),
                    copies="\n\n".join(copies), analysis="op", measures="\n".join(meas))
    r = run_deck(f"lib_static_{'_'.join(cells) if len(cells) == 1 else 'all'}_{corner}", deck, cells=used, netlists=pex_netlists(used),
                 need=[f"pst_{k}" for k in range(len(keys))])
    out: dict[str, dict[str, float]] = {c_: {} for c_ in cells}
    for k, (cell, state) in enumerate(keys):
        out[cell][state] = r[f"pst_{k}"]
    return out


def characterize(cells: list[str], corner: str, vdot: float, workers: int = 3) -> dict[str, list[Arc]]:
    """Every arc of every cell at one corner, in parallel decks (<= workers ngspice at once)."""
    jobs, keys = [], []
    for cell in cells:
        spec = SPECS[cell]
        for rel in spec.inputs:
            jobs.append(arc_job(spec, corner, rel, vdot))
            keys.append((cell, rel))
    t0 = time.time()

    def timed(job: dict) -> tuple[Result, float]:
        ts = time.time()
        return run_deck(**job), time.time() - ts

    # biggest netlists first, so the pool does not end on one long deck
    order = sorted(range(len(jobs)), key=lambda n: -jobs[n]["netlists"][keys[n][0]].stat().st_size)
    with ThreadPoolExecutor(workers) as ex:      # threads only wait on ngspice processes
        done = dict(zip(order, ex.map(timed, [jobs[n] for n in order])))
    results = [done[n] for n in range(len(jobs))]
    out: dict[str, list[Arc]] = {c: [] for c in cells}
    for (cell, rel), (r, secs) in zip(keys, results):
        out[cell].append(arc_from_result(SPECS[cell], corner, rel, vdot, r))
        DECK_SECONDS[(cell, corner)] = DECK_SECONDS.get((cell, corner), 0.0) + secs
    print(f"{corner}: {len(jobs)} decks in {time.time() - t0:.0f} s wall")
    return out


# --- Liberty groups --------------------------------------------------------------------------
def _table(name: str, template_name: str, slews, loads, values: np.ndarray) -> Group:
    g = Group(name, [template_name])
    g.attributes.append(Attribute("index_1", [EscapedString(numbers(slews, f"{name} index_1"))]))
    g.attributes.append(Attribute("index_2", [EscapedString(numbers(loads, f"{name} index_2"))]))
    g.attributes.append(Attribute("values", [EscapedString(numbers(row, f"{name} values row {i}"))
                                             for i, row in enumerate(values)]))
    return g


def _attrs(g: Group, **kv) -> Group:
    for k, v in kv.items():
        g.attributes.append(Attribute(k, v))
    return g


def _area(cell: str) -> float:
    from guidedot.tile import cell_size

    w, h = cell_size(cell)
    return round(w * h, 4)


def _esc(s: str) -> EscapedString:
    return EscapedString(s)


def cell_group(spec: CellSpec, arcs: list[Arc], static: dict[str, float], vdot: float, area: float) -> Group:
    """The cell's group; a number that is not finite is refused naming the cell and the table."""
    try:
        return _cell_group(spec, arcs, static, vdot, area)
    except LibertyValueError as e:
        raise LibertyValueError(f"{spec.name}: {e}") from None


def _cell_group(spec: CellSpec, arcs: list[Arc], static: dict[str, float], vdot: float, area: float) -> Group:
    ns, pf, pj, pw = 1e9, 1e12, 1e12, 1e12
    g = Group("cell", [spec.name])
    _attrs(g, area=fmt(area))
    pgs = [("VDD", "primary_power"), ("VSS", "primary_ground")]
    if spec.kind == "me":
        pgs.insert(1, ("VCC", "primary_power"))
    for pin, typ in pgs:
        g.groups.append(_attrs(Group("pg_pin", [pin]), pg_type=typ, voltage_name=pin))
    # static power: deselected and selected states (ME: VCC's sink current is in it)
    # the state before the first edge: related input low (dot high); after: all inputs high (dot low)
    if spec.in_dot:
        w_before, w_after = "DOT", "!DOT"
    else:
        w_after = "&".join(spec.inputs)
        w_before = f"!({w_after})" if len(spec.inputs) > 1 else f"!{w_after}"
    _attrs(g, cell_leakage_power=fmt(static[spec.idle] * pw))
    for when, p in ((w_before, static["before"]), (w_after, static["after"])):
        g.groups.append(_attrs(Group("leakage_power", []), value=fmt(p * pw), when=_esc(when)))
    for a in arcs:
        pin = Group("pin", [a.related])
        _attrs(pin, direction="input", related_power_pin="VDD", related_ground_pin="VSS",
               capacitance=fmt((a.cap_rise + a.cap_fall) / 2 * pf),
               rise_capacitance=fmt(a.cap_rise * pf), fall_capacitance=fmt(a.cap_fall * pf))
        if spec.in_dot:
            _attrs(pin, input_signal_level="VDOT")
        g.groups.append(pin)
    for bias in {"me": ("VB", "VCL"), "wldrv": ("VG",), "cmos": ()}[spec.kind]:
        # analog bias (gd_febias VB, gd_clamp VCL, gd_vgref VG): static, not timed
        g.groups.append(_attrs(Group("pin", [bias]), direction="input", is_analog="true"))
    out = Group("pin", [spec.output])
    _attrs(out, direction="output", function=_esc(spec.function),
           related_power_pin="VCC" if spec.kind == "me" else "VDD", related_ground_pin="VSS",
           max_capacitance=fmt(max(spec.loads)), max_transition=fmt(max(SLEWS_NS)))
    if spec.out_dot:
        _attrs(out, output_signal_level="VDOT")
    tmpl = f"delay_{len(SLEWS_NS)}x{len(spec.loads)}_{'wl' if spec.loads == LOADS_WL_PF else 'dot'}"
    ptmpl = "energy" + tmpl[5:]
    for a in arcs:
        t = _attrs(Group("timing", []), related_pin=_esc(a.related), timing_sense="negative_unate",
                   timing_type="combinational")
        for name, arr in (("cell_rise", a.cell_rise), ("rise_transition", a.rise_transition),
                          ("cell_fall", a.cell_fall), ("fall_transition", a.fall_transition)):
            t.groups.append(_table(name, tmpl, a.slews, a.loads, arr * ns))
        out.groups.append(t)
    for a in arcs:
        p = _attrs(Group("internal_power", []), related_pin=_esc(a.related))
        p.groups.append(_table("rise_power", ptmpl, a.slews, a.loads, a.rise_energy * pj))
        p.groups.append(_table("fall_power", ptmpl, a.slews, a.loads, a.fall_energy * pj))
        out.groups.append(p)
    g.groups.append(out)
    return g


def library(corner: str, cells: dict[str, Group], vdot: float, extra_templates: list[Group] = ()) -> Group:
    sc, vdd = LIB_CORNERS[corner]
    temp = CORNERS[sc].temp
    lib = Group("library", [f"{LIB_NAME}_{corner}"])
    _attrs(lib,
           comment=_esc(
               f'guidedot-rom logic cells, characterized in ngspice on kpex netlists (guidedot/views/liberty.py). '
               f"Corner {corner}: {CORNERS[sc].mos}/{CORNERS[sc].hbt}, {temp:g} C, VDD {vdd:g} V; read-path "
               f"supply VCC = VDD = {vdd:g} V (as the decoder benches); ME bias: gd_febias IREF {IREF * 1e6:g} uA "
               "enabled (VB), gd_clamp (VCL), gd_vgref (VG). voltage_map VDOT = measured dot high at this "
               "corner (mean over the ME slices, one input low); DOT pins use input/output_signal_level VDOT, "
               "so DOT thresholds are % of the dot swing 0..VDOT. Leakage: settled power from VDD and VCC "
               "(ME: the enabled sink's VCC current) per state; cell_leakage_power = the deselected (idle row) state. "
               "Internal power: supply energy per edge without the static power (that of the state before "
               "the output's 50 % crossing, then that of the state after), "
               'minus C_load * swing * supply on output rising edges.'),
           revision=_esc(f"inputs {inputs_digest(corner)}"),
           delay_model="table_lookup", time_unit=_esc("1ns"), voltage_unit=_esc("1V"),
           current_unit=_esc("1uA"), leakage_power_unit=_esc("1pW"), pulling_resistance_unit=_esc("1kohm"))
    lib.attributes.append(Attribute("capacitive_load_unit", [1, "pf"]))
    _attrs(lib, input_threshold_pct_rise=fmt(DELAY_PCT), input_threshold_pct_fall=fmt(DELAY_PCT),
           output_threshold_pct_rise=fmt(DELAY_PCT), output_threshold_pct_fall=fmt(DELAY_PCT),
           slew_lower_threshold_pct_rise=fmt(SLEW_LO), slew_lower_threshold_pct_fall=fmt(SLEW_LO),
           slew_upper_threshold_pct_rise=fmt(SLEW_HI), slew_upper_threshold_pct_fall=fmt(SLEW_HI),
           slew_derate_from_library="1", nom_process="1", nom_temperature=fmt(temp), nom_voltage=fmt(vdd),
           default_operating_conditions=corner)
    for name, v in (("VDD", vdd), ("VCC", vdd), ("VSS", 0.0), ("VDOT", vdot)):
        lib.attributes.append(Attribute("voltage_map", [name, fmt(v)]))
    lib.groups.append(_attrs(Group("operating_conditions", [corner]), process="1", temperature=fmt(temp),
                             voltage=fmt(vdd)))
    for kind, loads in (("dot", LOADS_DOT_PF), ("wl", LOADS_WL_PF)):
        for head, grp in (("delay", "lu_table_template"), ("energy", "power_lut_template")):
            t = Group(grp, [f"{head}_{len(SLEWS_NS)}x{len(loads)}_{kind}"])
            _attrs(t, variable_1="input_net_transition", variable_2="total_output_net_capacitance")
            t.attributes.append(Attribute("index_1", [_esc(", ".join(fmt(s) for s in SLEWS_NS))]))
            t.attributes.append(Attribute("index_2", [_esc(", ".join(fmt(x) for x in loads))]))
            lib.groups.append(t)
    have = {(g.group_name, g.args[0]) for g in lib.groups if g.args}
    for t in extra_templates:       # the sequential cells' templates, once each
        if (t.group_name, t.args[0]) not in have:
            lib.groups.append(t)
            have.add((t.group_name, t.args[0]))
    for name in sorted(cells):
        lib.groups.append(cells[name])
    return lib


def seq_groups(corner: str) -> tuple[dict[str, Group], list[Group]]:
    """The sequential cells' groups and the table templates they name, from guidedot.views.char_seq
    (another module)."""
    t0 = time.time()
    groups = {}
    for cell in SEQ_CELLS:
        ts = time.time()
        groups[cell] = char_seq.cell_group(cell, corner)
        DECK_SECONDS[(cell, corner)] = time.time() - ts
    print(f"{corner}: sequential cells in {time.time() - t0:.0f} s")
    return groups, list(getattr(char_seq, "templates", lambda: [])())


def build(corner: str, cells: list[str] | None = None, seq: bool = True) -> tuple[Group, dict]:
    """Characterize and assemble one corner's library; returns it and the numbers for the report."""
    cells = cells or list(SPECS)
    t0 = time.time()
    vdot = vdot_at(corner)
    with ThreadPoolExecutor(2) as ex:      # threads only wait on ngspice processes
        chars = dict(zip(cells, ex.map(lambda c: comb_char(c, corner, vdot), cells)))
    arcs = {c: chars[c][0] for c in cells}
    static = {c: chars[c][1] for c in cells}
    groups = {c: cell_group(SPECS[c], arcs[c], static[c], vdot, _area(c)) for c in cells}
    templates: list[Group] = []
    if seq:
        seq_cells, templates = seq_groups(corner)
        groups.update(seq_cells)
    return library(corner, groups, vdot, templates), {"vdot": vdot, "arcs": arcs, "static": static,
                                                      "seconds": time.time() - t0}


def write(lib: Group, path: Path) -> Path:
    """Write, then parse back: a file liberty-parser cannot read is not written silently."""
    path.parent.mkdir(parents=True, exist_ok=True)
    text = str(lib) + "\n"
    parse_liberty(text)
    path.write_text(text)
    return path


def lib_path(out: Path, corner: str) -> Path:
    return out / f"{LIB_NAME}_{corner}.lib"


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--out", type=Path, default=ROOT / "views" / "lib")
    ap.add_argument("--corners", nargs="+", default=list(LIB_CORNERS), choices=list(LIB_CORNERS))
    ap.add_argument("--cells", nargs="+", choices=list(SPECS))
    ap.add_argument("--no-seq", action="store_true", help="leave out the sense amp and output latch")
    ap.add_argument("--report", type=Path, help="write the numbers (mid-point delays, time per cell) here")
    a = ap.parse_args(argv)
    t0, infos = time.time(), {}
    for corner in a.corners:
        lib, infos[corner] = build(corner, a.cells, seq=not a.no_seq)
        print(write(lib, lib_path(a.out, corner)), f"({infos[corner]['seconds']:.0f} s)")
    if a.report:
        write_report(a.report, infos, time.time() - t0)
        print(a.report)
    return 0


def write_report(path: Path, infos: dict, wall: float) -> None:
    """reports/char.md: the mid point of every combinational arc's table and the time per cell."""
    from guidedot.bench.macro_read import commit

    i, j = len(SLEWS_NS) // 2, 2
    lines = ["# Liberty characterization", "",
             f"Generated at commit {commit(path)} by `python -m guidedot.views.liberty --report` (`make lib`) "
             f"in {wall:.0f} s wall (ngspice decks <= 3 at "
             "once, kpex netlists). See the header comment of views/lib/*.lib for biasing, thresholds, "
             "leakage and internal power.", "",
             "Dot high (voltage_map VDOT): " + ", ".join(f"{c} {v['vdot']:.3f} V" for c, v in infos.items()) + ".",
             "", f"Mid point of each table: input transition {SLEWS_NS[i]} ns, load index_2[{j}] "
             f"({LOADS_DOT_PF[j]} pF on DOT / Y, {LOADS_WL_PF[j]} pF on WL). Delays in ps; first related pin "
             "(the others are in the library).", "",
             "| cell | corner | related | cell_rise | cell_fall | rise_transition | fall_transition | "
             "input cap fF | leakage (idle) uW |", "|---|---|---|---|---|---|---|---|---|"]
    for corner, info in infos.items():
        for cell, arcs in info["arcs"].items():
            a = arcs[0]
            lines.append(f"| {cell} | {corner} | {a.related} | {a.cell_rise[i, j] * 1e12:.0f} | "
                         f"{a.cell_fall[i, j] * 1e12:.0f} | {a.rise_transition[i, j] * 1e12:.0f} | "
                         f"{a.fall_transition[i, j] * 1e12:.0f} | {(a.cap_rise + a.cap_fall) / 2 * 1e15:.2f} | "
                         f"{info['static'][cell][SPECS[cell].idle] * 1e6:.4g} |")
    lines += ["", "## Characterization time per cell", "",
              "Summed wall time of the cell's ngspice decks (one per related input and corner; up to 3 run "
              "at once, so the total wall time is about a third of the sum).", "",
              "| cell | " + " | ".join(infos) + " |", "|---|" + "---|" * len(infos)]
    cells = sorted({c for (c, _) in DECK_SECONDS})
    for cell in cells:
        lines.append(f"| {cell} | " + " | ".join(f"{DECK_SECONDS.get((cell, k), 0):.0f} s" for k in infos) + " |")
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")


if __name__ == "__main__":
    # run from the imported module, so results kept in build/memo name its classes, not __main__'s
    from guidedot.views import liberty

    sys.exit(liberty.main())
