"""Liberty characterization of the clocked / sequential read-path cells: gd_senseamp and
gd_outlatch, in ngspice on their kpex netlists (build/pex/<cell>.spice).

    python -m guidedot.views.char_seq [--cells ...] [--corners ...]     # prints the groups and numbers

guidedot.views.liberty imports `cell_group(cell, corner)` (a complete `cell (...) {...}` group) and
`templates()` (the lu_table_templates those groups name; the library must hold them).
Units as the kit's sg13g2_stdcell libraries: ns, pF, pW; delays at 50 %, transitions 20-80 %.

gd_senseamp as a Liberty cell
  SAE is the clock. While SAE is low both outputs are precharged low (Q = QB = 0); on SAE rising
  the StrongARM latch decides and one of Q / QB rises; on SAE falling it rises back to precharge and
  that output falls. Liberty's ff cannot say "return to zero", so the cell is an ff clocked on SAE
  with next_state "!DL" (Q = IQ, QB = IQN) and the timing carries the truth: Q and QB each have a
  rising_edge arc (cell_rise / rise_transition: the decision) and a falling_edge arc (cell_fall /
  fall_transition: the precharge), indexed SAE transition x output load.
  DL is analog; it is abstracted as data: DL at the precharge level VDD is logic 1 (blank bit:
  Q = 0, QB = 1), DL pulled down by the array's bitline swing BL_SWING = 0.5 V is logic 0 (Q = 1).
  REF = VDD - BL_SWING / 2 (0.95 V at typ, 0.83 V at slow). DL's transition is the 20-80 % time of
  its 0.5 V swing.
  Setup / hold of DL against SAE rising (index_1 DL transition, index_2 SAE transition), with the
  time measured from DL's 50 % point (= REF) to SAE's 50 % point:
    setup: DL moves from the old to the new level d before SAE; hold: DL holds the old level and
    leaves it d after SAE. A copy passes when the output that the wanted level selects crosses
    VDD / 2 no later than SAE 50 % + 1.1 x the clock-to-Q of a copy whose DL sits at the wanted
    level all along (10 % push-out), ends at >= 90 % VDD and the other output at <= 10 % VDD.
    fall_constraint: DL falling (to logic 0) / setup, or DL falling away from logic 1 / hold;
    rise_constraint: the same with DL rising. Q and QB load C_CON each.
  The constraint is the smallest d for which that copy and every larger d pass, found by a two-round
  k-ary search (SEARCH_N copies per search and round, the three SAE transitions of one kind and
  DL transition in one deck): round 1 over a bracket, round 2 inside the bracketing
  step, so the resolution is bracket / ((SEARCH_N - 1) (SEARCH_N + 1)); the value written is the
  passing end (pessimistic by at most one step).
  min_pulse_width (high) of SAE: the shortest SAE high time (50 %-50 %) after which the decided
  output has reached 90 % of VDD, at the SAE transition MPW_SLEW_NS.
  Pin capacitance: charge from the pin's source over its edge / swing (SAE 0..VDD; DL and REF over
  the 0.5 V data-line range with SAE low). Leakage: settled VDD power of the three static states.
  Internal power (pJ) on Q and QB, related SAE, on the delay tables' index: rise_power = the SAE
  rising edge (decision, that output rises), fall_power = the SAE falling edge (precharge, it
  falls); a read cycle costs the rise_power and the fall_power of the output that decided.
gd_outlatch as a Liberty cell
  statetable ("S R", "IQ"): S high sets, R high (S low) resets, both low hold; S and R both high
  gives DOUT = 1 (S wins: QIB = NOR(S, .) = 0). DOUT: state_function / internal_node IQ. Arcs:
  S -> DOUT rising (combinational, positive_unate), R -> DOUT falling (combinational,
  negative_unate), indexed input transition x DOUT load. (A latch group with preset / clear only
  reads, but OpenSTA then propagates no path SAE -> Q -> DOUT, even with
  sta_preset_clr_arcs_enabled; with combinational arcs it times SAE -> Q/QB -> DOUT.)
  min_pulse_width (high) of S and R: the shortest pulse after which DOUT settles at the new value
  (>= 90 % / <= 10 % VDD) at the end of the run, at input transition MPW_SLEW_NS.
  Internal power (pJ) on DOUT: related S rise_power (set), related R fall_power (reset), input
  transition x DOUT load; the energy of S / R falling (no output change) is not tabled.
Internal energy is measured as guidedot.views.liberty does (internal_energy): each copy has its own VDD
source; supply energy from the input edge's ramp start to the next edge's, minus the settled power
(QUIET before each window end) of the state before / after the output's 50 % crossing, minus
C_load * VDD * VDD on rising outputs.
"""
from __future__ import annotations

import argparse
import math
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path
from typing import Callable

import numpy as np
from liberty.types import Attribute, EscapedString, Group

from guidedot.cache import memo, pex_netlist
from guidedot.bench.spice import CORNERS, Result, SpiceError, run_deck, template

ROOT = Path(__file__).resolve().parents[2]
QUIET = 0.3e-9                     # window for settled static values before an edge / the end

# Library corner -> (spice corner, VDD); the same names and supplies as guidedot.views.liberty.
LIB_CORNERS = {"typ_1p20V_25C": ("typ", 1.2), "slow_1p08V_125C": ("slow", 1.08)}
SEQ_CELLS = ("gd_senseamp", "gd_outlatch")

SLEW_SPAN = 0.6                      # 20-80 %: a linear ramp of full length r has a slew 0.6 r
BL_SWING = 0.5                       # data-line swing at SAE (guidedot.bench.periph)
DIGITS = 5                           # significant digits of every number written
WORKERS = 3                          # parallel ngspice jobs (shared machine)
SEARCH_N = 10                        # copies per search and round

# Table indices (ns, pF). SAE comes from a clock buffer in the column periphery: 20..400 ps.
# Q / QB drive one gd_outlatch input (~1 fF) and the wire to it; up to ~10x that.
SA_SLEWS = (0.02, 0.05, 0.1, 0.2, 0.4)
SA_LOADS = (0.001, 0.002, 0.004, 0.008, 0.016)
# Constraints: DL transition (the bitline discharge is slow: 50..600 ps for the 0.5 V swing)
# x SAE transition.
CON_DL_SLEWS = (0.05, 0.2, 0.6)
CON_SAE_SLEWS = (0.02, 0.1, 0.4)
C_CON = 0.002                        # Q / QB load in the constraint and pulse-width decks (pF)
MPW_SLEW_NS = 0.05
# gd_outlatch: S / R are the sense amp's Q / QB (its transitions: ~20..150 ps); DOUT drives the
# macro's output (a buffer or a flop input and wire).
OL_SLEWS = (0.01, 0.025, 0.05, 0.1, 0.2)
OL_LOADS = (0.001, 0.003, 0.008, 0.02, 0.05)

TSTEP = 5e-12                         # also the largest step (ngspice: tmax = tstep); 1 ps hit
#                                       "timestep too small" on PWL breakpoints


class CharError(RuntimeError):
    """A characterization that cannot give a meaningful number (wrong function, no bracket)."""


