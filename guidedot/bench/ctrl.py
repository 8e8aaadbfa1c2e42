"""Benches of the read control (guidedot/cells/ctrl.py, ctrldrv.py, iref.py) on ngspice.

timer   sim/ctrl_timer.sp: gd_timer driving gd_pchdrv, gd_colsel, gd_rowctl and gd_saedrv into
        their lines' loads, with a replica bitline on TBL (a bit whose wordline rises T_WL after
        CLK, as the 64x16's). Five CLK edges: A (CLK high longer than the read), B (CLK high
        SHORT_HIGH only: the one-shot must still give a full read), C (CSQ low: nothing may move),
        D (CSQ high again), E (no wordline reaches the replica: the fallback chain ends the read).
        D1 = CLK -> WIN, D2 = CLK -> SAEF rising (the sense instant leaves the timer; gd_saedrv's
        NAND and inverter make SAE of it), D3 = CLK -> PCHB_N rising (RUN's end), each at the
        timer's pins, and the driven lines' edges. gd_saedrv abuts the timer: SAEW / SAEF carry
        no wire.
colsel  sim/ctrl_colsel.sp: gd_colsel's truth table (SELBk low only for (A1, A0) = k) and the
        data-line precharge PCHB = !PCHB_N, into the mux row's loads.
rowctl  sim/ctrl_rowctl.sp: SE0 / SE1 / RWL for a WIN pulse with A2 = 0 and with A2 = 1, edges
        into the SE spines and the reference row's 70 bit columns.
iref    sim/ctrl_iref.sp: IREF from gd_iref into gd_febias at a corner and VDD, EN high and low.

A timer bench may run some of the reads, in order (`reads="a"`, "c", "ab"): the k-th of them at
the full bench's k-th edge, so a prefix of the full bench is its first reads unchanged. tests/test_08
runs its damaged netlists on these short benches.

`python -m guidedot.bench.ctrl [--cdl]` prints every number (kpex netlists unless --cdl);
`--report reports/ctrl.md` (`make ctrl-proof`) runs every bench tests/test_08 gates and keeps their
figures with the digest of their inputs (write_proof; proof_values reads them back).
"""
from __future__ import annotations

import argparse
import sys
from pathlib import Path

from guidedot.bench.spice import CORNERS, gate_cap, pwl, row_load, run_deck, template
from guidedot.cache import pex_netlists

SUPPLY = {"typ": 1.2, "slow": 1.08, "fast": 1.32}   # VDD per corner (tech.VDD_NOM +- VDD_TOL)
EDGE = 20e-12
# loads (see guidedot/cells/ctrldrv.py for the lines)
C_WIRE = 20e-15                      # a timer output's route to its driver (Metal3/4, ~100 um)
C_PCHB, R_PCHB = 100e-15, 30.0       # 70 gd_precharge cells
C_SE = 60e-15                        # an SE spine: 16 half-row drivers' clocked gates + Metal4
RWL_COLS = 70                        # the reference row's bit columns
C_SAE, R_SAE = 100e-15, 30.0         # 17 sense amps' SAE gates + the line
C_SELB = 35e-15                      # 17 mux pass gates + the Metal3 line
C_DLPCHB = 60e-15                    # 34 data-line precharge gates (17 muxes) + the line
TIMER_CELLS = ("gd_timer", "gd_pchdrv", "gd_rowctl", "gd_saedrv", "gd_colsel")

# reads of the timer bench: name -> CLK high time; CSQ low around read c
SHORT_HIGH = 0.3e-9
HIGH = {"a": 2.5e-9, "b": SHORT_HIGH, "c": 2e-9, "d": 2e-9, "e": 2e-9}
ALL_READS = "abcde"
# A bench runs some of the reads in their order, the k-th edge at READ_T0 + k * READ_GAP: 5 ns
# apart, as a read with the sense instant from the replica, its reset waiting for the replica's
# precharge, takes up to about 4 ns at slow on the extracted cells. A prefix of ALL_READS is the
# full bench's first reads at the same times (CI runs the short benches of tests/test_08).
READ_T0, READ_GAP = 1e-9, 5e-9
CSQ_BEFORE, CSQ_AFTER = 1e-9, 4.5e-9   # CSQ low from this long before read c's edge to this long after
# the run ends this long after its last edge: the last line a read measures (the precharge back
# on) moves 3.3 ns after the edge at slow, 5.1 ns at read e, the fallback (reports/ctrl.md); read c
# is measured until CSQ rises
TAIL = {"e": 7e-9, "c": CSQ_AFTER}
TAIL_READ = 4.5e-9


def schedule(reads: str = ALL_READS, short_high: float = SHORT_HIGH) -> dict[str, tuple[float, float]]:
    """read -> (CLK edge, CLK high time) of a bench running `reads` (each once, in that order)."""
    if not reads or len(set(reads)) != len(reads) or not set(reads) <= set(ALL_READS):
        raise ValueError(f"reads {reads!r}: each of {ALL_READS!r} at most once, at least one")
    return {r: (READ_T0 + k * READ_GAP, short_high if r == "b" else HIGH[r]) for k, r in enumerate(reads)}


def csq_low(reads: str = ALL_READS) -> tuple[float, float] | None:
    """(fall, rise) of CSQ around read c, if the bench runs it (CSQ changes between reads, as a
    register would; low from the start if c is the first read)."""
    if "c" not in reads:
        return None
    t0 = schedule(reads)["c"][0]
    return max(0.0, t0 - CSQ_BEFORE), t0 + CSQ_AFTER


def t_stop(reads: str = ALL_READS) -> float:
    """The end of a bench running `reads` (TAIL after its last edge)."""
    t0 = schedule(reads)[reads[-1]][0]
    return t0 + TAIL.get(reads[-1], TAIL_READ)


