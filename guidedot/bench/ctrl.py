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

`python -m guidedot.bench.ctrl [--cdl]` prints every number (kpex netlists unless --cdl).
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

# reads of the timer bench: name -> (CLK edge, CLK high time); CSQ low around read C
SHORT_HIGH = 0.3e-9
# 5 ns apart: a read with the sense instant from the replica, its reset waiting for the replica's
# precharge, takes up to about 4 ns at slow on the extracted cells
READS = {"a": (1e-9, 2.5e-9), "b": (6e-9, SHORT_HIGH), "c": (11e-9, 2e-9), "d": (16e-9, 2e-9), "e": (21e-9, 2e-9)}
CSQ_LOW = (10e-9, 15.5e-9)             # CSQ changes between reads, as a register would
T_STOP = 28e-9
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


def _clk(vdd: float, short_high: float = SHORT_HIGH) -> str:
    pts = [(0.0, 0.0)]
    for r, (t0, high) in READS.items():
        high = short_high if r == "b" else high
        pts += [(t0 - EDGE / 2, 0.0), (t0 + EDGE / 2, vdd), (t0 + high - EDGE / 2, vdd), (t0 + high + EDGE / 2, 0.0)]
    return pwl(pts)


def _replica_wordline(corner: str, vdd: float) -> str:
    """The wordline of the replica's bit: T_WL after each CLK edge for 1 ns, except at read c
    (CSQ low) and read e (no wordline)."""
    pts = [(0.0, 0.0)]
    for r, (t0, _) in READS.items():
        if r not in ("c", "e"):
            t1 = t0 + T_WL[corner]
            pts += [(t1 - EDGE / 2, 0.0), (t1 + EDGE / 2, vdd), (t1 + 1e-9, vdd), (t1 + 1e-9 + EDGE, 0.0)]
    return pwl(pts)


def _csq(vdd: float) -> str:
    a, b = CSQ_LOW
    return pwl([(0.0, vdd), (a, vdd), (a + EDGE, 0.0), (b, 0.0), (b + EDGE, vdd)])


def _timer_measures(vdd: float) -> str:
    h = vdd / 2
    lines = []
    for r, (t0, _) in READS.items():
        td = t0 - 0.2e-9
        if r == "c":
            for node, kind in QUIET.items():
                lines.append(f"meas tran {kind}_{node}_c {kind} v({node}) from={td:.4g} to={CSQ_LOW[1] - 0.1e-9:.4g}")
            lines.append(f"meas tran en_c find v(en) at={t0 + 1e-9:.4g}")
            continue
        lines.append(f"meas tran en_{r} find v(en) at={t0 + 1e-9:.4g}")
        for name, (node, edge) in DELAYS.items():
            lines.append(f"meas tran {name}_{r} trig v(clk) val={h} td={td:.4g} rise=1 "
                         f"targ v({node}) val={h} td={td:.4g} {edge}=1")
    return "\n".join(lines)


def timer(corner: str, nets=None, tag: str = "", short_high: float = SHORT_HIGH) -> dict[str, float]:
    """One run of the timer bench; delays in s from the CLK edge, levels in V; short_high: the
    CLK high time of read b."""
    c, vdd = CORNERS[corner], SUPPLY[corner]
    deck = template("ctrl_timer.sp", title=f"{corner}, VDD {vdd} V", libs=c.lib_lines(), temp=c.temp, vdd=vdd,
                    edges=" ".join(f"{t0:g}" for t0, _ in READS.values()),
                    csq_text=f"low from {CSQ_LOW[0]:g} to {CSQ_LOW[1]:g} s", clk=_clk(vdd, short_high), csq=_csq(vdd),
                    c_wire=C_WIRE, r_pchb=R_PCHB, c_pchb=C_PCHB, c_se=C_SE, r_sae=R_SAE, c_sae=C_SAE,
                    c_selb=C_SELB, c_dlpchb=C_DLPCHB, c_tbl=C_TBL,
                    t_wl_ps=f"{T_WL[corner] * 1e12:g}", wlr=_replica_wordline(corner, vdd), rwl_load=row_load("rwl", RWL_COLS, gate_cap(corner, vdd), tag="rwl"),
                    tstep=2e-12, tstop=T_STOP, measures=_timer_measures(vdd))
    need = [f"{n}_{r}" for r in READS if r != "c" for n in DELAYS] + [f"{k}_{n}_c" for n, k in QUIET.items()]
    res = run_deck(f"ctrl_timer_{corner}{tag}", deck, cells=TIMER_CELLS, netlists=nets, need=need)
    return dict(res.values)