# --- netlists -------------------------------------------------------------------------------
def edge_energy(e_win, p_before, p_after, t0, t_cross, t1):
    """Supply energy of an edge over [t0, t1] without the static power: that of the state before
    up to the output's 50 % crossing t_cross, then that of the state after (an ME slice's sink
    draws ~0.2 mW while deselected: over a slow input ramp that is more than the edge's own
    energy). The load's C * swing * supply on a rising output is taken off by the caller."""
    return e_win - p_before * (t_cross - t0) - p_after * (t1 - t_cross)



# --- waveforms ------------------------------------------------------------------------------
def _full(slew_ns: float) -> float:
    return slew_ns * 1e-9 / SLEW_SPAN


def _pwl(pts: list[tuple[float, float]]) -> str:
    """PWL from (t, v) points in time order; points before t = 0 are cut at 0 by interpolation."""
    out: list[tuple[float, float]] = []
    for i, (t, v) in enumerate(pts):
        if t < 0:
            if i + 1 < len(pts) and pts[i + 1][0] > 0:
                t1, v1 = pts[i + 1]
                out.append((0.0, v + (v1 - v) * (0 - t) / (t1 - t)))
            continue
        out.append((t, v))
    if not out or out[0][0] > 0:
        out.insert(0, (0.0, pts[0][1] if pts[0][0] >= 0 else out[0][1]))
    txt, last = [], -1.0
    for t, v in out:
        t = max(round(t, 15), last + 1e-15)
        txt.append(f"{t:.6g} {v:.6g}")
        last = t
    return "pwl(" + " ".join(txt) + ")"


def edges(v0: float, *steps: tuple[float, float, float]) -> str:
    """A level v0, then for each (t50, v_new, slew_ns) a linear ramp whose mid point is at t50."""
    pts = [(-1.0, v0)]
    v = v0
    for t50, vn, slew in steps:
        r = _full(slew)
        pts += [(t50 - r / 2, v), (t50 + r / 2, vn)]
        v = vn
    return _pwl(pts)


def pulse(vlo: float, vhi: float, t50: float, width: float, slew_ns: float) -> str:
    """A high pulse whose 50 % crossings are t50 and t50 + width (a triangle when it is shorter
    than its ramps, with the same slopes)."""
    r = _full(slew_ns)
    sw = vhi - vlo
    peak = vlo + sw / 2 + sw * (width / 2) / r
    if peak >= vhi:
        return _pwl([(t50 - r / 2, vlo), (t50 + r / 2, vhi), (t50 + width - r / 2, vhi), (t50 + width + r / 2, vlo)])
    return _pwl([(t50 - r / 2, vlo), (t50 + width / 2, peak), (t50 + width + r / 2, vlo)])


def _levels(corner: str) -> tuple[str, float, float, float, float]:
    """Spice corner, VDD, DL for logic 1 (precharged), DL for logic 0 (swung), REF."""
    sc, vdd = LIB_CORNERS[corner]
    return sc, vdd, vdd, vdd - BL_SWING, vdd - BL_SWING / 2


# --- decks ------------------------------------------------------------------------------------
# A deck is assembled from parts: (copies, measures, tstop) whose source, node and value names all
# carry the part's prefix, so several table rows or searches share one ngspice run (the model
# loading is most of a small deck's time).
Part = tuple[list[str], list[str], float]


def _job(cell: str, corner: str, run: str, title: str, parts: list[Part], nets) -> dict:
    sc, vdd, _, _, ref = _levels(corner)
    c = CORNERS[sc]
    copies = [f"VDD vdd 0 {vdd}"] + ([f"VREF ref 0 {ref}"] if cell == "gd_senseamp" else [])
    measures: list[str] = []
    for cp, m, _ in parts:
        copies += cp
        measures += m
    deck = template("char_seq_sa.sp" if cell == "gd_senseamp" else "char_seq_ol.sp", title=title,
                    libs=c.lib_lines(), temp=c.temp, copies="\n".join(copies), measures="\n".join(measures),
                    tstep=TSTEP, tstop=f"{max(p[2] for p in parts):.6g}")
    return dict(run=f"cs_{cell[3:]}_{sc}_{run}", deck=deck, cells=[cell], netlists=nets)


def _energy_meas(k: str, vdd: float, edges_: list[tuple[str, float, float]]) -> list[str]:
    """Copy k's supply energy (from its own source VDD<k>) over each window (name, start, end),
    and the settled power over QUIET before each start and before the last end."""
    m = [f"let pw_{k} = -{vdd:.6g} * i(vdd{k})"]
    for name, t0, t1 in edges_:
        m += [f"meas tran e{name}_{k} integ pw_{k} from={t0:.6g} to={t1:.6g}",
              f"meas tran p{name}0_{k} avg pw_{k} from={t0 - QUIET:.6g} to={t0 - 1e-12:.6g}",
              f"meas tran p{name}1_{k} avg pw_{k} from={t1 - QUIET:.6g} to={t1 - 1e-12:.6g}"]
    return m


def internal_energy(e_win: np.ndarray, p_before: np.ndarray, p_after: np.ndarray, t0: np.ndarray,
                    t_cross: np.ndarray, t1: np.ndarray, load_pf: np.ndarray, vdd: float,
                    rising: bool) -> np.ndarray:
    """Internal energy (J) of an edge as guidedot.views.liberty states it: the supply energy over
    [t0, t1] without the static power (that of the state before up to the output's 50 % crossing
    t_cross, then that of the state after), minus C_load * swing * supply on a rising output
    (that is the switching power the timer adds)."""
    e = edge_energy(e_win, p_before, p_after, t0, t_cross, t1)
    return e - load_pf * 1e-12 * vdd * vdd if rising else e


def _sa(k: str, dl: str, ref: str, sae: str, load_pf: float, vdd: str = "vdd") -> str:
    return (f"X{k} {dl} {ref} {sae} q{k} qb{k} {vdd} 0 gd_senseamp\n"
            f"CQ{k} q{k} 0 {load_pf}p\nCQB{k} qb{k} 0 {load_pf}p")


def _delay_meas(name: str, trig: str, tdir: str, tn: int, node: str, odir: str, vdd: float, td: str = "") -> list[str]:
    vh, lo, hi = vdd / 2, 0.2 * vdd, 0.8 * vdd
    a, b = (lo, hi) if odir == "rise" else (hi, lo)
    return [f"meas tran d_{name} trig v({trig}) val={vh:.6g} {tdir}={tn} targ v({node}) val={vh:.6g} {odir}=1 {td}",
            f"meas tran t_{name} trig v({node}) val={a:.6g} {odir}=1 {td} targ v({node}) val={b:.6g} {odir}=1 {td}"]


def _run_all(jobs: list[dict], workers: int) -> list[Result | Exception]:
    """run_deck over jobs; failures are returned, not raised, so the function check can speak first."""
    def one(kw):
        try:
            return run_deck(**kw)
        except SpiceError as e:
            return e
    with ThreadPoolExecutor(max(1, min(workers, len(jobs)))) as ex:
        return list(ex.map(one, jobs))


def _ok(res: list[Result | Exception]) -> list[Result]:
    for r in res:
        if isinstance(r, Exception):
            raise r
    return res  # type: ignore[return-value]


# gd_senseamp -----------------------------------------------------------------------------------
# SAE 50 % rising in the delay decks: the slowest ramp starts QUIET after t = 0 (settled power
# before the edge); the high time lets the slowest decision settle QUIET before SAE falls
SA_TR = 0.7e-9
SA_HIGH = 2.0e-9
SA_TAIL = 3.0e-9                      # after the slowest SAE fall: the precharge's tail (~0.2 uW
#                                       at 1 ns, ~0.07 uW at 3 ns) is in the edge's energy


