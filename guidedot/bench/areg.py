"""Bench of gd_areg, the macro's address / chip-select register (sim/areg.sp), on its kpex
netlist at typ, slow and fast (spice.CORNERS; VDD 1.2 / 1.08 / 1.32 V). Q and QB each drive
CLOAD, an address line (8..16 ME-slice inputs and ~110 um of Metal4). CLK and D are linear ramps
of EDGE (0-100 %); every time is taken at 50 % of VDD.

function    a clock of period PERIOD captures V = 0, 0, 1, 1, 0, 1 (each value after both previous
            values). In every cycle D changes three times while CLK is high (the last change held
            over the falling edge) and twice while CLK is low, and settles on the next value
            SETTLE before the next rising edge: only rising edges may capture. Q and QB are sampled
            just before each falling and each rising edge. Clock-to-Q / -QB and the 10-90 %
            transitions of Q and QB are taken at the first captures that raise and lower Q.
retention   four decks, one phase of T_LONG each with D at the other level throughout: the
            slave holds 1 and 0 while CLK is low, the master holds 0 and 1 while CLK is high (the
            latches are static; a floating node of this cell holds for tens of microseconds).
setup_hold  bisection of the D edge against the clock edge, per captured value: a trial passes when
            Q first crosses 50 % after the edge within 1.1 x the settled clock-to-Q (D changed half
            a period ahead) and is at the captured level just before the falling edge. Setup: D
            reaches the new value s before the clock; hold: D leaves it h after the clock.
pin_caps    charge drawn from the D / CLK source over a rising and a falling edge, over VDD
            (D with CLK low: the master transparent; CLK with D low).
leakage     VDD current x VDD in the four static states (CLK 0 / 1, Q = D = 0 / 1).

`python -m guidedot.bench.areg [--out FILE] [--jobs N]` runs all of it on build/pex/gd_areg.spice
(`make areg`: the table of reports/areg.md).
"""
from __future__ import annotations

import argparse
import os
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from guidedot.bench.spice import CORNERS, SpiceError, run_deck, template
from guidedot.cache import pex_netlist

CELL = "gd_areg"
SUPPLY = {"typ": 1.2, "slow": 1.08, "fast": 1.32}     # IHP stdcell corners, as the other benches
CLOAD = 100e-15
EDGE = 50e-12
PERIOD = 2.4e-9
T0 = 1.0e-9                  # first rising edge
SETTLE = 0.25 * PERIOD       # D settled this long before each capturing edge in the function run
V = (0, 0, 1, 1, 0, 1)
T_LONG = 10e-3               # retention phases: long enough for a floating latch node to leak away
PUSH_OUT = 1.1               # setup / hold criterion: clock-to-Q within 1.1 x the settled value
EDGE_TARGET = 150e-12        # Q / QB 10-90 % into CLOAD at typ
TSTEP = "5p"
TMAX = 20e-12                # largest time step on the edges (ngspice's own default would be TSTEP)
TMAX_LONG = 10e-6            # retention decks: the step grows over the flat milliseconds
WORKERS = int(os.environ.get("SIM_JOBS", 1))   # ngspice processes of setup_hold (tests run 2 workers)


def _t(t: float) -> str:
    """A time for the deck: picoseconds stay distinct after milliseconds of retention."""
    return f"{t:.12g}"


def _ramps(v0: int, changes: list[tuple[float, int]], vdd: float) -> str:
    """PWL from level v0 (0/1) with ramps of EDGE centred on each change time."""
    pts, level = [f"0 {v0 * vdd:g}"], v0
    for tc, v in sorted(changes):
        if v != level:
            pts += [f"{_t(tc - EDGE / 2)} {level * vdd:g}", f"{_t(tc + EDGE / 2)} {v * vdd:g}"]
            level = v
    return "pwl(" + " ".join(pts) + ")"