def timer_check(v: dict[str, float], vdd: float) -> list[str]:
    """The read sequence, the one-shot and the quiet deselected edge; [] when all hold."""
    bad = []
    hi, lo = 0.9 * vdd, 0.1 * vdd
    for r in ("a", "b", "d", "e"):
        d = {n: v[f"{n}_{r}"] for n in DELAYS}
        if not 0 < d["d0"] < d["d1"] < d["d2"] < d["d3"]:
            bad.append(f"read {r}: PCHB_N fall, WIN, SAEF, RUN end out of order: {d['d0']:.3g} {d['d1']:.3g} "
                       f"{d['d2']:.3g} {d['d3']:.3g}")
        # the wordlines close as SAE fires; SAE falls before RUN ends
        if not d["d2"] - 50e-12 <= d["win_end"] < d["d3"]:
            bad.append(f"read {r}: WIN ends at {d['win_end']:.3g} s, not between SAEF {d['d2']:.3g} s "
                       f"and RUN's end {d['d3']:.3g} s")
        if not d["saew_end"] < d["d3"]:
            bad.append(f"read {r}: the window SAEW closes at {d['saew_end']:.3g} s, after RUN's end {d['d3']:.3g} s")
        # on the lines: precharge off before the wordline, wordline before SAE, all end after SAE
        if not (d["pch_off"] < d["rwl"] and d["dlp_off"] < d["rwl"]):
            bad.append(f"read {r}: precharge still on when the wordline rises")
        if not (d["se0"] < d["sae"] and d["rwl"] < d["sae"]):
            bad.append(f"read {r}: SAE before the wordline")
        if not d["sae_end"] - d["sae"] > 150e-12:
            bad.append(f"read {r}: SAE high only {d['sae_end'] - d['sae']:.3g} s")
        if not min(d["pch_on"], d["dlp_on"]) > d["sae_end"]:
            bad.append(f"read {r}: precharge back on before SAE has fallen")
        if v[f"en_{r}"] < hi:
            bad.append(f"read {r}: EN {v[f'en_{r}']:.3f} V with CSQ high")
    # read e: no wordline reaches the replica; the fallback chain fires SAE and ends RUN, later
    if not v["d2_e"] > FALLBACK_AFTER * v["d2_a"]:
        bad.append(f"read e: the fallback's SAEF at {v['d2_e']:.4g} s, not {FALLBACK_AFTER} x the replica's "
                   f"{v['d2_a']:.4g} s")
    for r in ("b", "d"):   # the one-shot: a short CLK high time and later edges read alike
        for n in ("d1", "d2", "d3"):
            if abs(v[f"{n}_{r}"] - v[f"{n}_a"]) > 0.03 * v[f"{n}_a"]:
                bad.append(f"read {r}: {n} {v[f'{n}_{r}']:.4g} s differs from read a's {v[f'{n}_a']:.4g} s")
    for node, kind in QUIET.items():
        x = v[f"{kind}_{node}_c"]
        if (kind == "max" and x > lo) or (kind == "min" and x < hi):
            bad.append(f"read c (CSQ low): {node} moved ({kind} {x:.3f} V)")
    if v["en_c"] > lo:
        bad.append(f"read c: EN {v['en_c']:.3f} V with CSQ low")
    return bad