def sa_static_job(corner: str, nets=None) -> dict:
    """Function check, pin charges and the settled VDD current of three static states."""
    _, vdd, dl1, dl0, ref = _levels(corner)
    s = MPW_SLEW_NS
    cp = [f"VDL1 dl1 0 {dl1}", f"VDL0 dl0 0 {dl0}", "VOFF off 0 0",
          f"VSAEON saeon 0 {edges(0, (0.2e-9, vdd, s))}",
          # pin charges: SAE 0 -> VDD -> 0; DL and REF over the data-line range with SAE low
          f"VSAEC saec 0 {edges(0, (1e-9, vdd, s), (3e-9, 0, s))}",
          f"VDLC dlc 0 {edges(dl1, (1e-9, dl0, s), (3e-9, dl1, s))}",
          f"VREFC refc 0 {edges(dl1, (1e-9, dl0, s), (3e-9, dl1, s))}",
          _sa("csae", "dl0", "ref", "saec", C_CON), _sa("cdl", "dlc", "ref", "off", C_CON),
          _sa("cref", "dl1", "refc", "off", C_CON)]
    # static states, own supplies: precharge (SAE low), decided 1 (DL low), decided 0 (DL high)
    for k, dl, sae in (("lpre", "dl1", "off"), ("lone", "dl0", "saeon"), ("lzero", "dl1", "saeon")):
        cp += [f"VDD{k} vdd{k} 0 {vdd}", _sa(k, dl, "ref", sae, C_CON, f"vdd{k}")]
    m = []
    for src, name in (("vsaec", "sae"), ("vdlc", "dl"), ("vrefc", "ref")):
        m += [f"meas tran qa_{name} integ i({src}) from=0.7n to=2.7n",
              f"meas tran qb_{name} integ i({src}) from=2.7n to=4.7n"]
    for k in ("lpre", "lone", "lzero"):
        m += [f"meas tran i_{k} avg i(vdd{k}) from=4n to=5n",
              f"meas tran q_{k} find v(q{k}) at=5n", f"meas tran qb_{k} find v(qb{k}) at=5n"]
    return _job("gd_senseamp", corner, "static", f"static {corner}", [(cp, m, 5e-9)], nets)


def sa_static(corner: str, r: Result) -> dict:
    """Pin capacitances (pF) and leakage (pW) from sa_static_job, after the function check."""
    _, vdd, *_ = _levels(corner)
    want = {"lpre": (0, 0), "lone": (1, 0), "lzero": (0, 1)}
    for k, (q, qb) in want.items():
        got = tuple(int(r[f"{n}_{k}"] > vdd / 2) for n in ("q", "qb"))
        full = all(r[f"{n}_{k}"] < 0.1 * vdd or r[f"{n}_{k}"] > 0.9 * vdd for n in ("q", "qb"))
        if got != (q, qb) or not full:
            raise CharError(f"gd_senseamp {corner} state {k}: Q/QB = {r[f'q_{k}']:.3f}/{r[f'qb_{k}']:.3f} V, "
                            f"want {q}/{qb} (DL low must give Q = 1): wrong polarity or no decision ({r.deck})")
    cap = {}
    for name, swing in (("sae", vdd), ("dl", BL_SWING), ("ref", BL_SWING)):
        cap[name] = (abs(r[f"qa_{name}"]) / swing * 1e12, abs(r[f"qb_{name}"]) / swing * 1e12)
    leak = {k: -r[f"i_{k}"] * vdd * 1e12 for k in want}
    return {"cap": cap, "leak": leak}


def sa_delay_part(corner: str, slew: float, p: str) -> Part:
    """One SAE transition, every load: copies {p}a_j (DL low, Q rises), {p}b_j (DL high, QB rises)."""
    _, vdd, dl1, dl0, _ = _levels(corner)
    tf = SA_TR + SA_HIGH
    cp = [f"VSAE{p} sae{p} 0 {edges(0, (SA_TR, vdd, slew), (tf, 0, slew))}"]
    m = []
    tstop = tf + _full(max(SA_SLEWS)) + SA_TAIL
    t1, t2 = SA_TR - _full(slew) / 2, tf - _full(slew) / 2         # SAE ramp starts
    for j, load in enumerate(SA_LOADS):
        # each copy on its own supply: its energy per SAE edge
        for k, dl in ((f"{p}a{j}", "dl0"), (f"{p}b{j}", "dl1")):
            cp += [f"VDD{k} vdd{k} 0 {vdd}", _sa(k, dl, "ref", f"sae{p}", load, f"vdd{k}")]
            m += _energy_meas(k, vdd, [("d", t1, t2), ("p", t2, tstop)])
        for pin, node in (("q", f"q{p}a{j}"), ("qb", f"qb{p}b{j}")):
            m += _delay_meas(f"{p}{pin}r{j}", f"sae{p}", "rise", 1, node, "rise", vdd)
            m += _delay_meas(f"{p}{pin}f{j}", f"sae{p}", "fall", 1, node, "fall", vdd)
    return cp, m, tstop


def sa_energy(corner: str, results: list[Result]) -> dict[str, np.ndarray]:
    """Internal energy tables (pJ, SAE transition x load) from sa_delay_jobs' results: Q (copies
    a, DL low) and QB (copies b) rising on the decision, falling on the precharge."""
    _, vdd, *_ = _levels(corner)
    ramp = np.array([_full(s) for s in SA_SLEWS])[:, None]
    loads = np.array(SA_LOADS)[None, :]
    tf = SA_TR + SA_HIGH
    t1, t2, tstop = SA_TR - ramp / 2, tf - ramp / 2, tf + _full(max(SA_SLEWS)) + SA_TAIL
    out = {}
    for pin, c in (("q", "a"), ("qb", "b")):
        raw = lambda n: values(results, "%s_s{i}%s{j}" % (n, c), len(SA_SLEWS), len(SA_LOADS))  # noqa: E731
        d_r = values(results, "d_s{i}" + pin + "r{j}", len(SA_SLEWS), len(SA_LOADS))
        d_f = values(results, "d_s{i}" + pin + "f{j}", len(SA_SLEWS), len(SA_LOADS))
        out[f"{pin}_rise_power"] = internal_energy(raw("ed"), raw("pd0"), raw("pd1"), t1, SA_TR + d_r, t2,
                                                   loads, vdd, True) * 1e12
        out[f"{pin}_fall_power"] = internal_energy(raw("ep"), raw("pp0"), raw("pp1"), t2, tf + d_f, tstop,
                                                   loads, vdd, False) * 1e12
    return out


def sa_delay_jobs(corner: str, nets=None, decks: int = 2) -> list[dict]:
    _, _, dl1, dl0, _ = _levels(corner)
    rows = [(i, s) for i, s in enumerate(SA_SLEWS)]
    out = []
    for d in range(decks):
        part = [(cp, m, t) for i, s in rows[d::decks] for cp, m, t in [sa_delay_part(corner, s, f"s{i}")]]
        part[0][0][:0] = [f"VDL1 dl1 0 {dl1}", f"VDL0 dl0 0 {dl0}"]
        out.append(_job("gd_senseamp", corner, f"delay{d}", f"delay {corner} part {d}", part, nets))
    return out