def run(corner: str, tag: str, d: list[tuple[float, int]], clk: list[tuple[float, int]], meas: list[str],
        need: list[str], tstop: float, nets=None, d0: int = 0, tmax: float = TMAX,
        optional: list[str] = ()) -> dict[str, float]:
    c, vdd = CORNERS[corner], SUPPLY[corner]
    deck = template("areg.sp", title=f"{corner} {tag}", libs=c.lib_lines(), temp=c.temp, vdd=vdd,
                    d=_ramps(d0, d, vdd), clk=_ramps(0, clk, vdd), cload=f"{CLOAD:.4g}", tstep=TSTEP,
                    tstop=_t(tstop), tmax=f"{tmax:.4g}", meas="\n".join(meas))
    return run_deck(f"areg_{corner}_{tag}", deck, cells=[CELL], netlists=nets, need=need, optional=optional).values


def netlists() -> dict[str, Path]:
    return {CELL: pex_netlist(CELL)}


# --- function ---------------------------------------------------------------------------------
def function_plan() -> tuple[list, list, list[tuple[str, float, int]], list[tuple[str, float, int]], float]:
    """(D changes, CLK changes, samples (name, time, expected Q), captures that change Q
    (name, edge time, new Q), tstop) of the clocked sequence."""
    P = PERIOD
    d, clk, samples, changes = [], [], [], []
    for k, v in enumerate(V):
        tk = T0 + k * P
        clk += [(tk, 1), (tk + P / 2, 0)]
        nxt = V[k + 1] if k + 1 < len(V) else v
        d += [(tk + 0.15 * P, 1 - v), (tk + 0.25 * P, v), (tk + 0.35 * P, 1 - v),     # CLK high
              (tk + 0.60 * P, v), (tk + 0.65 * P, 1 - v), (tk + P - SETTLE, nxt)]     # CLK low
        samples += [(f"c{k}h", tk + 0.45 * P, v), (f"c{k}l", tk + 0.95 * P, v)]
        if k and v != V[k - 1]:
            changes.append((f"c{k}", tk, v))
    return d, clk, samples, changes, T0 + len(V) * P


def retention_plan(latch: str, v: int) -> tuple[list, list, list[tuple[str, float, int]], list, float]:
    """The same tuple for one retention phase: the slave holding v with CLK low for T_LONG after
    capturing it, or the master holding v with CLK high for T_LONG after capturing it (1 - v
    captured a cycle before); D at 1 - v throughout the phase. Sampled at its end."""
    P = PERIOD
    if latch == "slave":
        clk, d = [(T0, 1), (T0 + P / 2, 0)], [(T0 + 0.15 * P, 1 - v)]
        t_end = T0 + P / 2 + T_LONG
    else:
        t1 = T0 + P
        clk, d = [(T0, 1), (T0 + P / 2, 0), (t1, 1)], [(T0 + 0.6 * P, v), (t1 + 0.15 * P, 1 - v)]
        t_end = t1 + T_LONG
    return d, clk, [(f"{latch}{v}", t_end, v)], [], t_end + 0.05 * P


RETENTION = [(latch, v) for latch in ("slave", "master") for v in (1, 0)]


def _samples(samples) -> tuple[list[str], list[str]]:
    meas, need = [], []
    for name, ts, _ in samples:
        meas += [f"meas tran q_{name} find v(q) at={_t(ts)}", f"meas tran qb_{name} find v(qb) at={_t(ts)}"]
        need += [f"q_{name}", f"qb_{name}"]
    return meas, need


def function(corner: str, nets=None, tag: str = "") -> dict[str, float]:
    """The clocked sequence: samples q_<name> / qb_<name> (needed) and, at the first rising and
    the first falling capture of Q, ctq_r / ctqb_f / ctq_f / ctqb_r (clock-to-output) and sq_r /
    sqb_f / sq_f / sqb_r (10-90 %). A netlist whose Q never makes those edges has no timing: its
    delays are absent, and edges() refuses such a run."""
    vdd = SUPPLY[corner]
    d, clk, samples, changes, tstop = function_plan()
    meas, need = _samples(samples)
    first: dict[int, float] = {}           # captured value -> its first capture edge
    for name, tk, v in changes:
        first.setdefault(v, tk)
    timing = []
    for v, tk in first.items():
        q, qb = ("r", "f") if v else ("f", "r")
        td = f"td={_t(tk - EDGE / 2)}"
        for node, s in (("q", q), ("qb", qb)):
            kind = "rise" if s == "r" else "fall"
            lo, hi = (0.1 * vdd, 0.9 * vdd) if s == "r" else (0.9 * vdd, 0.1 * vdd)
            meas += [f"meas tran t{node}_{s} when v({node})={vdd / 2:.6g} {kind}=1 {td}",
                     f"meas tran s{node}_{s} trig v({node}) val={lo:.6g} {kind}=1 {td} "
                     f"targ v({node}) val={hi:.6g} {kind}=1 {td}"]
            timing += [f"t{node}_{s}", f"s{node}_{s}"]
    out = dict(run(corner, f"function{tag}", d, clk, meas, need, tstop, nets, optional=timing))
    for v, tk in first.items():
        for k in (("tq_r", "tqb_f") if v else ("tq_f", "tqb_r")):
            if k in out:
                out["c" + k] = out.pop(k) - tk
    return out