READS = schedule()                     # the full bench: edges at 1, 6, 11, 16, 21 ns
CSQ_LOW = csq_low()                    # 10 .. 15.5 ns
T_STOP = t_stop()                      # 28 ns
C_TBL = 18e-15                         # the replica bitline (the 64x16's falls to 0.6 V 85 ps after its wordline)
T_WL = {"typ": 690e-12, "slow": 1100e-12, "fast": 480e-12}   # CLK -> the 64x16's wordline (CDL)
FALLBACK_AFTER = 1.3                   # read e's SAE instant, at least this many times read a's
# delay name -> (node, edge): at the timer's pins and on the driven lines (far ends)
DELAYS = {"d0": ("pchb_n", "fall"), "d1": ("win", "rise"), "d2": ("saef", "rise"), "d3": ("pchb_n", "rise"),
          "win_end": ("win", "fall"), "saew_end": ("saew", "fall"),
          "pch_off": ("pchb_far", "rise"), "pch_on": ("pchb_far", "fall"),
          "dlp_off": ("dlpchb", "rise"), "dlp_on": ("dlpchb", "fall"),
          "se0": ("se0", "rise"), "se0_end": ("se0", "fall"),
          "rwl": ("rwl_8", "rise"), "rwl_end": ("rwl_8", "fall"),
          "sae": ("sae_far", "rise"), "sae_end": ("sae_far", "fall")}
# with CSQ low SAEF rises at once (the trip gate's CSQ input); the window SAEW holds SAE off
QUIET = {"pchb_n": "min", "win": "max", "saew": "max", "pchb_far": "max", "dlpchb": "max", "se0": "max",
         "se1": "max", "rwl_8": "max", "sae_far": "max"}


def netlists(pex: bool, cells) -> dict[str, Path]:
    return pex_netlists(cells) if pex else {}


def _clk(vdd: float, short_high: float = SHORT_HIGH, reads: str = ALL_READS) -> str:
    pts = [(0.0, 0.0)]
    for t0, high in schedule(reads, short_high).values():
        pts += [(t0 - EDGE / 2, 0.0), (t0 + EDGE / 2, vdd), (t0 + high - EDGE / 2, vdd), (t0 + high + EDGE / 2, 0.0)]
    return pwl(pts)


def _replica_wordline(corner: str, vdd: float, reads: str = ALL_READS) -> str:
    """The wordline of the replica's bit: T_WL after each CLK edge for 1 ns, except at read c
    (CSQ low) and read e (no wordline)."""
    pts = [(0.0, 0.0)]
    for r, (t0, _) in schedule(reads).items():
        if r not in ("c", "e"):
            t1 = t0 + T_WL[corner]
            pts += [(t1 - EDGE / 2, 0.0), (t1 + EDGE / 2, vdd), (t1 + 1e-9, vdd), (t1 + 1e-9 + EDGE, 0.0)]
    return pwl(pts) if len(pts) > 1 else "0"


def _csq(vdd: float, reads: str = ALL_READS) -> str:
    low = csq_low(reads)
    if low is None:
        return f"{vdd:g}"
    a, b = low
    start = [(0.0, 0.0)] if a == 0 else [(0.0, vdd), (a, vdd), (a + EDGE, 0.0)]
    return pwl(start + [(b, 0.0), (b + EDGE, vdd)])


def _timer_measures(vdd: float, reads: str = ALL_READS) -> str:
    h = vdd / 2
    lines = []
    for r, (t0, _) in schedule(reads).items():
        td = t0 - 0.2e-9
        if r == "c":
            for node, kind in QUIET.items():
                lines.append(f"meas tran {kind}_{node}_c {kind} v({node}) from={td:.4g} to={csq_low(reads)[1] - 0.1e-9:.4g}")
            lines.append(f"meas tran en_c find v(en) at={t0 + 1e-9:.4g}")
            continue
        lines.append(f"meas tran en_{r} find v(en) at={t0 + 1e-9:.4g}")
        for name, (node, edge) in DELAYS.items():
            lines.append(f"meas tran {name}_{r} trig v(clk) val={h} td={td:.4g} rise=1 "
                         f"targ v({node}) val={h} td={td:.4g} {edge}=1")
    return "\n".join(lines)


def timer_values(reads: str = ALL_READS) -> list[str]:
    """The values a timer bench running `reads` gives (each needed)."""
    return ([f"en_{r}" for r in reads] + [f"{n}_{r}" for r in reads if r != "c" for n in DELAYS]
            + ([f"{k}_{n}_c" for n, k in QUIET.items()] if "c" in reads else []))


def timer(corner: str, nets=None, tag: str = "", short_high: float = SHORT_HIGH, reads: str = ALL_READS) -> dict[str, float]:
    """One run of the timer bench; delays in s from the CLK edge, levels in V; short_high: the
    CLK high time of read b; reads: which reads, in order (the full bench by default)."""
    c, vdd = CORNERS[corner], SUPPLY[corner]
    sched = schedule(reads, short_high)
    low = csq_low(reads)
    deck = template("ctrl_timer.sp", title=f"{corner}, VDD {vdd} V", libs=c.lib_lines(), temp=c.temp, vdd=vdd,
                    edges=" ".join(f"{t0:g}" for t0, _ in sched.values()),
                    csq_text=f"low from {low[0]:g} to {low[1]:g} s" if low else "high throughout",
                    clk=_clk(vdd, short_high, reads), csq=_csq(vdd, reads),
                    c_wire=C_WIRE, r_pchb=R_PCHB, c_pchb=C_PCHB, c_se=C_SE, r_sae=R_SAE, c_sae=C_SAE,
                    c_selb=C_SELB, c_dlpchb=C_DLPCHB, c_tbl=C_TBL,
                    t_wl_ps=f"{T_WL[corner] * 1e12:g}", wlr=_replica_wordline(corner, vdd, reads),
                    rwl_load=row_load("rwl", RWL_COLS, gate_cap(corner, vdd), tag="rwl"),
                    tstep=2e-12, tstop=f"{t_stop(reads):.4g}", measures=_timer_measures(vdd, reads))
    run = f"ctrl_timer_{corner}{'' if reads == ALL_READS else '_' + reads}{tag}"
    res = run_deck(run, deck, cells=TIMER_CELLS, netlists=nets, need=timer_values(reads))
    return {**res.values, "ngspice_s": res.seconds}


# Each limit of the timer check, as a margin: in s (timing) or V (levels), > 0 (or >= 0 where the
# limit itself is allowed) where it holds. Names say what must hold; CI picks the tightest corner by
# the least timing margin (tests/test_08).
SAE_MIN_HIGH = 150e-12               # SAE high at least this long
WIN_EARLY = 50e-12                   # WIN may end this long before SAEF rises
ONE_SHOT_TOL = 0.03                  # reads b and d give read a's D1..D3 within this fraction
# timing limits met at equality ("<=", not "<"), by the end of their names (every level limit is)
AT_LEAST = ("WIN ends no sooner than 50 ps before SAEF", "within 3 % of read a's")