def values(results: list[Result], name: str, nrows: int, ncols: int) -> np.ndarray:
    """Rows: index_1 (prefix s<i>), columns: index_2 (suffix j), as measured, from any of the results."""
    vals: dict[str, float] = {}
    for r in results:
        vals.update(r.values)
    return np.array([[vals[name.format(i=i, j=j)] for j in range(ncols)] for i in range(nrows)])


def table(results: list[Result], name: str, nrows: int, ncols: int) -> np.ndarray:
    """values() in ns."""
    return values(results, name, nrows, ncols) * 1e9


# search decks ---------------------------------------------------------------------------------
@dataclass
class Search:
    """The smallest d in [lo, hi] from which on every candidate passes (two-round k-ary search).
    part(cands, prefix) gives the copies; passed(result, prefix, i) judges candidate i."""
    key: tuple
    lo: float
    hi: float
    part: Callable[[list[float], str], Part]
    passed: Callable[[Result, str, int], bool]
    value: float | None = None


def run_searches(cell: str, corner: str, groups: list[list[Search]], nets=None,
                 workers: int = WORKERS) -> None:
    """Each group of searches shares one deck per round."""
    cands: dict[int, list[float]] = {}

    def jobs(tag: str) -> list[dict]:
        out = []
        for gi, g in enumerate(groups):
            parts = [s.part(cands[id(s)], f"g{si}") for si, s in enumerate(g)]
            out.append(_job(cell, corner, f"search{gi}_{tag}", f"{tag} {' '.join(map(str, g[0].key))} ...",
                            parts, nets))
        return out

    for s in (s for g in groups for s in g):
        cands[id(s)] = list(np.round(np.linspace(s.lo, s.hi, SEARCH_N), 13))
    for g, r in zip(groups, _ok(_run_all(jobs("r1"), workers))):
        for si, s in enumerate(g):
            ok = [s.passed(r, f"g{si}", i) for i in range(SEARCH_N)]
            k = _first_of_passing_tail(ok)
            if k is None or k == 0:
                raise CharError(f"{cell} {corner} search {s.key}: no bracket in [{s.lo * 1e12:.0f}, "
                                f"{s.hi * 1e12:.0f}] ps (pass pattern {''.join('1' if x else '0' for x in ok)}; "
                                f"{r.deck})")
            c = cands[id(s)]
            s.lo, s.hi = c[k - 1], c[k]
            cands[id(s)] = list(np.round(np.linspace(s.lo, s.hi, SEARCH_N + 2)[1:-1], 13))
    for g, r in zip(groups, _ok(_run_all(jobs("r2"), workers))):
        for si, s in enumerate(g):
            ok = [s.passed(r, f"g{si}", i) for i in range(SEARCH_N)]
            k = _first_of_passing_tail(ok)
            s.value = s.hi if k is None else cands[id(s)][k]


def _first_of_passing_tail(ok: list[bool]) -> int | None:
    """Index of the first candidate from which every later one passes (None: the last fails)."""
    k = None
    for i in range(len(ok) - 1, -1, -1):
        if not ok[i]:
            break
        k = i
    return k


CON_TR = 2.0e-9                       # SAE 50 % rising in the constraint decks
CON_KINDS = ("setup_fall", "setup_rise", "hold_fall", "hold_rise")


def sa_constraint_part(corner: str, kind: str, dl_slew: float, sae_slew: float, cands: list[float], p: str) -> Part:
    """Copies {p}c{i}: DL's edge d = cands[i] before (setup) or after (hold) SAE 50 %; copy {p}ref:
    DL at the wanted level throughout. d_{p}ref = its clock-to-Q, dl{p} = the deadline."""
    _, vdd, dl1, dl0, ref = _levels(corner)
    setup = kind.startswith("setup")
    falling = kind.endswith("fall")
    old, new = (dl1, dl0) if falling else (dl0, dl1)
    wanted = new if setup else old              # the level the copy must decide on
    good = "q" if wanted == dl0 else "qb"       # DL low -> Q
    bad = "qb" if good == "q" else "q"
    cp = [f"VWANT{p} want{p} 0 {wanted}", f"VSAE{p} sae{p} 0 {edges(0, (CON_TR, vdd, sae_slew))}",
          _sa(f"{p}ref", f"want{p}", "ref", f"sae{p}", C_CON)]
    for i, d in enumerate(cands):
        t50 = CON_TR - d if setup else CON_TR + d
        cp += [f"VDL{p}_{i} dl{p}_{i} 0 {edges(old, (t50, new, dl_slew))}",
               _sa(f"{p}c{i}", f"dl{p}_{i}", "ref", f"sae{p}", C_CON)]
    tstop = CON_TR + 1.2e-9 + _full(sae_slew) + _full(dl_slew)
    vh = vdd / 2
    m = [f"meas tran d_{p}ref trig v(sae{p}) val={vh:.6g} rise=1 targ v({good}{p}ref) val={vh:.6g} rise=1",
         f"let dl{p} = {CON_TR:.6g} + 1.1 * d_{p}ref"]
    for i in range(len(cands)):
        m += [f"meas tran at_{p}_{i} find v({good}{p}c{i}) at=$&dl{p}",
              f"meas tran good_{p}_{i} find v({good}{p}c{i}) at={tstop - 10e-12:.6g}",
              f"meas tran bad_{p}_{i} find v({bad}{p}c{i}) at={tstop - 10e-12:.6g}"]
    return cp, m, tstop


def sa_constraint_job(corner: str, kind: str, dl_slew: float, sae_slew: float, cands: list[float], tag: str,
                      nets=None) -> dict:
    """One constraint point alone (prefix "g0"), e.g. for a check of the criterion."""
    return _job("gd_senseamp", corner, f"{kind}_{dl_slew:g}_{sae_slew:g}_{tag}", f"{kind} {corner}",
                [sa_constraint_part(corner, kind, dl_slew, sae_slew, cands, "g0")], nets)


def sa_constraint_passed(corner: str) -> Callable[[Result, str, int], bool]:
    _, vdd, *_ = _levels(corner)
    return lambda r, p, i: (r[f"at_{p}_{i}"] > vdd / 2 and r[f"good_{p}_{i}"] > 0.9 * vdd
                            and r[f"bad_{p}_{i}"] < 0.1 * vdd)


def sa_constraint_groups(corner: str) -> list[list[Search]]:
    """One group (deck) per constraint kind and DL transition, holding every SAE transition."""
    out = []
    for kind in CON_KINDS:
        for dl_slew in CON_DL_SLEWS:
            g = []
            for sae_slew in CON_SAE_SLEWS:
                # bracket: the decision happens within ~half of either ramp of the 50 % points
                lo, hi = -0.1e-9 - _full(sae_slew) / 2, 0.35e-9 + _full(dl_slew) / 2 + _full(sae_slew) / 4

                def part(c, p, kind=kind, a=dl_slew, b=sae_slew):
                    return sa_constraint_part(corner, kind, a, b, c, p)

                g.append(Search((kind, dl_slew, sae_slew), lo, hi, part,
                                sa_constraint_passed(corner)))
            out.append(g)
    return out