EDGES = ("ctq_r", "ctqb_f", "ctq_f", "ctqb_r", "sq_r", "sqb_f", "sq_f", "sqb_r")


def edges(v: dict[str, float]) -> dict[str, float]:
    """The clock-to-output and 10-90 % times of a function() run; a run without them (Q never
    made the edge) is an error, not a run without delays."""
    missing = [k for k in EDGES if k not in v]
    if missing:
        raise SpiceError(f"no {missing}: Q or QB never made the edge")
    return {k: v[k] for k in EDGES}


def retention(corner: str, nets=None, tag: str = "") -> dict[str, float]:
    """q_<latch><v> / qb_<latch><v> at the end of each retention phase (one deck each, whose time
    step grows to TMAX_LONG over the flat milliseconds: levels only)."""
    out = {}
    for latch, v in RETENTION:
        d, clk, samples, _, tstop = retention_plan(latch, v)
        meas, need = _samples(samples)
        out.update(run(corner, f"retention_{latch}{v}{tag}", d, clk, meas, need, tstop, nets,
                       d0=v, tmax=TMAX_LONG))
    return out


def function_errors(v: dict[str, float], corner: str) -> list[str]:
    """Samples (of the sequence and of the retention phases that v holds) where Q is not the
    captured value or QB not its complement (10 % of VDD)."""
    vdd, bad = SUPPLY[corner], []
    plans = [function_plan()] + [retention_plan(*r) for r in RETENTION]
    # a run holds the sequence or retention phases; every sample of a phase it holds is judged
    held = [p[2] for p in plans if any(f"q_{s[0]}" in v or f"qb_{s[0]}" in v for s in p[2])]
    if not held:
        raise ValueError("no samples to check")
    samples = [s for phase in held for s in phase]
    missing = [k for name, _, _ in samples for k in (f"q_{name}", f"qb_{name}") if k not in v]
    if missing:
        raise ValueError(f"{len(missing)} sample(s) missing from the run: {', '.join(missing[:6])}")
    for name, _, want in samples:
        q, qb = v[f"q_{name}"], v[f"qb_{name}"]
        ok = (q > 0.9 * vdd and qb < 0.1 * vdd) if want else (q < 0.1 * vdd and qb > 0.9 * vdd)
        if not ok:
            bad.append(f"{name}: Q={q:.3f} QB={qb:.3f} V, want Q={want}")
    return bad


# --- setup / hold -----------------------------------------------------------------------------
T1, T2 = T0, T0 + PERIOD
T3 = T2 + PERIOD


def trial(corner: str, kind: str, v: int, dt: float, nets=None) -> dict[str, float]:
    """One capture of v at T2 (Q = 1 - v before it). kind 'setup': D reaches v dt before T2;
    'hold': D is v from well before T2 and leaves it dt after T2 (returns before T3). T3
    captures v in both. Returns t_q (first Q 50 % crossing towards v after T2, from T2) and q_mid
    (Q just before T2's falling edge)."""
    P = PERIOD
    clk = [(T1, 1), (T1 + P / 2, 0), (T2, 1), (T2 + P / 2, 0), (T3, 1), (T3 + P / 2, 0)]
    if kind == "setup":
        d = [(T2 - dt, v)]
    else:
        d = [(T1 + 0.75 * P, v), (T2 + dt, 1 - v), (T2 + 0.75 * P, v)]
    vdd = SUPPLY[corner]
    # Q towards v, forced across at the end: a Q that never gets there is a late crossing, not
    # a failed measurement
    meas = [f"let qx = {'v(q)' if v else f'{vdd:g} - v(q)'}",
            f"let qf = qx + (time gt {_t(T3 + 0.4 * P)}) * {vdd:g}",
            f"meas tran t_q when qf={vdd / 2:.6g} rise=1 td={_t(T2 - EDGE / 2)}",
            f"meas tran q_mid find v(q) at={_t(T2 + 0.45 * P)}"]
    r = run(corner, f"{kind}{v}_{dt * 1e12:+.2f}", d, clk, meas, ["t_q", "q_mid"], T3 + 0.45 * P, nets, d0=1 - v)
    return {"t_q": r["t_q"] - T2, "q_mid": r["q_mid"]}