def timer_margins(v: dict[str, float], vdd: float, reads: str = ALL_READS) -> tuple[dict[str, float], dict[str, float]]:
    """(timing margins in s, level margins in V) of the limits timer_check judges, on the reads a
    bench ran (read e's fallback and the one-shot against read a, so with it only)."""
    t: dict[str, float] = {}
    lv: dict[str, float] = {}
    hi, lo = 0.9 * vdd, 0.1 * vdd
    for r in (r for r in "abde" if r in reads):
        d = {n: v[f"{n}_{r}"] for n in DELAYS}
        t |= {f"read {r}: in order: PCHB_N falls after the CLK edge": d["d0"],
              f"read {r}: in order: WIN rises after PCHB_N falls": d["d1"] - d["d0"],
              f"read {r}: in order: SAEF rises after WIN": d["d2"] - d["d1"],
              f"read {r}: in order: RUN ends after SAEF rises": d["d3"] - d["d2"],
              # the wordlines close as SAE fires; SAE falls before RUN ends
              f"read {r}: WIN ends no sooner than 50 ps before SAEF": d["win_end"] - (d["d2"] - WIN_EARLY),
              f"read {r}: WIN ends before RUN ends": d["d3"] - d["win_end"],
              f"read {r}: SAEW closes before RUN ends": d["d3"] - d["saew_end"],
              # on the lines: precharge off before the wordline, wordline before SAE, all end after SAE
              f"read {r}: PCHB off before the wordline rises": d["rwl"] - d["pch_off"],
              f"read {r}: DL precharge off before the wordline rises": d["rwl"] - d["dlp_off"],
              f"read {r}: SE0 rises before SAE": d["sae"] - d["se0"],
              f"read {r}: the wordline rises before SAE": d["sae"] - d["rwl"],
              f"read {r}: SAE high over 150 ps": d["sae_end"] - d["sae"] - SAE_MIN_HIGH,
              f"read {r}: PCHB back on after SAE falls": d["pch_on"] - d["sae_end"],
              f"read {r}: DL precharge back on after SAE falls": d["dlp_on"] - d["sae_end"]}
        lv[f"read {r}: EN high with CSQ high"] = v[f"en_{r}"] - hi
    if "a" in reads:
        # read e: no wordline reaches the replica; the fallback chain fires SAE and ends RUN, later
        if "e" in reads:
            t["read e: the fallback's SAEF later than 1.3 x read a's"] = v["d2_e"] - FALLBACK_AFTER * v["d2_a"]
        for r in (r for r in "bd" if r in reads):   # the one-shot: a short CLK high and a later edge read alike
            for n in ("d1", "d2", "d3"):
                t[f"read {r}: {n} within 3 % of read a's"] = ONE_SHOT_TOL * v[f"{n}_a"] - abs(v[f"{n}_{r}"] - v[f"{n}_a"])
    if "c" in reads:
        for node, kind in QUIET.items():
            x = v[f"{kind}_{node}_c"]
            lv[f"read c (CSQ low): {node} quiet ({kind})"] = lo - x if kind == "max" else x - hi
        lv["read c: EN low with CSQ low"] = lo - v["en_c"]
    return t, lv


def holds(name: str, m: float, level: bool = False) -> bool:
    """A margin of timer_margins meets its limit (a NaN never does)."""
    return m >= 0 if level or name.endswith(AT_LEAST) else m > 0


def timer_check(v: dict[str, float], vdd: float, reads: str = ALL_READS) -> list[str]:
    """The read sequence, the one-shot and the quiet deselected edge; [] when all hold. Each
    problem names the limit (timer_margins) and by how much it is missed."""
    t, lv = timer_margins(v, vdd, reads)
    bad = [f"{n}: misses by {-m * 1e12:.1f} ps" for n, m in t.items() if not holds(n, m)]
    bad += [f"{n}: misses by {-m * 1e3:.1f} mV" for n, m in lv.items() if not holds(n, m, level=True)]
    return bad


def one_shot_ok(v: dict[str, float]) -> bool:
    """Read b (short CLK high) gave the same read as read a."""
    return all(abs(v[f"{n}_b"] - v[f"{n}_a"]) <= ONE_SHOT_TOL * v[f"{n}_a"] for n in ("d1", "d2", "d3"))


def min_clk_high(corner: str, nets=None, lo: float = 50e-12, hi: float = SHORT_HIGH, steps: int = 5) -> float:
    """Shortest CLK high time (bisection, s) that still starts a full read. The bracket is run
    first: lo must not start a full read and hi must, else there is no edge between them to find."""
    ends = {x: one_shot_ok(timer(corner, nets, tag=f"_high{x * 1e12:.0f}", short_high=x)) for x in (lo, hi)}
    if ends[lo] or not ends[hi]:
        raise ValueError(f"timer {corner}: CLK high {lo * 1e12:.0f} ps must fail and {hi * 1e12:.0f} ps must "
                         f"read in full, got {ends[lo]} and {ends[hi]}: the bracket holds no edge")
    for _ in range(steps):
        mid = (lo + hi) / 2
        if one_shot_ok(timer(corner, nets, tag=f"_high{mid * 1e12:.0f}", short_high=mid)):
            hi = mid
        else:
            lo = mid
    return hi


# --- gd_colsel --------------------------------------------------------------------------------
STEP = 1.5e-9
COL_CODES = (0, 1, 2, 3, 0)          # (A1, A0) per step; PCHB_N low at even steps