def sa_mpw_search(corner: str) -> Search:
    """Shortest SAE high pulse after which the decided output (Q, DL low) has reached 90 % VDD."""
    _, vdd, dl1, dl0, ref = _levels(corner)

    def part(cands, p):
        cp = [f"VDL0{p} dl0{p} 0 {dl0}"]
        m = []
        for i, w in enumerate(cands):
            cp += [f"VSAE{p}_{i} sae{p}_{i} 0 {pulse(0, vdd, 0.5e-9, w, MPW_SLEW_NS)}",
                   _sa(f"{p}c{i}", f"dl0{p}", "ref", f"sae{p}_{i}", C_CON)]
            m += [f"meas tran pk_{p}_{i} max v(q{p}c{i})", f"meas tran bad_{p}_{i} max v(qb{p}c{i})"]
        return cp, m, 0.5e-9 + max(cands) + 1e-9

    return Search(("mpw_sae",), 10e-12, 400e-12, part,
                  lambda r, p, i: r[f"pk_{p}_{i}"] > 0.9 * vdd and r[f"bad_{p}_{i}"] < 0.1 * vdd)


# gd_outlatch -----------------------------------------------------------------------------------
# S and R 50 % rising in the delay decks (R init at 0.3 ns); the high time lets the slowest
# output edge (0.2 ns input, 50 fF, slow) settle QUIET before the input falls (settled power)
OL_HIGH = 2.0e-9
OL_TS = 1.5e-9
OL_TR = OL_TS + OL_HIGH + 1.0e-9


def _ol(k: str, s: str, r: str, load_pf: float, vdd: str = "vdd") -> str:
    return f"X{k} {s} {r} d{k} {vdd} 0 gd_outlatch\nCD{k} d{k} 0 {load_pf}p"


def ol_static_job(corner: str, nets=None) -> dict:
    _, vdd, *_ = _levels(corner)
    s = MPW_SLEW_NS
    init = pulse(0, vdd, 0.3e-9, 0.5e-9, s)
    cp = ["VOFF off 0 0", f"VINIT init 0 {init}",
          f"VSC sc 0 {pulse(0, vdd, 1.5e-9, 1.5e-9, s)}", f"VRC rc 0 {pulse(0, vdd, 1.5e-9, 1.5e-9, s)}",
          _ol("cs", "sc", "init", C_CON), _ol("cr", "init", "rc", C_CON)]
    for k, sn, rn in (("lzero", "off", "init"), ("lone", "init", "off")):
        cp += [f"VDD{k} vdd{k} 0 {vdd}", _ol(k, sn, rn, C_CON, f"vdd{k}")]
    m = []
    for src, name in (("vsc", "s"), ("vrc", "r")):
        m += [f"meas tran qa_{name} integ i({src}) from=1.2n to=2.7n",
              f"meas tran qb_{name} integ i({src}) from=2.7n to=4.2n"]
    m += ["meas tran set_cs find v(dcs) at=2.7n", "meas tran set_cr find v(dcr) at=2.7n"]
    for k in ("lzero", "lone"):
        m += [f"meas tran i_{k} avg i(vdd{k}) from=4n to=5n", f"meas tran v_{k} find v(d{k}) at=5n"]
    return _job("gd_outlatch", corner, "static", f"static {corner}", [(cp, m, 5e-9)], nets)


def ol_static(corner: str, r: Result) -> dict:
    _, vdd, *_ = _levels(corner)
    checks = {"set_cs": 1, "set_cr": 0, "v_lzero": 0, "v_lone": 1}
    for k, want in checks.items():
        v = r[k]
        if not (v > 0.9 * vdd if want else v < 0.1 * vdd):
            raise CharError(f"gd_outlatch {corner}: {k} = {v:.3f} V, want DOUT = {want} ({r.deck})")
    cap = {n: (abs(r[f"qa_{n}"]) / vdd * 1e12, abs(r[f"qb_{n}"]) / vdd * 1e12) for n in ("s", "r")}
    leak = {k: -r[f"i_{k}"] * vdd * 1e12 for k in ("lzero", "lone")}
    return {"cap": cap, "leak": leak}


def ol_delay_part(corner: str, slew: float, p: str) -> Part:
    """R clears first; S rises at OL_TS (DOUT rises), R at OL_TR (DOUT falls); one copy per load."""
    _, vdd, *_ = _levels(corner)
    cp = [f"VS{p} s{p} 0 {pulse(0, vdd, OL_TS, OL_HIGH, slew)}",
          f"VR{p} r{p} 0 {edges(0, (0.3e-9, vdd, slew), (0.8e-9, 0, slew), (OL_TR, vdd, slew), (OL_TR + OL_HIGH, 0, slew))}"]
    m = []
    h = _full(slew) / 2
    for j, load in enumerate(OL_LOADS):
        k = f"{p}c{j}"
        cp += [f"VDD{k} vdd{k} 0 {vdd}", _ol(k, f"s{p}", f"r{p}", load, f"vdd{k}")]
        # td: the operating point may leave DOUT anywhere until the R pulse has cleared it
        m += _delay_meas(f"{p}r{j}", f"s{p}", "rise", 1, f"d{p}c{j}", "rise", vdd, "td=1n")
        m += _delay_meas(f"{p}f{j}", f"r{p}", "rise", 2, f"d{p}c{j}", "fall", vdd, f"td={OL_TS + OL_HIGH:.6g}")
        # energy of the S (R) rising edge: from its ramp start to the start of its falling ramp
        m += _energy_meas(k, vdd, [("s", OL_TS - h, OL_TS + OL_HIGH - h), ("r", OL_TR - h, OL_TR + OL_HIGH - h)])
    return cp, m, OL_TR + OL_HIGH + 1e-9


def ol_energy(corner: str, results: list[Result]) -> dict[str, np.ndarray]:
    """Internal energy tables (pJ, input transition x DOUT load): S rising sets DOUT (rise_power),
    R rising resets it (fall_power)."""
    _, vdd, *_ = _levels(corner)
    h = np.array([_full(s) for s in OL_SLEWS])[:, None] / 2
    loads = np.array(OL_LOADS)[None, :]
    shape = (len(OL_SLEWS), len(OL_LOADS))
    raw = lambda n: values(results, n + "_s{i}c{j}", *shape)  # noqa: E731
    d_r, d_f = values(results, "d_s{i}r{j}", *shape), values(results, "d_s{i}f{j}", *shape)
    return {"s_rise_power": internal_energy(raw("es"), raw("ps0"), raw("ps1"), OL_TS - h, OL_TS + d_r,
                                            OL_TS + OL_HIGH - h, loads, vdd, True) * 1e12,
            "r_fall_power": internal_energy(raw("er"), raw("pr0"), raw("pr1"), OL_TR - h, OL_TR + d_f,
                                            OL_TR + OL_HIGH - h, loads, vdd, False) * 1e12}


def ol_delay_job(corner: str, nets=None) -> dict:
    return _job("gd_outlatch", corner, "delay", f"delay {corner}",
                [ol_delay_part(corner, s, f"s{i}") for i, s in enumerate(OL_SLEWS)], nets)