def settled_clock_to_q(corner: str, v: int, nets=None) -> float:
    return trial(corner, "setup", v, PERIOD / 2, nets)["t_q"]


def bisect(ok, lo: float, hi: float, iters: int = 9) -> float:
    """Smallest passing value between a failing lo and a passing hi (the passing end)."""
    if not ok(hi) or ok(lo):
        raise AssertionError(f"bisection bracket [{lo:.3g}, {hi:.3g}] does not bracket")
    for _ in range(iters):
        m = (lo + hi) / 2
        lo, hi = (lo, m) if ok(m) else (m, hi)
    return hi


BRACKETS = {"setup": (-0.2e-9, 0.5e-9), "hold": (-0.3e-9, 0.5e-9)}   # (failing, passing) D edge times


def setup_hold(corner: str, nets=None, workers: int = WORKERS) -> dict[str, float]:
    """setup_<v> and hold_<v> (s) for capturing v = 0 and 1, and the settled tcq_<v>."""
    vdd = SUPPLY[corner]

    def one(args):
        kind, v = args
        tcq = settled_clock_to_q(corner, v, nets)

        def ok(dt):
            r = trial(corner, kind, v, dt, nets)
            level = r["q_mid"] > 0.9 * vdd if v else r["q_mid"] < 0.1 * vdd
            return r["t_q"] <= PUSH_OUT * tcq and level
        return f"{kind}_{v}", bisect(ok, *BRACKETS[kind]), tcq

    with ThreadPoolExecutor(workers) as ex:
        res = list(ex.map(one, [(k, v) for k in ("setup", "hold") for v in (0, 1)]))
    out = {name: val for name, val, _ in res}
    out.update({f"tcq{name[-2:]}": tcq for name, _, tcq in res})
    return out


# --- pin capacitance, leakage ---------------------------------------------------------------
def pin_caps(corner: str, nets=None) -> dict[str, float]:
    """c_clk_r / c_clk_f (CLK edges, D low) and c_d_r / c_d_f (D edges, CLK low), F."""
    vdd = SUPPLY[corner]
    clk = [(1e-9, 1), (3e-9, 0)]
    d = [(5e-9, 1), (7e-9, 0)]
    meas = ["meas tran qc_r integ i(vclk) from=0.5n to=2.5n", "meas tran qc_f integ i(vclk) from=2.5n to=4.5n",
            "meas tran qd_r integ i(vd) from=4.5n to=6.5n", "meas tran qd_f integ i(vd) from=6.5n to=8.5n"]
    r = run(corner, "pincap", d, clk, meas, ["qc_r", "qc_f", "qd_r", "qd_f"], 9e-9, nets)
    return {"c_clk_r": -r["qc_r"] / vdd, "c_clk_f": r["qc_f"] / vdd, "c_d_r": -r["qd_r"] / vdd, "c_d_f": r["qd_f"] / vdd}


LEAK_STATES = {"clk1_q0": 11e-9, "clk0_q0": 21e-9, "clk1_q1": 33e-9, "clk0_q1": 43e-9}  # window ends


