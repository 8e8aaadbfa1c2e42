"""Benches of the read-path periphery: gd_senseamp and gd_outlatch.

Sense amplifier (sim/sa_tran.sp, sim/sa_offset.sp)
  The data line DL is precharged to VDD and a selected programmed bit pulls it down; the
  sense amplifier fires (SAE) once the bitline has swung BL_SWING. REF is a fixed level
  VDD - BL_SWING / 2 from a reference generator shared by all columns (a divider or a dummy
  column at half discharge, outside this cell), so either decision has a margin of
  BL_SWING / 2 at the input. Offset budget: 6 sigma of the input-referred offset must stay
  below that margin, i.e. sigma < OFFSET_BUDGET.
Output latch (sim/ol_chain.sp)
  Set-reset latch behind the sense amplifier (S = Q, R = QB): with it, an output register on
  the rising edge of SAE. Benched as the chain SA + latch: clock-to-Q (SAE 50 % to DOUT 50 %),
  DOUT held through precharge, and setup / hold of DL about SAE rising, found by bisection of
  the DL edge time.

`python -m guidedot.bench.periph [--pex]` prints every number.
"""
from __future__ import annotations

import argparse
import statistics as st
import sys
import time
from dataclasses import dataclass, field
from pathlib import Path

from guidedot.cache import pex_netlists
from guidedot.bench.spice import CORNERS, ROOT, pwl, run_deck, run_many, template

VDD = 1.2
BL_SWING = 0.50                      # data-line swing at SAE (V); see the offset budget
REF = VDD - BL_SWING / 2             # 0.95 V
OFFSET_BUDGET = BL_SWING / 2 / 6     # 41.7 mV sigma
CLOAD = 5e-15                        # Q/QB load (output latch input + wire)
T_ON, EDGE, T_STOP = 1e-9, 50e-12, 2.5e-9


def netlists(pex: bool, cells=("gd_senseamp", "gd_outlatch")) -> dict[str, Path]:
    if not pex:
        return {}
    return pex_netlists(cells)


def sa_eval(corner: str, dl: float, ref: float = REF, nets=None, tag: str = "") -> dict[str, float]:
    c = CORNERS[corner]
    deck = template("sa_tran.sp", title=f"{corner} DL={dl:g} REF={ref:g}", libs=c.lib_lines(), temp=c.temp,
                    vdd=VDD, dl=dl, ref=ref, t_on=T_ON, t_on_e=T_ON + EDGE, cload=CLOAD, tstop=T_STOP,
                    t_pre=T_ON * 0.9, vhalf=VDD / 2)
    r = run_deck(f"sa_tran_{corner}_{dl:g}_{ref:g}{tag}", deck, cells=["gd_senseamp"], netlists=nets,
                 need=["q_pre", "qb_pre", "q_end", "qb_end", "t_res"])
    v = dict(r.values)
    v["t_res"] -= EDGE / 2
    return v


def sa_function(corner: str, nets=None, tag: str = "") -> dict[str, dict[str, float]]:
    """Read-1 (DL = VDD - BL_SWING) and read-0 (DL = VDD) against REF."""
    return {"one": sa_eval(corner, VDD - BL_SWING, nets=nets, tag=tag),
            "zero": sa_eval(corner, VDD, nets=nets, tag=tag)}


def decision(v: dict[str, float]) -> int | None:
    """1 if Q high and QB low at the end, 0 if the reverse, None if not full swing."""
    hi, lo = 0.9 * VDD, 0.1 * VDD
    if v["q_end"] > hi and v["qb_end"] < lo:
        return 1
    if v["qb_end"] > hi and v["q_end"] < lo:
        return 0
    return None


OFFSET_SPAN = 0.15        # V: the bisection's bracket, DL - REF from -span to +span
OFFSET_STEPS = 14         # bisection steps: span / 2**13 = 18 uV resolution
# Each evaluation runs this long: a few microvolts from its trip point the latch takes over 1.5 ns
# to reach full swing at slow (2.5 ns left evaluations of 12 slow samples short of it, 4 ns none;
# typ and fast resolved within 2.5 ns). sa_sigma refuses a sample that did not.
OFFSET_T_STOP = {"typ": T_STOP, "fast": T_STOP, "slow": 4e-9}


class OffsetError(ValueError):
    """A Monte Carlo sample whose trip point was not found inside the bracket."""