def colsel(corner: str, nets=None, tag: str = "") -> dict[str, float]:
    """(A1, A0) through 0, 1, 2, 3 with PCHB_N alternating; SELB levels per step (needed) and the
    address -> SELB delays t_sel_<i> (absent where SELB never switches: colsel_check judges the
    levels, and a reader of the delays finds them missing)."""
    c, vdd = CORNERS[corner], SUPPLY[corner]
    h = vdd / 2
    codes = list(COL_CODES)
    times = [k * STEP for k in range(len(codes))]

    def bit(b: int, true: int) -> str:
        return _steps([vdd if ((k >> b) & 1) == true else 0.0 for k in codes], times)

    meas = []
    for i, (t0, k) in enumerate(zip(times, codes)):
        ts = t0 + STEP - 0.1e-9
        for s in range(4):
            meas.append(f"meas tran selb{s}_{i} find v(selb{s}) at={ts:.4g}")
        meas.append(f"meas tran dlpchb_{i} find v(dlpchb) at={ts:.4g}")
        if i:   # address edge to the newly selected SELB (50 %)
            meas.append(f"meas tran t_sel_{i} trig at={t0 + STEP_AT + EDGE / 2:.4g} "
                        f"targ v(selb{k}) val={h} td={t0:.4g} fall=1")
    deck = template("ctrl_colsel.sp", title=f"{corner}, VDD {vdd} V", libs=c.lib_lines(), temp=c.temp, vdd=vdd,
                    a0t=bit(0, 1), a0c=bit(0, 0), a1t=bit(1, 1), a1c=bit(1, 0),
                    pchb_n=_steps([vdd * (i % 2) for i in range(len(codes))], times),
                    c_selb=C_SELB, c_dlpchb=C_DLPCHB, c_tbl=C_TBL,
                    t_wl_ps=f"{T_WL[corner] * 1e12:g}", wlr=_replica_wordline(corner, vdd), tstep=2e-12, tstop=times[-1] + STEP, measures="\n".join(meas))
    names = [m.split()[2] for m in meas]
    res = run_deck(f"ctrl_colsel_{corner}{tag}", deck, cells=["gd_colsel"], netlists=nets,
                   need=[n for n in names if not n.startswith("t_")], optional=[n for n in names if n.startswith("t_")])
    out = {**res.values, "ngspice_s": res.seconds}
    out["codes"] = codes
    return out


STEP_AT = 0.3e-9                     # inputs change this long after each step starts


def _steps(levels: list[float], times: list[float], at: float = STEP_AT) -> str:
    pts = [(0.0, levels[0])]
    for t0, a, b in zip(times[1:], levels, levels[1:]):
        pts += [(t0 + at, a), (t0 + at + EDGE, b)]
    return pwl(pts)


def colsel_check(v: dict, vdd: float) -> list[str]:
    """SELBk low (under 10 % of VDD) only for (A1, A0) = k, high (over 90 %) otherwise; the DL
    precharge PCHB = !PCHB_N likewise, at every step. A NaN level fails."""
    bad = []
    for i, k in enumerate(v["codes"]):
        for s in range(4):
            x = v[f"selb{s}_{i}"]
            want_low = s == k
            if not (x <= 0.1 * vdd if want_low else x >= 0.9 * vdd):
                bad.append(f"step {i}, (A1, A0) = {k}: SELB{s} = {x:.4f} V")
        pchb = v[f"dlpchb_{i}"]
        if not (pchb >= 0.9 * vdd if i % 2 == 0 else pchb <= 0.1 * vdd):
            bad.append(f"step {i}: PCHB {pchb:.4f} V for PCHB_N {'low' if i % 2 == 0 else 'high'}")
    return bad


# --- gd_rowctl --------------------------------------------------------------------------------
ROW_T = (1e-9, 4e-9)                 # WIN pulses (A2 = 0, then A2 = 1), each WIN_W long
WIN_W = 0.8e-9


def rowctl(corner: str, nets=None, tag: str = "") -> dict[str, float]:
    """A WIN pulse with A2 = 0, then one with A2 = 1: SE0 / SE1 / RWL levels (needed) and their
    edges (absent where a line never switches: rowctl_check judges the levels)."""
    c, vdd = CORNERS[corner], SUPPLY[corner]
    h = vdd / 2
    win = pwl([(0.0, 0.0)] + [pt for t0 in ROW_T for pt in ((t0, 0.0), (t0 + EDGE, vdd), (t0 + WIN_W, vdd),
                                                             (t0 + WIN_W + EDGE, 0.0))])
    a2 = pwl([(0.0, 0.0), (2.5e-9, 0.0), (2.5e-9 + EDGE, vdd)])
    a2c = pwl([(0.0, vdd), (2.5e-9, vdd), (2.5e-9 + EDGE, 0.0)])
    meas = []
    for i, (t0, se, other) in enumerate(((ROW_T[0], "se0", "se1"), (ROW_T[1], "se1", "se0"))):
        td = t0 - 0.1e-9
        for node in (se, "rwl_8"):
            n = "rwl" if node == "rwl_8" else "se"
            meas += [f"meas tran t_{n}_rise_{i} trig v(win) val={h} td={td:.4g} rise=1 targ v({node}) val={h} td={td:.4g} rise=1",
                     f"meas tran t_{n}_fall_{i} trig v(win) val={h} td={td:.4g} fall=1 targ v({node}) val={h} td={td:.4g} fall=1",
                     f"meas tran tr_{n}_{i} trig v({node}) val={0.1 * vdd} td={td:.4g} rise=1 targ v({node}) val={0.9 * vdd} td={td:.4g} rise=1",
                     f"meas tran tf_{n}_{i} trig v({node}) val={0.9 * vdd} td={td:.4g} fall=1 targ v({node}) val={0.1 * vdd} td={td:.4g} fall=1"]
        meas += [f"meas tran on_{i} max v({se}) from={td:.4g} to={t0 + 2e-9:.4g}",
                 f"meas tran off_{i} max v({other}) from={td:.4g} to={t0 + 2e-9:.4g}",
                 f"meas tran rwl_max_{i} max v(rwl_8) from={td:.4g} to={t0 + 2e-9:.4g}"]
    deck = template("ctrl_rowctl.sp", title=f"{corner}, VDD {vdd} V", libs=c.lib_lines(), temp=c.temp, vdd=vdd,
                    win=win, a2t=a2, a2c=a2c, c_se=C_SE, rwl_load=row_load("rwl", RWL_COLS, gate_cap(corner, vdd), tag="rwl"),
                    tstep=2e-12, tstop=7e-9, measures="\n".join(meas))
    names = [m.split()[2] for m in meas]
    res = run_deck(f"ctrl_rowctl_{corner}{tag}", deck, cells=["gd_rowctl"], netlists=nets,
                   need=[n for n in names if not n.startswith("t")], optional=[n for n in names if n.startswith("t")])
    return {**res.values, "ngspice_s": res.seconds}


def rowctl_check(v: dict, vdd: float) -> list[str]:
    """A2 = 0 raises SE0 and A2 = 1 SE1 (over 90 % of VDD), the other stays under 10 %; RWL's far
    end over 90 % each time. A NaN level fails."""
    bad = []
    for i, (se, other) in enumerate((("SE0", "SE1"), ("SE1", "SE0"))):
        a2 = i
        if not v[f"on_{i}"] >= 0.9 * vdd:
            bad.append(f"A2 = {a2}: {se} reaches only {v[f'on_{i}']:.4f} V")
        if not v[f"off_{i}"] <= 0.1 * vdd:
            bad.append(f"A2 = {a2}: {other} rises to {v[f'off_{i}']:.4f} V")
        if not v[f"rwl_max_{i}"] >= 0.9 * vdd:
            bad.append(f"A2 = {a2}: RWL far end reaches only {v[f'rwl_max_{i}']:.4f} V")
    return bad