def ol_mpw_search(corner: str, pin: str) -> Search:
    """Shortest S (R) pulse after which DOUT settles at 1 (0); the other pin initializes first."""
    _, vdd, *_ = _levels(corner)

    def part(cands, p):
        cp = [f"VINIT{p} init{p} 0 {pulse(0, vdd, 0.3e-9, 0.5e-9, MPW_SLEW_NS)}"]
        m = []
        tend = 1.5e-9 + max(cands) + 1.5e-9
        for i, w in enumerate(cands):
            cp.append(f"VP{p}_{i} p{p}_{i} 0 {pulse(0, vdd, 1.5e-9, w, MPW_SLEW_NS)}")
            sr = (f"p{p}_{i}", f"init{p}") if pin == "S" else (f"init{p}", f"p{p}_{i}")
            cp.append(_ol(f"{p}c{i}", *sr, C_CON))
            m.append(f"meas tran end_{p}_{i} find v(d{p}c{i}) at={tend - 0.1e-9:.6g}")
        return cp, m, tend

    if pin == "S":
        return Search(("mpw_S",), 2e-12, 200e-12, part, lambda r, p, i: r[f"end_{p}_{i}"] > 0.9 * vdd)
    return Search(("mpw_R",), 2e-12, 200e-12, part, lambda r, p, i: r[f"end_{p}_{i}"] < 0.1 * vdd)


# --- characterization ---------------------------------------------------------------------------
@dataclass
class SeqChar:
    cell: str
    corner: str
    cap: dict[str, tuple[float, float]]          # pin -> (rise, fall) pF
    leak: dict[str, float]                       # state -> pW
    tables: dict[str, np.ndarray]                # arc table name -> ns (rows index_1, cols index_2)
    constraints: dict[tuple, float]              # (kind, dl slew, sae slew) -> ns
    mpw: dict[str, float]                        # pin -> ns
    seconds: float
    energy: dict[str, np.ndarray] = field(default_factory=dict)   # <pin>_<rise|fall>_power -> pJ


def _nets(cell: str, nets) -> dict[str, Path]:
    return {cell: Path(nets[cell])} if nets and cell in nets else {cell: pex_netlist(cell)}


def characterize(cell: str, corner: str, nets=None, workers: int = WORKERS) -> SeqChar:
    """Static deck (function check first: a wrong cell gives CharError, not tables), delay decks,
    then the searches; every deck of a stage runs at once, <= workers ngspice jobs."""
    t0 = time.time()
    n = _nets(cell, nets)
    if cell == "gd_senseamp":
        res = _run_all([sa_static_job(corner, n)] + sa_delay_jobs(corner, n), workers)
        if isinstance(res[0], Exception):
            raise res[0]
        st = sa_static(corner, res[0])
        dres = _ok(res[1:])
        tables = {}
        for pin in ("q", "qb"):
            for e, a in (("r", "rise"), ("f", "fall")):
                tables[f"{pin}_cell_{a}"] = table(dres, "d_s{i}" + pin + e + "{j}", len(SA_SLEWS), len(SA_LOADS))
                tables[f"{pin}_{a}_transition"] = table(dres, "t_s{i}" + pin + e + "{j}", len(SA_SLEWS),
                                                        len(SA_LOADS))
        energy = sa_energy(corner, dres)
        groups = sa_constraint_groups(corner) + [[sa_mpw_search(corner)]]
    else:
        res = _run_all([ol_static_job(corner, n), ol_delay_job(corner, n)], workers)
        if isinstance(res[0], Exception):
            raise res[0]
        st = ol_static(corner, res[0])
        dres = _ok(res[1:])
        shape = (len(OL_SLEWS), len(OL_LOADS))
        tables = {"s_cell_rise": table(dres, "d_s{i}r{j}", *shape), "s_rise_transition": table(dres, "t_s{i}r{j}", *shape),
                  "r_cell_fall": table(dres, "d_s{i}f{j}", *shape), "r_fall_transition": table(dres, "t_s{i}f{j}", *shape)}
        energy = ol_energy(corner, dres)
        groups = [[ol_mpw_search(corner, "S"), ol_mpw_search(corner, "R")]]
    run_searches(cell, corner, groups, n, workers)
    searches = [s for g in groups for s in g]
    con = {s.key: s.value * 1e9 for s in searches if not s.key[0].startswith("mpw")}
    mpw = {s.key[0][4:]: s.value * 1e9 for s in searches if s.key[0].startswith("mpw")}
    return SeqChar(cell, corner, st["cap"], st["leak"], tables, con, mpw, time.time() - t0, energy)


# --- Liberty --------------------------------------------------------------------------------------
class LibertyValueError(ValueError):
    """A number bound for a Liberty file that is not a finite number."""


def fmt(v: float, what: str = "a value") -> str:
    """Fixed rounding: DIGITS significant digits, no exponent noise between runs (every number of
    both libraries' writers goes through here). NaN or inf is refused, naming `what`: written as
    a number it would read as a measured cell."""
    v = float(v)
    if not math.isfinite(v):
        raise LibertyValueError(f"{what} is {v!r}, not a finite number")
    if v == 0:
        return "0"
    return f"{float(f'{v:.{DIGITS}g}'):.{DIGITS}g}"


def numbers(values, what: str) -> str:
    """A Liberty number list: "a, b, c", every one through fmt (what[k] names a refused one)."""
    return ", ".join(fmt(x, f"{what}[{k}]") for k, x in enumerate(values))


def _esc(s: str) -> EscapedString:
    return EscapedString(s)


def _q(s: str) -> EscapedString:
    """A quoted Liberty string (EscapedString prints its own quotes)."""
    return EscapedString(s)


def _attrs(g: Group, **kv) -> Group:
    for k, v in kv.items():
        g.attributes.append(Attribute(k, v))
    return g


def _table(name: str, tmpl: str, idx1, idx2, values: np.ndarray | None) -> Group:
    g = Group(name, [tmpl])
    g.attributes.append(Attribute("index_1", [_esc(numbers(idx1, f"{name} index_1"))]))
    if idx2 is not None:
        g.attributes.append(Attribute("index_2", [_esc(numbers(idx2, f"{name} index_2"))]))
    g.attributes.append(Attribute("values", [_esc(numbers(row, f"{name} values row {i}"))
                                             for i, row in enumerate(np.atleast_2d(values))]))
    return g


def _scalar(name: str, v: float) -> Group:
    return _attrs(Group(name, ["scalar"]), values=[_esc(fmt(v, name))])


T_SA = f"gd_seq_delay_{len(SA_SLEWS)}x{len(SA_LOADS)}_sa"
T_OL = f"gd_seq_delay_{len(OL_SLEWS)}x{len(OL_LOADS)}_ol"
T_CON = f"gd_seq_constraint_{len(CON_DL_SLEWS)}x{len(CON_SAE_SLEWS)}"
P_SA = f"gd_seq_energy_{len(SA_SLEWS)}x{len(SA_LOADS)}_sa"
P_OL = f"gd_seq_energy_{len(OL_SLEWS)}x{len(OL_LOADS)}_ol"


def templates() -> list[Group]:
    """The lu_table_templates the sequential groups name (guidedot.views.liberty adds them to the library)."""
    out = []
    for kind, name, i1, i2 in (("lu_table_template", T_SA, SA_SLEWS, SA_LOADS),
                               ("lu_table_template", T_OL, OL_SLEWS, OL_LOADS),
                               ("power_lut_template", P_SA, SA_SLEWS, SA_LOADS),
                               ("power_lut_template", P_OL, OL_SLEWS, OL_LOADS)):
        t = _attrs(Group(kind, [name]), variable_1="input_net_transition",
                   variable_2="total_output_net_capacitance")
        t.attributes += [Attribute("index_1", [_esc(", ".join(fmt(x) for x in i1))]),
                         Attribute("index_2", [_esc(", ".join(fmt(x) for x in i2))])]
        out.append(t)
    t = _attrs(Group("lu_table_template", [T_CON]), variable_1="constrained_pin_transition",
               variable_2="related_pin_transition")
    t.attributes += [Attribute("index_1", [_esc(", ".join(fmt(x) for x in CON_DL_SLEWS))]),
                     Attribute("index_2", [_esc(", ".join(fmt(x) for x in CON_SAE_SLEWS))])]
    out.append(t)
    return out