def one_shot_ok(v: dict[str, float]) -> bool:
    """Read b (short CLK high) gave the same read as read a."""
    return all(abs(v[f"{n}_b"] - v[f"{n}_a"]) <= 0.03 * v[f"{n}_a"] for n in ("d1", "d2", "d3"))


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


def colsel(corner: str, nets=None, tag: str = "") -> dict[str, float]:
    """(A1, A0) through 0, 1, 2, 3 with PCHB_N alternating; SELB levels per step (needed) and the
    address -> SELB delays t_sel_<i> (absent where SELB never switches: colsel_check judges the
    levels, and a reader of the delays finds them missing)."""
    c, vdd = CORNERS[corner], SUPPLY[corner]
    h = vdd / 2
    codes = [0, 1, 2, 3, 0]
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
    out = dict(res.values)
    out["codes"] = codes
    return out


STEP_AT = 0.3e-9                     # inputs change this long after each step starts


def _steps(levels: list[float], times: list[float], at: float = STEP_AT) -> str:
    pts = [(0.0, levels[0])]
    for t0, a, b in zip(times[1:], levels, levels[1:]):
        pts += [(t0 + at, a), (t0 + at + EDGE, b)]
    return pwl(pts)


def colsel_check(v: dict, vdd: float) -> list[str]:
    bad = []
    for i, k in enumerate(v["codes"]):
        for s in range(4):
            x = v[f"selb{s}_{i}"]
            want_low = s == k
            if (want_low and x > 0.1 * vdd) or (not want_low and x < 0.9 * vdd):
                bad.append(f"(A1, A0) = {k}: SELB{s} = {x:.3f} V")
        pchb = v[f"dlpchb_{i}"]
        if (i % 2 == 0 and pchb < 0.9 * vdd) or (i % 2 == 1 and pchb > 0.1 * vdd):
            bad.append(f"step {i}: PCHB {pchb:.3f} V for PCHB_N {'low' if i % 2 == 0 else 'high'}")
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
    return dict(res.values)


def rowctl_check(v: dict, vdd: float) -> list[str]:
    bad = []
    for i, (se, other) in enumerate((("SE0", "SE1"), ("SE1", "SE0"))):
        a2 = i
        if v[f"on_{i}"] < 0.9 * vdd:
            bad.append(f"A2 = {a2}: {se} reaches only {v[f'on_{i}']:.3f} V")
        if v[f"off_{i}"] > 0.1 * vdd:
            bad.append(f"A2 = {a2}: {other} rises to {v[f'off_{i}']:.3f} V")
        if v[f"rwl_max_{i}"] < 0.9 * vdd:
            bad.append(f"A2 = {a2}: RWL far end reaches only {v[f'rwl_max_{i}']:.3f} V")

    return bad


# --- gd_iref ----------------------------------------------------------------------------------
def iref(corner: str, vdd: float, en: bool = True, nets=None, tag: str = "") -> dict[str, float]:
    c = CORNERS[corner]
    deck = template("ctrl_iref.sp", title=f"{corner}, VDD {vdd} V, EN {'high' if en else 'low'}", libs=c.lib_lines(),
                    temp=c.temp, vdd=vdd, en=vdd if en else 0.0)
    res = run_deck(f"ctrl_iref_{corner}_{vdd:g}_{int(en)}{tag}", deck, cells=["gd_iref", "gd_febias"], netlists=nets,
                   need=["iref", "v_iref", "i_vdd"])
    return dict(res.values)


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(description=__doc__)
    ap.add_argument("--cdl", action="store_true", help="simulate the CDLs (written from the circuit) instead of kpex netlists")
    a = ap.parse_args(argv)
    pex = not a.cdl
    nets = netlists(pex, (*TIMER_CELLS, "gd_iref", "gd_febias"))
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
        for vv in (1.08, 1.2, 1.32):
            i = iref(corner, vv, nets=nets)
            print(f"iref {corner} {vv} V: {i['iref'] * 1e6:.1f} uA at {i['v_iref']:.3f} V")
    return 0


if __name__ == "__main__":
    sys.exit(main())