# --- gd_iref ----------------------------------------------------------------------------------
IREF_VDD = (1.08, 1.2, 1.32)         # VDD points of the bench: the supply's limits and nominal
IREF_TYP, IREF_TOL = 150e-6, 0.10    # at typ 1.2 V: 150 uA within 10 %
IREF_OFF = 10e-9                     # EN low: IREF and the supply current under this


def iref(corner: str, vdd: float, en: bool = True, nets=None, tag: str = "") -> dict[str, float]:
    c = CORNERS[corner]
    deck = template("ctrl_iref.sp", title=f"{corner}, VDD {vdd} V, EN {'high' if en else 'low'}", libs=c.lib_lines(),
                    temp=c.temp, vdd=vdd, en=vdd if en else 0.0)
    res = run_deck(f"ctrl_iref_{corner}_{vdd:g}_{int(en)}{tag}", deck, cells=["gd_iref", "gd_febias"], netlists=nets,
                   need=["iref", "v_iref", "i_vdd"])
    return {**res.values, "ngspice_s": res.seconds}


def iref_check(corner: str, on: dict[float, float], off: dict[str, float]) -> list[str]:
    """IREF rising with VDD (1.08 < 1.2 < 1.32 V), 150 uA within 10 % at typ 1.2 V; with EN low
    IREF and the supply current under 10 nA either way. A NaN fails."""
    bad = []
    i = [on[v] for v in IREF_VDD]
    if not 0 < i[0] < i[1] < i[2]:
        bad.append(f"{corner}: IREF not rising with VDD: " + ", ".join(f"{v:g} V {x * 1e6:.3f} uA" for v, x in zip(IREF_VDD, i)))
    if corner == "typ" and not abs(on[1.2] - IREF_TYP) < IREF_TOL * IREF_TYP:
        bad.append(f"typ: IREF {on[1.2] * 1e6:.3f} uA at 1.2 V, not {IREF_TYP * 1e6:.0f} uA within {IREF_TOL:.0%}")
    for k, what in (("iref", "IREF"), ("i_vdd", "the supply current")):
        if not abs(off[k]) < IREF_OFF:
            bad.append(f"{corner}: EN low, {what} {off[k] * 1e9:.3f} nA (limit {IREF_OFF * 1e9:.0f} nA)")
    return bad


# --- the kept proof: reports/ctrl.md ---------------------------------------------------------
# `make ctrl-proof` runs every bench tests/test_08 gates (the timer sequence, colsel, rowctl at each
# corner, iref at each corner and VDD point, EN high and low) on the kpex netlists and keeps the
# figures with the digest of every input. CI (tests/test_08) checks the digest and every figure
# against its limit, and runs again the part that decides each gate.
ROOT = Path(__file__).resolve().parents[2]
PROOF = ROOT / "reports" / "ctrl.md"
PROOF_COMMAND = "make ctrl-proof"
PROOF_CELLS = (*TIMER_CELLS, "gd_iref", "gd_febias")
DECKS = ("ctrl_timer.sp", "ctrl_colsel.sp", "ctrl_rowctl.sp", "ctrl_iref.sp", "gatecap.sp")
# A part run again must give the report's figures within these: the same deck on the same kpex
# netlists gives the same numbers (printed to 0.1 ps, 0.1 mV, 1 pA); a factor 2, a swapped edge
# (the closest two edges of a read, SE0's and RWL's ends, are 3 ps apart at fast) or another
# corner's figures do not. Reads b and d give read a's figures within 3 % by design: taking one
# read's for another's is not what this comparison can catch.
TOL_T = 1.0e-12
TOL_V = 0.5e-3
TOL_I_REL, TOL_I_ABS = 1e-4, 5e-12
ROW_KEYS = ("t_se_rise", "t_se_fall", "tr_se", "tf_se", "t_rwl_rise", "t_rwl_fall", "tr_rwl", "tf_rwl")
H_TIMER, H_QUIET, H_COLSEL, H_ROWCTL, H_IREF, H_LEAST = (
    "Timer reads", "Timer read c (CSQ low)", "Column select", "Row control", "Reference current",
    "Least timer margin per corner")
C_TIMER = ("corner", "read", *(f"{n} ps" for n in DELAYS), "en V")
C_QUIET = ("corner", *(f"{k} {n} V" for n, k in QUIET.items()), "en V")
C_COLSEL = ("corner", "step", "A1A0", *(f"selb{s} V" for s in range(4)), "dlpchb V", "t_sel ps")
C_ROWCTL = ("corner", "A2", "on V", "off V", "rwl_max V", *(f"{k} ps" for k in ROW_KEYS))
C_IREF = ("corner", "VDD V", "EN", "iref uA", "v_iref V", "i_vdd uA")
C_LEAST = ("corner", "timing margin ps", "timing limit", "level margin mV", "level limit")


def proof_inputs() -> list:
    """What the kept figures are made from: the benches (this file, the runner, the decks), the
    extractions' inputs (cache.pex_inputs: each cell's GDS as `make cells` writes it and its CDL,
    the Makefile's rule, the wrapper, the kpex and KLayout versions), the kit's models and
    ngspice. The extracted netlists are not read: they are made from these."""
    from guidedot import cache
    from guidedot.bench import spice

    return [Path(__file__), Path(spice.__file__), *(spice.SIM / d for d in DECKS),
            *cache.pex_inputs(PROOF_CELLS), *spice.simulator_inputs()]


def inputs_digest() -> str:
    from guidedot.bench import proof

    return proof.digest(proof_inputs())


# --- figures <-> the report's cells ---
def _ps(x: float) -> str:
    return f"{x * 1e12:.1f}"


def _v(x: float) -> str:
    return f"{x:.4f}"


def _ua(x: float) -> str:
    return f"{x * 1e6:.6f}"


def timer_rows(corner: str, v: dict[str, float]) -> tuple[list[list[str]], list[str]]:
    """A corner's rows of the timer table (reads a, b, d, e) and its row of the read c table."""
    rows = [[corner, r, *(_ps(v[f"{n}_{r}"]) for n in DELAYS), _v(v[f"en_{r}"])] for r in ALL_READS if r != "c"]
    return rows, [corner, *(_v(v[f"{k}_{n}_c"]) for n, k in QUIET.items()), _v(v["en_c"])]