def _pg(g: Group) -> None:
    for pin, typ in (("VDD", "primary_power"), ("VSS", "primary_ground")):
        g.groups.append(_attrs(Group("pg_pin", [pin]), pg_type=typ, voltage_name=pin))


def _in_pin(name: str, cap: tuple[float, float], max_tr: float, **extra) -> Group:
    p = _attrs(Group("pin", [name]), direction="input", related_power_pin="VDD", related_ground_pin="VSS",
               capacitance=fmt(sum(cap) / 2), rise_capacitance=fmt(cap[0]), fall_capacitance=fmt(cap[1]),
               max_transition=fmt(max_tr))
    return _attrs(p, **extra)


def _leak(g: Group, states: list[tuple[str, float]], cell_value: float) -> None:
    _attrs(g, cell_leakage_power=fmt(cell_value))
    for when, v in states:
        g.groups.append(_attrs(Group("leakage_power", []), value=fmt(v), when=_q(when)))


def group_from(ch: SeqChar, area: float | None = None) -> Group:
    try:
        return _group_from(ch, area)
    except LibertyValueError as e:
        raise LibertyValueError(f"{ch.cell} at {ch.corner}: {e}") from None


def _group_from(ch: SeqChar, area: float | None = None) -> Group:
    g = Group("cell", [ch.cell])
    if area is not None:
        _attrs(g, area=fmt(area))
    _pg(g)
    if ch.cell == "gd_senseamp":
        _leak(g, [("!SAE", ch.leak["lpre"]), ("SAE&Q", ch.leak["lone"]), ("SAE&QB", ch.leak["lzero"])],
              float(np.mean(list(ch.leak.values()))))
        g.groups.append(_attrs(Group("ff", ["IQ", "IQN"]), clocked_on=_q("SAE"), next_state=_q("!DL")))
        for pin, func in (("Q", "IQ"), ("QB", "IQN")):
            p = _attrs(Group("pin", [pin]), direction="output", function=_q(func), related_power_pin="VDD",
                       related_ground_pin="VSS", max_capacitance=fmt(max(SA_LOADS)))
            k = pin.lower()
            for ttype, edge in (("rising_edge", "rise"), ("falling_edge", "fall")):
                t = _attrs(Group("timing", []), related_pin=_q("SAE"), timing_sense="non_unate", timing_type=ttype)
                t.groups.append(_table(f"cell_{edge}", T_SA, SA_SLEWS, SA_LOADS, ch.tables[f"{k}_cell_{edge}"]))
                t.groups.append(_table(f"{edge}_transition", T_SA, SA_SLEWS, SA_LOADS,
                                       ch.tables[f"{k}_{edge}_transition"]))
                p.groups.append(t)
            # energy per SAE edge: rise_power on the decision, fall_power on the precharge
            ip = _attrs(Group("internal_power", []), related_pin=_q("SAE"))
            for edge in ("rise", "fall"):
                ip.groups.append(_table(f"{edge}_power", P_SA, SA_SLEWS, SA_LOADS, ch.energy[f"{k}_{edge}_power"]))
            p.groups.append(ip)
            g.groups.append(p)
        sae = _in_pin("SAE", ch.cap["sae"], max(SA_SLEWS), clock="true")
        sae.groups.append(_attrs(Group("timing", []), related_pin=_q("SAE"), timing_type="min_pulse_width"))
        sae.groups[-1].groups.append(_scalar("rise_constraint", ch.mpw["sae"]))
        g.groups.append(sae)
        dl = _in_pin("DL", ch.cap["dl"], max(CON_DL_SLEWS), nextstate_type=_q("data"))
        for ttype in ("setup_rising", "hold_rising"):
            t = _attrs(Group("timing", []), related_pin=_q("SAE"), timing_type=ttype)
            head = ttype.split("_")[0]
            for edge in ("rise", "fall"):
                vals = np.array([[ch.constraints[(f"{head}_{edge}", a, b)] for b in CON_SAE_SLEWS]
                                 for a in CON_DL_SLEWS])
                t.groups.append(_table(f"{edge}_constraint", T_CON, CON_DL_SLEWS, CON_SAE_SLEWS, vals))
            dl.groups.append(t)
        g.groups.append(dl)
        # REF: the reference level, static (no timing)
        g.groups.append(_in_pin("REF", ch.cap["ref"], max(CON_DL_SLEWS)))
    else:
        _leak(g, [("!S&!R&!DOUT", ch.leak["lzero"]), ("!S&!R&DOUT", ch.leak["lone"])],
              float(np.mean(list(ch.leak.values()))))
        # S wins when both are high (QIB = NOR(S, QI) = 0 -> DOUT = 1); both low: hold (N)
        g.groups.append(_attrs(Group("statetable", [_q("S R"), _q("IQ")]), table=_q("H - : - : H, L H : - : L, L L : - : N")))
        out = _attrs(Group("pin", ["DOUT"]), direction="output", state_function=_q("IQ"), internal_node=_q("IQ"),
                     related_power_pin="VDD", related_ground_pin="VSS", max_capacitance=fmt(max(OL_LOADS)))
        for rel, sense, ttype, edge in (("S", "positive_unate", "combinational", "rise"),
                                        ("R", "negative_unate", "combinational", "fall")):
            t = _attrs(Group("timing", []), related_pin=_q(rel), timing_sense=sense, timing_type=ttype)
            k = rel.lower()
            t.groups.append(_table(f"cell_{edge}", T_OL, OL_SLEWS, OL_LOADS, ch.tables[f"{k}_cell_{edge}"]))
            t.groups.append(_table(f"{edge}_transition", T_OL, OL_SLEWS, OL_LOADS, ch.tables[f"{k}_{edge}_transition"]))
            out.groups.append(t)
        for rel, edge in (("S", "rise"), ("R", "fall")):
            # S only sets (DOUT rises), R only resets: one table each, as the timing arcs
            ip = _attrs(Group("internal_power", []), related_pin=_q(rel))
            ip.groups.append(_table(f"{edge}_power", P_OL, OL_SLEWS, OL_LOADS, ch.energy[f"{rel.lower()}_{edge}_power"]))
            out.groups.append(ip)
        g.groups.append(out)
        for pin in ("S", "R"):
            p = _in_pin(pin, ch.cap[pin.lower()], max(OL_SLEWS))
            t = _attrs(Group("timing", []), related_pin=_q(pin), timing_type="min_pulse_width")
            t.groups.append(_scalar("rise_constraint", ch.mpw[pin]))
            p.groups.append(t)
            g.groups.append(p)
    return g


def _values(g: Group) -> np.ndarray:
    return np.array([[float(x) for x in str(row).strip('"').split(",")] for row in g.get_attributes("values")[0]])


def _pin(g: Group, name: str) -> Group:
    return next(p for p in g.get_groups("pin") if str(p.args[0]) == name)