def offset_job(corner: str, seed: int, nets=None, ref: float = REF, vdd: float = VDD,
               span: float = OFFSET_SPAN) -> dict:
    """One Monte Carlo sample; ref: the common mode of DL and REF at the decision."""
    c = CORNERS[corner]
    deck = template("sa_offset.sp", seed=seed, title=f"{corner} REF={ref:g}", libs=c.lib_lines(mismatch=True),
                    temp=c.temp, vdd=vdd, ref=ref, t_on=T_ON, t_on_e=T_ON + EDGE, cload=CLOAD, tstop=OFFSET_T_STOP[corner],
                    vhalf=vdd / 2, span=span, iters=OFFSET_STEPS)
    tag = "" if (ref, vdd) == (REF, VDD) else f"_cm{ref * 1e3:.0f}_{vdd * 1e3:.0f}"
    tag += "" if span == OFFSET_SPAN else f"_span{span * 1e3:g}"
    return dict(run=f"sa_offset_{corner}{tag}_s{seed:05d}", deck=deck, cells=["gd_senseamp"], netlists=nets,
                need=["offset", "qsup", "bracket_lo_reads", "bracket_hi_reads", "undecided_span"])


@dataclass
class Offset:
    samples: list[float]
    undecided: int                # samples with an evaluation short of full swing
    qsup: list[float]
    undecided_span: list[float] = field(default_factory=list)   # per sample: the widest bracket (V) at which one was

    def distinct(self) -> int:
        """Samples that differ (offset, supply charge): the seed reached the mismatch."""
        return len({(round(o, 6), round(q, 19)) for o, q in zip(self.samples, self.qsup)})

    @property
    def sigma(self) -> float:
        return st.stdev(self.samples)

    @property
    def mean(self) -> float:
        return st.mean(self.samples)


def sa_offset(n: int, corner: str = "typ", first_seed: int = 1, nets=None, ref: float = REF,
              vdd: float = VDD, span: float = OFFSET_SPAN) -> Offset:
    """n samples (seeds first_seed ..); a sample whose trip point lies outside +-span is an
    OffsetError naming it, never an offset of about span."""
    res = run_many([offset_job(corner, first_seed + i, nets, ref, vdd, span) for i in range(n)])
    outside = [f"seed {first_seed + i} (DL - REF = -{span * 1e3:g} mV reads {r['bracket_lo_reads']:g}, "
               f"+{span * 1e3:g} mV reads {r['bracket_hi_reads']:g})"
               for i, r in enumerate(res) if (r["bracket_lo_reads"], r["bracket_hi_reads"]) != (1, 0)]
    if outside:
        raise OffsetError(f"sense amp offset at {corner}: trip point outside the bracket in {len(outside)} of "
                          f"{n} samples: " + "; ".join(outside[:5]))
    return Offset([r["offset"] for r in res], sum(1 for r in res if "undecided" in r.values), [r["qsup"] for r in res],
                  [r["undecided_span"] for r in res])


# --- output latch ---------------------------------------------------------------------------
# Two SAE cycles: high from OL_T1 and OL_T2 for OL_HIGH each.
OL_T1, OL_T2, OL_HIGH, OL_STOP = 0.5e-9, 2.5e-9, 1.0e-9, 4.2e-9


def _sae() -> str:
    pts = [(0, 0)]
    for t0 in (OL_T1, OL_T2):
        pts += [(t0, 0), (t0 + EDGE, VDD), (t0 + OL_HIGH, VDD), (t0 + OL_HIGH + EDGE, 0)]
    return pwl(pts)


def ol_run(corner: str, dl_pts: list[tuple[float, float]], nets=None, tag: str = "",
           clkq: bool = False) -> dict[str, float]:
    c = CORNERS[corner]
    meas = (f"meas tran t_clkq trig v(sae) val={VDD / 2} rise=2 targ v(dout) val={VDD / 2} cross=LAST"
            if clkq else "")
    deck = template("ol_chain.sp", title=f"{corner} {tag}", libs=c.lib_lines(), temp=c.temp, vdd=VDD,
                    dl=pwl(dl_pts), ref=REF, sae=_sae(), cload=CLOAD, tstop=OL_STOP, t1=OL_T1, t2=OL_T2,
                    t_probe1=OL_T2 - 0.1e-9, clkq_meas=meas)
    r = run_deck(f"ol_chain_{corner}_{tag}", deck, cells=["gd_senseamp", "gd_outlatch"], netlists=nets,
                 need=["dout_1", "dout_2"] + (["t_clkq"] if clkq else []))
    v = dict(r.values)
    if clkq:
        v["t_clkq"] -= EDGE / 2
    return v


DL1, DL0 = VDD - BL_SWING, VDD           # data line at SAE for a stored 1 / 0


def ol_function(corner: str, nets=None) -> dict[str, dict[str, float]]:
    """Read 0 then 1 (DOUT rises in cycle 2) and read 1 then 0 (DOUT falls): DOUT after each
    cycle, held while SAE is low; clock-to-Q = SAE 50 % (cycle 2) to DOUT 50 %."""
    t = OL_T2 - 0.5e-9
    up = ol_run(corner, [(0, DL0), (t, DL0), (t + EDGE, DL1)], nets, "01", clkq=True)
    dn = ol_run(corner, [(0, DL1), (t, DL1), (t + EDGE, DL0)], nets, "10", clkq=True)
    return {"01": up, "10": dn}