def colsel_rows(corner: str, v: dict) -> list[list[str]]:
    return [[corner, str(i), str(k), *(_v(v[f"selb{s}_{i}"]) for s in range(4)), _v(v[f"dlpchb_{i}"]),
             _ps(v[f"t_sel_{i}"]) if i and f"t_sel_{i}" in v else "none"] for i, k in enumerate(v["codes"])]


def rowctl_rows(corner: str, v: dict) -> list[list[str]]:
    return [[corner, str(i), _v(v[f"on_{i}"]), _v(v[f"off_{i}"]), _v(v[f"rwl_max_{i}"]),
             *(_ps(v[f"{k}_{i}"]) if f"{k}_{i}" in v else "none" for k in ROW_KEYS)] for i in range(2)]


def iref_points() -> list[tuple[float, bool]]:
    """(VDD, EN) of the iref bench at each corner: EN high at every VDD point, EN low at the highest."""
    return [(vdd, True) for vdd in IREF_VDD] + [(IREF_VDD[-1], False)]


def iref_rows(corner: str, pts: dict[tuple[float, bool], dict]) -> list[list[str]]:
    return [[corner, f"{vdd:g}", "high" if en else "low", _ua(r["iref"]), _v(r["v_iref"]), _ua(r["i_vdd"])]
            for (vdd, en), r in pts.items()]


def least_rows(values: dict) -> list[list[str]]:
    """The least timing and level margin of the timer at each corner, with the limit they belong to."""
    out = []
    for corner in SUPPLY:
        t, lv = timer_margins(values["timer", corner], SUPPLY[corner])
        nt, nl = min(t, key=t.get), min(lv, key=lv.get)
        out.append([corner, _ps(t[nt]), nt, f"{lv[nl] * 1e3:.1f}", nl])
    return out


def tightest_corner(values: dict) -> str:
    """The corner whose least timing margin is the least (the timer run again in CI); a tie goes to
    the first corner of SUPPLY, whatever the order of `values`."""
    least = {c: min(timer_margins(values["timer", c], SUPPLY[c])[0].values()) for c in SUPPLY}
    return min(SUPPLY, key=lambda c: least[c])


def proof_values(report: Path = PROOF) -> dict:
    """The kept report's figures as the benches give them (s, V, A), read strictly: ("timer", c),
    ("colsel", c), ("rowctl", c) -> values; ("iref", c) -> {(VDD, EN high): values}. A missing report,
    heading or column, a cell that is no number (a dash, NaN), an unknown or missing corner, read,
    step or point, or one twice: ProofError naming the file."""
    from guidedot.bench import proof

    report = Path(report)
    if not report.is_file():
        raise proof.ProofError(f"{report}: no such report (run `{PROOF_COMMAND}`)")
    out: dict = {}

    def num(cell: str, where: str, scale: float = 1.0) -> float:
        return proof.number(cell, where) * scale

    def once(key, where):
        if key in seen:
            raise proof.ProofError(f"{where}: twice")
        seen.add(key)

    def corner_of(cells, where):
        if cells["corner"] not in SUPPLY:
            raise proof.ProofError(f"{where}: no corner {cells['corner']!r} in the benches")
        return cells["corner"]

    seen: set = set()
    for cells in proof.table(report, H_TIMER, C_TIMER):
        where = f"{report}: {H_TIMER} {cells['corner']} {cells['read']}"
        c, r = corner_of(cells, where), cells["read"]
        if r not in ALL_READS or r == "c":
            raise proof.ProofError(f"{where}: no read {r!r} of the timer table")
        once(("timer", c, r), where)
        v = out.setdefault(("timer", c), {})
        v |= {f"{n}_{r}": num(cells[f"{n} ps"], where, 1e-12) for n in DELAYS}
        v[f"en_{r}"] = num(cells["en V"], where)
    for cells in proof.table(report, H_QUIET, C_QUIET):
        where = f"{report}: {H_QUIET} {cells['corner']}"
        c = corner_of(cells, where)
        once(("quiet", c), where)
        v = out.setdefault(("timer", c), {})
        v |= {f"{k}_{n}_c": num(cells[f"{k} {n} V"], where) for n, k in QUIET.items()}
        v["en_c"] = num(cells["en V"], where)
    for cells in proof.table(report, H_COLSEL, C_COLSEL):
        where = f"{report}: {H_COLSEL} {cells['corner']} step {cells['step']}"
        c = corner_of(cells, where)
        if cells["step"] not in [str(i) for i in range(len(COL_CODES))]:
            raise proof.ProofError(f"{where}: no such step")
        i = int(cells["step"])
        if cells["A1A0"] != str(COL_CODES[i]):
            raise proof.ProofError(f"{where}: (A1, A0) {cells['A1A0']}, the bench sets {COL_CODES[i]}")
        once(("colsel", c, i), where)
        v = out.setdefault(("colsel", c), {"codes": list(COL_CODES)})
        v |= {f"selb{s}_{i}": num(cells[f"selb{s} V"], where) for s in range(4)}
        v[f"dlpchb_{i}"] = num(cells["dlpchb V"], where)
        if i == 0:       # no address edge before the first step
            if cells["t_sel ps"] != "none":
                raise proof.ProofError(f"{where}: a delay for the first step, which has no address edge")
        else:
            v[f"t_sel_{i}"] = num(cells["t_sel ps"], where, 1e-12)
    for cells in proof.table(report, H_ROWCTL, C_ROWCTL):
        where = f"{report}: {H_ROWCTL} {cells['corner']} A2 {cells['A2']}"
        c = corner_of(cells, where)
        if cells["A2"] not in ("0", "1"):
            raise proof.ProofError(f"{where}: no such pulse")
        i = int(cells["A2"])
        once(("rowctl", c, i), where)
        v = out.setdefault(("rowctl", c), {})
        v |= {f"{k}_{i}": num(cells[f"{k} V"], where) for k in ("on", "off", "rwl_max")}
        v |= {f"{k}_{i}": num(cells[f"{k} ps"], where, 1e-12) for k in ROW_KEYS}
    points = {(f"{vdd:g}", "high" if en else "low"): (vdd, en) for vdd, en in iref_points()}
    for cells in proof.table(report, H_IREF, C_IREF):
        where = f"{report}: {H_IREF} {cells['corner']} {cells['VDD V']} V EN {cells['EN']}"
        c = corner_of(cells, where)
        pt = points.get((cells["VDD V"], cells["EN"]))
        if pt is None:
            raise proof.ProofError(f"{where}: no such point of the bench")
        once(("iref", c, pt), where)
        out.setdefault(("iref", c), {})[pt] = {"iref": num(cells["iref uA"], where, 1e-6),
                                               "v_iref": num(cells["v_iref V"], where),
                                               "i_vdd": num(cells["i_vdd uA"], where, 1e-6)}
    want = ({("timer", c, r) for c in SUPPLY for r in "abde"} | {("quiet", c) for c in SUPPLY}
            | {("colsel", c, i) for c in SUPPLY for i in range(len(COL_CODES))}
            | {("rowctl", c, i) for c in SUPPLY for i in range(2)} | {("iref", c, p) for c in SUPPLY for p in iref_points()})
    missing = sorted(map(str, want - seen))
    if missing:
        raise proof.ProofError(f"{report}: rows missing: {', '.join(missing[:6])}{' ...' if len(missing) > 6 else ''}")
    return out