def _timing(p: Group, **match) -> Group:
    return next(t for t in p.get_groups("timing")
                if all(str(t[k]).strip('"') == v for k, v in match.items()))


def from_group(g: Group, corner: str) -> SeqChar:
    """The numbers of a written group (e.g. the committed library's) as a SeqChar: what
    group_from wrote, read back (values at the library's DIGITS)."""
    cell = str(g.args[0]).strip('"')
    cap = lambda p: (float(_pin(g, p)["rise_capacitance"]), float(_pin(g, p)["fall_capacitance"]))  # noqa: E731
    leak = {str(x["when"]).strip('"'): float(x["value"]) for x in g.get_groups("leakage_power")}
    mpw = lambda p: float(_values(_timing(_pin(g, p), timing_type="min_pulse_width").get_group("rise_constraint"))[0, 0])  # noqa: E731
    tables, energy, con = {}, {}, {}
    if cell == "gd_senseamp":
        for pin in ("Q", "QB"):
            k, p = pin.lower(), _pin(g, pin)
            for ttype, edge in (("rising_edge", "rise"), ("falling_edge", "fall")):
                t = _timing(p, timing_type=ttype)
                tables[f"{k}_cell_{edge}"] = _values(t.get_group(f"cell_{edge}"))
                tables[f"{k}_{edge}_transition"] = _values(t.get_group(f"{edge}_transition"))
            ip = p.get_group("internal_power")
            for edge in ("rise", "fall"):
                energy[f"{k}_{edge}_power"] = _values(ip.get_group(f"{edge}_power"))
        for ttype in ("setup_rising", "hold_rising"):
            t = _timing(_pin(g, "DL"), timing_type=ttype)
            for edge in ("rise", "fall"):
                v = _values(t.get_group(f"{edge}_constraint"))
                for i, a in enumerate(CON_DL_SLEWS):
                    for j, b in enumerate(CON_SAE_SLEWS):
                        con[(f"{ttype.split('_')[0]}_{edge}", a, b)] = float(v[i, j])
        return SeqChar(cell, corner, {"sae": cap("SAE"), "dl": cap("DL"), "ref": cap("REF")},
                       {"lpre": leak["!SAE"], "lone": leak["SAE&Q"], "lzero": leak["SAE&QB"]},
                       tables, con, {"sae": mpw("SAE")}, 0.0, energy)
    out = _pin(g, "DOUT")
    for rel, edge in (("S", "rise"), ("R", "fall")):
        k = rel.lower()
        t = _timing(out, related_pin=rel)
        tables[f"{k}_cell_{edge}"] = _values(t.get_group(f"cell_{edge}"))
        tables[f"{k}_{edge}_transition"] = _values(t.get_group(f"{edge}_transition"))
        ip = next(x for x in out.get_groups("internal_power") if str(x["related_pin"]).strip('"') == rel)
        energy[f"{k}_{edge}_power"] = _values(ip.get_group(f"{edge}_power"))
    return SeqChar(cell, corner, {"s": cap("S"), "r": cap("R")},
                   {"lzero": leak["!S&!R&!DOUT"], "lone": leak["!S&!R&DOUT"]}, tables, con,
                   {"S": mpw("S"), "R": mpw("R")}, 0.0, energy)


def _area(cell: str) -> float | None:
    try:
        from guidedot.tile import cell_size
    except ImportError:
        return None
    w, h = cell_size(cell)
    return round(w * h, 4)


def cell_group(cell: str, corner: str) -> Group:
    """A complete Liberty `cell (<cell>) {...}` group of gd_senseamp / gd_outlatch at `corner`."""
    if cell not in SEQ_CELLS or corner not in LIB_CORNERS:
        raise ValueError(f"cell_group: {cell} / {corner} not characterized here")
    return group_from(characterized(cell, corner), _area(cell))


def characterized(cell: str, corner: str) -> SeqChar:
    """characterize(cell, corner) on the cell's kpex netlist, run once for every caller."""
    sources = [Path(__file__), ROOT / "guidedot" / "bench" / "spice.py", *sorted((ROOT / "sim").glob("char_seq_*.sp"))]
    return memo(f"seq_{cell}_{corner}", [corner, *sources, pex_netlist(cell)], lambda: characterize(cell, corner))


def summary(ch: SeqChar) -> str:
    ps = 1e3
    t = ch.tables
    lines = [f"{ch.cell} {ch.corner}: {ch.seconds:.0f} s"]
    if ch.cell == "gd_senseamp":
        i, j = SA_SLEWS.index(0.05), SA_LOADS.index(0.002)
        lines.append(f"  SAE->Q rise {t['q_cell_rise'][i, j] * ps:.1f} ps, SAE->QB rise {t['qb_cell_rise'][i, j] * ps:.1f} ps, "
                     f"SAE fall->Q fall {t['q_cell_fall'][i, j] * ps:.1f} ps (SAE 50 ps, 2 fF)")
        lines.append(f"  energy (fJ) decision Q {ch.energy['q_rise_power'][i, j] * 1e3:.2f} / QB "
                     f"{ch.energy['qb_rise_power'][i, j] * 1e3:.2f}, precharge Q {ch.energy['q_fall_power'][i, j] * 1e3:.2f}"
                     f" / QB {ch.energy['qb_fall_power'][i, j] * 1e3:.2f} (SAE 50 ps, 2 fF)")
        for k, v in sorted(ch.constraints.items()):
            lines.append(f"  {k[0]:<10} DL {k[1]:g} ns SAE {k[2]:g} ns: {v * ps:7.1f} ps")
    else:
        i, j = OL_SLEWS.index(0.025), OL_LOADS.index(0.003)
        lines.append(f"  S->DOUT rise {t['s_cell_rise'][i, j] * ps:.1f} ps, R->DOUT fall {t['r_cell_fall'][i, j] * ps:.1f} ps "
                     "(25 ps, 3 fF)")
        lines.append(f"  energy (fJ) set {ch.energy['s_rise_power'][i, j] * 1e3:.2f}, "
                     f"reset {ch.energy['r_fall_power'][i, j] * 1e3:.2f} (25 ps, 3 fF)")
    lines.append("  mpw " + ", ".join(f"{k} {v * ps:.1f} ps" for k, v in ch.mpw.items()))
    lines.append("  cap (rise/fall fF) " + ", ".join(f"{k} {a * 1e3:.2f}/{b * 1e3:.2f}" for k, (a, b) in ch.cap.items()))
    lines.append("  leakage (pW) " + ", ".join(f"{k} {v:.1f}" for k, v in ch.leak.items()))
    return "\n".join(lines)


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--cells", nargs="+", default=list(SEQ_CELLS), choices=SEQ_CELLS)
    ap.add_argument("--corners", nargs="+", default=list(LIB_CORNERS), choices=list(LIB_CORNERS))
    ap.add_argument("--groups", action="store_true", help="print the Liberty groups too")
    a = ap.parse_args(argv)
    t0 = time.time()
    for corner in a.corners:
        for cell in a.cells:
            ch = characterize(cell, corner)
            print(summary(ch))
            if a.groups:
                print(group_from(ch, _area(cell)))
    print(f"total {time.time() - t0:.0f} s")
    return 0


if __name__ == "__main__":
    # run from the imported module, so results kept in build/memo name its classes, not __main__'s
    from guidedot.views import char_seq

    sys.exit(char_seq.main())