def leakage(corner: str, nets=None) -> dict[str, float]:
    """VDD power (W) in each static state, averaged over the 1 ns before the window end."""
    vdd = SUPPLY[corner]
    clk = [(2e-9, 1), (12e-9, 0), (24e-9, 1), (34e-9, 0)]
    d = [(22e-9, 1)]
    meas = [f"meas tran i_{k} avg i(vdd) from={_t(t - 1e-9)} to={_t(t)}" for k, t in LEAK_STATES.items()]
    meas += [f"meas tran q_{k} find v(q) at={_t(t)}" for k, t in LEAK_STATES.items()]
    r = run(corner, "leak", d, clk, meas, [f"i_{k}" for k in LEAK_STATES] + [f"q_{k}" for k in LEAK_STATES], 44e-9,
            nets)
    for k in LEAK_STATES:
        want = k.endswith("q1")
        if (r[f"q_{k}"] > vdd / 2) != want:
            raise AssertionError(f"{corner} leakage state {k}: Q = {r[f'q_{k}']:.3f} V")
    return {k: -r[f"i_{k}"] * vdd for k in LEAK_STATES}


# --- report -------------------------------------------------------------------------------------
def characterize(corner: str, nets=None, workers: int = WORKERS) -> dict[str, float]:
    f = function(corner, nets)
    bad = function_errors(f, corner) + function_errors(retention(corner, nets), corner)
    if bad:
        raise AssertionError(f"{corner}: function fails: {bad}")
    out = edges(f)
    out.update(setup_hold(corner, nets, workers))
    out.update(pin_caps(corner, nets))
    out.update({f"leak_{k}": v for k, v in leakage(corner, nets).items()})
    return out


def report(res: dict[str, dict[str, float]]) -> str:
    ps, ff = 1e12, 1e15
    rows = [
        ("clock-to-Q, Q rising / falling (ps)", lambda r: f"{r['ctq_r'] * ps:.0f} / {r['ctq_f'] * ps:.0f}"),
        ("clock-to-QB, QB rising / falling (ps)", lambda r: f"{r['ctqb_r'] * ps:.0f} / {r['ctqb_f'] * ps:.0f}"),
        ("Q 10-90 % rise / fall (ps)", lambda r: f"{r['sq_r'] * ps:.0f} / {r['sq_f'] * ps:.0f}"),
        ("QB 10-90 % rise / fall (ps)", lambda r: f"{r['sqb_r'] * ps:.0f} / {r['sqb_f'] * ps:.0f}"),
        ("setup, capturing 0 / 1 (ps)", lambda r: f"{r['setup_0'] * ps:.0f} / {r['setup_1'] * ps:.0f}"),
        ("hold, capturing 0 / 1 (ps)", lambda r: f"{r['hold_0'] * ps:.0f} / {r['hold_1'] * ps:.0f}"),
        ("CLK pin capacitance, rise / fall (fF)", lambda r: f"{r['c_clk_r'] * ff:.2f} / {r['c_clk_f'] * ff:.2f}"),
        ("D pin capacitance, rise / fall (fF)", lambda r: f"{r['c_d_r'] * ff:.2f} / {r['c_d_f'] * ff:.2f}"),
        ("leakage, mean / max of 4 states (nW)",
         lambda r: f"{sum(r[f'leak_{k}'] for k in LEAK_STATES) / 4 * 1e9:.3g} / {max(r[f'leak_{k}'] for k in LEAK_STATES) * 1e9:.3g}"),
    ]
    corners = list(res)
    head = "| | " + " | ".join(f"{c} ({SUPPLY[c]:.2f} V, {CORNERS[c].temp:.0f} C)" for c in corners) + " |"
    lines = [head, "|---" * (len(corners) + 1) + "|"]
    lines += ["| " + name + " | " + " | ".join(f(res[c]) for c in corners) + " |" for name, f in rows]
    return "\n".join(lines) + (f"\n\nkpex netlist (build/pex/{CELL}.spice), Q and QB {CLOAD * ff:.0f} fF each, CLK and D "
                               f"ramps {EDGE * ps:.0f} ps (0-100 %), clock period {PERIOD * 1e9:.1f} ns.")


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--corners", nargs="+", default=list(SUPPLY))
    ap.add_argument("--out", type=Path, help="write the table here (markdown)")
    ap.add_argument("--jobs", type=int, default=WORKERS, help="ngspice processes for setup / hold")
    a = ap.parse_args(argv)
    t0 = time.time()
    nets = netlists()
    res = {c: characterize(c, nets, a.jobs) for c in a.corners}
    text = report(res)
    print(text)
    print(f"({time.time() - t0:.0f} s)", file=sys.stderr)
    if a.out:
        a.out.write_text(text + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