def gate_faults(values: dict, report: Path | None = None) -> list[str]:
    """What keeps the kept figures from proving the read control: each bench's check at each
    corner, and (given the report) its least-margin table not the one its figures give."""
    from guidedot.bench import proof

    bad = []
    for c, vdd in SUPPLY.items():
        bad += [f"timer {c}: {p}" for p in timer_check(values["timer", c], vdd)]
        bad += [f"colsel {c}: {p}" for p in colsel_check(values["colsel", c], vdd)]
        bad += [f"rowctl {c}: {p}" for p in rowctl_check(values["rowctl", c], vdd)]
        pts = values["iref", c]
        bad += [f"iref {p}" for p in iref_check(c, {vdd_: pts[vdd_, True]["iref"] for vdd_ in IREF_VDD},
                                                   pts[IREF_VDD[-1], False])]
    if report is not None:
        stated = [list(r.values()) for r in proof.table(report, H_LEAST, C_LEAST)]
        if stated != least_rows(values):
            bad.append(f"{report}: the least-margin table is not the one the figures give: {stated} "
                       f"against {least_rows(values)}")
    return bad


def _off(a: float, b: float, tol: float) -> bool:
    return not abs(a - b) <= tol


def mismatches(bench: str, run: dict, kept: dict) -> list[str]:
    """A bench run again against the report's figures for it: every figure the report keeps, the
    delays within TOL_T, levels within TOL_V, currents within TOL_I_REL (+ TOL_I_ABS); a figure
    the run lacks is a mismatch. iref: run and kept are {(VDD, EN high): values}."""
    bad = []
    if bench == "iref":
        for pt, k in kept.items():
            r = run.get(pt)
            if r is None:
                bad.append(f"{pt}: not run")
                continue
            for n in ("iref", "i_vdd"):
                if _off(r[n], k[n], TOL_I_REL * abs(k[n]) + TOL_I_ABS):
                    bad.append(f"{pt} {n}: report {k[n]:.6g} A, run {r[n]:.6g} A")
            if _off(r["v_iref"], k["v_iref"], TOL_V):
                bad.append(f"{pt} v_iref: report {k['v_iref']:.4f} V, run {r['v_iref']:.4f} V")
        return bad
    for n, x in kept.items():
        if n == "codes":
            if run.get("codes") != x:
                bad.append(f"codes: report {x}, run {run.get('codes')}")
            continue
        timing = n.startswith(("t_", "tr_", "tf_")) or n.rsplit("_", 1)[0] in DELAYS
        y = run.get(n)
        if y is None or _off(y, x, TOL_T if timing else TOL_V):
            bad.append(f"{n}: report {x:.6g}, run {y if y is None else f'{y:.6g}'}")
    return bad