def _reads_one(corner: str, dl_pts, nets, tag) -> bool:
    v = ol_run(corner, dl_pts, nets, tag)
    return v["dout_2"] > VDD / 2


def ol_setup_hold(corner: str = "typ", nets=None, iters: int = 7) -> tuple[float, float]:
    """Setup: DL falls from the 0 level to the 1 level at t before SAE (cycle 2, 50 %); the
    smallest t still read as 1. Hold: DL rises back from the 1 to the 0 level t after SAE; the
    smallest t still read as 1. Bisection; DOUT read 0 in cycle 1 in both."""
    ts = OL_T2 + EDGE / 2

    def setup_ok(d):
        te = ts - d - EDGE / 2
        return _reads_one(corner, [(0, DL0), (te, DL0), (te + EDGE, DL1)], nets, f"su{d * 1e12:.1f}")

    def hold_ok(d):
        te = ts + d - EDGE / 2
        return _reads_one(corner, [(0, DL0), (OL_T1 + OL_HIGH + 0.2e-9, DL0), (OL_T1 + OL_HIGH + 0.2e-9 + EDGE, DL1),
                                   (te, DL1), (te + EDGE, DL0)], nets, f"ho{d * 1e12:.1f}")

    out = []
    for ok, lo, hi in ((setup_ok, -150e-12, 300e-12), (hold_ok, -100e-12, 300e-12)):
        assert ok(hi) and not ok(lo), "bisection bracket does not bracket"
        for _ in range(iters):
            m = (lo + hi) / 2
            if ok(m):
                hi = m
            else:
                lo = m
        out.append(hi)
    return out[0], out[1]


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--pex", action="store_true", help="simulate build/pex/<cell>.spice")
    ap.add_argument("--mc", type=int, default=30)
    ap.add_argument("--offset-cm", type=float, nargs="+", metavar="V",
                    help="only the offset Monte Carlo, at these input common modes (a markdown table)")
    a = ap.parse_args(argv)
    nets = netlists(a.pex)
    t0 = time.time()
    if a.offset_cm:
        print("| corner | VDD | DL = REF (V) | samples | undecided | mean mV | sigma mV | 3 sigma mV |\n|---|---|---|---|---|---|---|---|")
        for corner, vdd in (("typ", VDD), ("slow", 1.08)):     # IHP's typ_1p20V / slow_1p08V
            for cm in a.offset_cm:
                off = sa_offset(a.mc, corner, nets=nets, ref=cm, vdd=vdd)
                print(f"| {corner} | {vdd:.2f} | {cm:.2f} | {len(off.samples)} | {off.undecided} | {off.mean * 1e3:.1f} | "
                      f"{off.sigma * 1e3:.1f} | {3 * off.sigma * 1e3:.1f} |")
        print(f"\n({a.mc} samples each, {'kpex' if a.pex else 'schematic'} netlist, {time.time() - t0:.0f} s)")
        return 0
    for corner in ("typ", "slow"):
        f = sa_function(corner, nets)
        for k, v in f.items():
            print(f"SA {corner} read-{k}: decision={decision(v)} t_res={v['t_res'] * 1e12:.1f} ps "
                  f"Q/QB pre={v['q_pre']:.3f}/{v['qb_pre']:.3f} end={v['q_end']:.3f}/{v['qb_end']:.3f}")
        for dv in (0.01, -0.01):
            v = sa_eval(corner, REF + dv, nets=nets)
            print(f"SA {corner} DL-REF={dv * 1e3:+.0f} mV: decision={decision(v)} t_res={v['t_res'] * 1e12:.1f} ps")
    off = sa_offset(a.mc, "typ", nets=nets)
    print(f"SA offset typ N={len(off.samples)}: mean={off.mean * 1e3:.2f} mV sigma={off.sigma * 1e3:.2f} mV "
          f"(budget {OFFSET_BUDGET * 1e3:.1f} mV); margin at {BL_SWING * 1e3:.0f} mV swing: "
          f"{(BL_SWING / 2 - abs(off.mean) - 6 * off.sigma) * 1e3:.1f} mV beyond 6 sigma")
    for corner in ("typ", "slow"):
        for k, v in ol_function(corner, nets).items():
            print(f"OL {corner} read {k}: SAE-to-DOUT={v['t_clkq'] * 1e12:.1f} ps DOUT after cycle 1/2="
                  f"{v['dout_1']:.3f}/{v['dout_2']:.3f}")
    s, h = ol_setup_hold("typ", nets)
    print(f"OL typ: setup={s * 1e12:.1f} ps hold={h * 1e12:.1f} ps")
    print(f"time {time.time() - t0:.0f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