def write_proof(report: Path, jobs: int) -> list[str]:
    """Run every bench (at most `jobs` ngspice at once), write the kept report; its gate faults."""
    import time
    from concurrent.futures import ThreadPoolExecutor

    from guidedot.bench import proof
    from guidedot.bench.macro_read import commit

    today = inputs_digest()
    t0 = time.time()
    with ThreadPoolExecutor(max(1, min(jobs, 2))) as ex:      # kpex is heavy: two at a time at most
        nets = dict(zip(PROOF_CELLS, ex.map(lambda c: pex_netlists([c])[c], PROOF_CELLS)))
    t_pex = time.time() - t0
    work = ([("timer", c, None) for c in SUPPLY] + [("colsel", c, None) for c in SUPPLY]
            + [("rowctl", c, None) for c in SUPPLY] + [("iref", c, p) for c in SUPPLY for p in iref_points()])

    def one(job):
        kind, c, p = job
        if kind == "iref":
            return iref(c, p[0], en=p[1], nets=nets)
        return {"timer": timer, "colsel": colsel, "rowctl": rowctl}[kind](c, nets)

    with ThreadPoolExecutor(max(1, jobs)) as ex:
        res = list(ex.map(one, work))
    seconds = time.time() - t0
    sim_s = sum(r["ngspice_s"] for r in res)
    values: dict = {}
    for (kind, c, p), r in zip(work, res):
        if kind == "iref":
            values.setdefault(("iref", c), {})[p] = r
        else:
            values[kind, c] = r

    def table(heading, columns, rows):
        return [f"## {heading}", "", "| " + " | ".join(columns) + " |", "|" + "---|" * len(columns),
                *("| " + " | ".join(r) + " |" for r in rows), ""]

    timer_t, quiet_t = [], []
    for c in SUPPLY:
        rows, quiet = timer_rows(c, values["timer", c])
        timer_t += rows
        quiet_t.append(quiet)
    lines = [proof.head(
        "Read control: the benches CI gates, kept by digest", PROOF_COMMAND, commit(report), today,
        "gd_timer with gd_pchdrv, gd_colsel, gd_rowctl and gd_saedrv into their lines' loads (sim/ctrl_timer.sp), "
        "gd_colsel's truth table (sim/ctrl_colsel.sp), gd_rowctl's SE0 / SE1 / RWL (sim/ctrl_rowctl.sp) and "
        "gd_iref into gd_febias (sim/ctrl_iref.sp), every cell as kpex extracts it (build/pex/<cell>.spice, "
        "`make` rule), at typ (tt, 25 C, 1.2 V), slow (ss, 125 C, 1.08 V) and fast (ff, -40 C, 1.32 V): "
        "guidedot/bench/ctrl.py. tests/test_08_ctrl.py checks this file. Generated; do not edit by hand."),
        *table(H_TIMER, C_TIMER, timer_t), *table(H_QUIET, C_QUIET, quiet_t),
        *table(H_COLSEL, C_COLSEL, [r for c in SUPPLY for r in colsel_rows(c, values["colsel", c])]),
        *table(H_ROWCTL, C_ROWCTL, [r for c in SUPPLY for r in rowctl_rows(c, values["rowctl", c])]),
        *table(H_IREF, C_IREF, [r for c in SUPPLY for r in iref_rows(c, values["iref", c])])]
    # the margins of the figures as kept (rounded), as CI reads them
    report.write_text("\n".join(lines) + "\n")
    kept = proof_values(report)
    tight = tightest_corner(kept)
    lines += [
        *table(H_LEAST, C_LEAST, least_rows(kept)),
        "## How the gates are read", "",
        f"Timer: CLK edges {READ_GAP * 1e9:g} ns apart from {READ_T0 * 1e9:g} ns: read a (CLK high "
        f"{HIGH['a'] * 1e9:g} ns), b (CLK high {SHORT_HIGH * 1e12:.0f} ps: the one-shot), c (CSQ low from "
        f"{CSQ_BEFORE * 1e9:g} ns before its edge to {CSQ_AFTER * 1e9:g} ns after: nothing moves), d (a later "
        "edge), e (no wordline reaches the replica: the fallback chain ends the read). Delays from the CLK "
        "edge's 50 % to each line's 50 % (DELAYS in guidedot/bench/ctrl.py: d0 PCHB_N falls, d1 WIN, d2 SAEF, "
        "d3 RUN's end at the timer's pins; the rest on the driven lines' far ends). Limits (timer_margins): "
        "d0 < d1 < d2 < d3; WIN ends between 50 ps before SAEF and RUN's end; SAEW closes before RUN ends; "
        "PCHB and the DL precharge off before the wordline rises, SE0 and the wordline before SAE; SAE high over "
        f"{SAE_MIN_HIGH * 1e12:.0f} ps; the precharges back on after SAE falls; EN over 90 % of VDD; read e's "
        f"SAEF later than {FALLBACK_AFTER} x read a's; reads b and d within {ONE_SHOT_TOL:.0%} of read a's "
        "d1, d2, d3; at read c every line within 10 % of VDD of its rest level and EN under 10 %.", "",
        "Column select: SELBk under 10 % of VDD only for (A1, A0) = k, over 90 % otherwise; the DL precharge "
        "over 90 % for PCHB_N low, under 10 % for high (levels 0.1 ns before each step ends). Row control: "
        "SE0 (A2 = 0) or SE1 (A2 = 1) over 90 %, the other under 10 %, RWL's far end over 90 %. Reference "
        f"current: rising with VDD, {IREF_TYP * 1e6:.0f} uA within {IREF_TOL:.0%} at typ 1.2 V, with EN low "
        f"IREF and the supply current under {IREF_OFF * 1e9:.0f} nA. Figures without a limit (t_sel, the "
        "rowctl delays, v_iref, the other corners' IREF) are kept to be compared.", "",
        f"CI runs again: the timer's full sequence at the corner of the least timing margin (now {tight}), "
        "colsel, rowctl and iref at every corner (seconds each), and compares every figure with this file "
        f"within {TOL_T * 1e12:g} ps, {TOL_V * 1e3:g} mV, {TOL_I_REL:.0e} of a current (+ {TOL_I_ABS * 1e12:g} pA); "
        "the damaged netlists run on the short timer benches (reads a, c or a b) with their undamaged "
        "controls.", "",
        f"The run: {len(work)} decks, {sim_s:.0f} s of ngspice (each deck's own time when it was simulated, one "
        f"thread each); this command took {seconds:.0f} s wall ({t_pex:.0f} s of it the extractions) with {jobs} "
        "ngspice at a time, a deck or extraction already made being taken from build/."]
    report.write_text("\n".join(lines) + "\n")
    return gate_faults(proof_values(report), report)


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(description=__doc__)
    ap.add_argument("--cdl", action="store_true", help="simulate the CDLs (written from the circuit) instead of kpex netlists")
    ap.add_argument("--report", type=Path, help=f"run every bench tests/test_08 gates and write the kept report here "
                                                f"({PROOF_COMMAND}: {PROOF.relative_to(ROOT)})")
    ap.add_argument("--jobs", type=int, default=2, help="ngspice runs at once (--report)")
    a = ap.parse_args(argv)
    if a.report:
        bad = write_proof(a.report, a.jobs)
        print(f"wrote {a.report}")
        for b in bad:
            print(f"gate: {b}", file=sys.stderr)
        return 1 if bad else 0
    pex = not a.cdl
    nets = netlists(pex, PROOF_CELLS)
    for corner, vdd in SUPPLY.items():
        v = timer(corner, nets)
        ps = {k: round(x * 1e12) for k, x in v.items() if k[-2:] == "_a"}
        print(f"timer {corner}: D1 {ps['d1_a']} D2 {ps['d2_a']} D3 {ps['d3_a']} ps | lines: PCHB off {ps['pch_off_a']} "
              f"SE0 {ps['se0_a']} RWL {ps['rwl_a']} SAE {ps['sae_a']} SAE end {ps['sae_end_a']} PCHB on {ps['pch_on_a']}"
              f" | problems {timer_check(v, vdd)}")
        print(f"timer {corner}: shortest CLK high {min_clk_high(corner, nets) * 1e12:.0f} ps")
        r = rowctl(corner, nets)
        print(f"rowctl {corner}: WIN->SE {r['t_se_rise_0'] * 1e12:.0f}/{r['t_se_fall_0'] * 1e12:.0f} ps, WIN->RWL far "
              f"{r['t_rwl_rise_0'] * 1e12:.0f}/{r['t_rwl_fall_0'] * 1e12:.0f} ps | {rowctl_check(r, vdd)}")
        s = colsel(corner, nets)
        print(f"colsel {corner}: {colsel_check(s, vdd)}")
        for vv in IREF_VDD:
            i = iref(corner, vv, nets=nets)
            print(f"iref {corner} {vv} V: {i['iref'] * 1e6:.1f} uA at {i['v_iref']:.3f} V")
    return 0


if __name__ == "__main__":
    sys.exit(main())
