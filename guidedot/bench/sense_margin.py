"""The read decision against its spread: DL - REF at the SAE instant (guidedot.bench.macro_read,
signed to the stored bit) against N_SIGMA times the combined offset sigma.

    sigma = sqrt(sa ** 2 + ref ** 2 + pattern ** 2)

- sa: the sense amplifier's input offset, a Monte Carlo of gd_senseamp's flat-extracted netlist
  (klayout-pex of the cell; guidedot.bench.periph.sa_offset: the kit's mos_*_mismatch sections,
  one ngspice run per sample with a fixed seed, the trip point by bisection) with DL and REF at
  the corner's reference level, where a decision flips;
- ref: the reference level's own spread from mismatch (guidedot.bench.refmc.ref_spread);
- pattern: the spread of REF at the SAE instant over the compared reads of a read-back run (the
  data, the bias and the kickback of the amps that fired before move it from read to read).

A read passes when the least margin of its bits is at least N_SIGMA * sigma. Fixed seeds
(1 .. n) and fixed sample counts; a sample or value that is not a number raises.

`python -m guidedot.bench.sense_margin [--mc N] [--corners ...]` prints sa and ref per corner;
with configurations (`CONFIG ... [--covering] [--netlist cdl|pex] [--period S] [--jobs N]`) it
reads each at every corner and VCC point (guidedot.bench.macro_read.sweep, whose runs the memo
keeps), on the CDL or the flat extraction, and prints the least margin of the stored 0s and of
the stored 1s of each run in mV and in sigma with its sigma terms; and, from a run of the first
four covering reads at each corner with the wordlines kept, the sense time (SAE 50 % after the
selected wordline's 50 %, least and greatest). It exits 1 naming each run and side short of
N_SIGMA, each wrong word, and each run with no read to judge (none compared, an undecided read).
"""
from __future__ import annotations

import argparse
import math
import statistics as st
import sys
import time
from dataclasses import dataclass

from guidedot.bench import periph, refmc
from guidedot.bench.macro_read import VDD, Readback
from guidedot.cache import pex_netlists

# Near its trip point the latch resolves slowly, and an evaluation a few microvolts from it may
# end short of full swing; a sample counts when that happened only once the bisection's bracket
# was narrower than this (V), 4 % of the ~24 mV offset sigma: its trip point is known to that.
DECIDED_WITHIN = 1e-3
N_SIGMA = 6      # the gate: a read's least margin at least 6 sigma (docs/macro.md)


def sa_sigma(n: int, corner: str, ref_level: float) -> float:
    """Offset sigma (V) of gd_senseamp's extracted netlist, n samples at DL = REF = ref_level."""
    return _finite(sa_samples(n, corner, ref_level).sigma, f"sense amp offset sigma at {corner}")


def sa_samples(n: int, corner: str, ref_level: float, first_seed: int = 1) -> periph.Offset:
    """The offset samples (seeds first_seed ..) of gd_senseamp's extracted netlist at DL = REF =
    ref_level, each one decided (see DECIDED_WITHIN) and, for n > 1, all distinct."""
    off = periph.sa_offset(n, corner, first_seed=first_seed, nets=pex_netlists(["gd_senseamp"]), ref=ref_level,
                           vdd=VDD[corner])
    if n > 1 and off.distinct() < n:
        raise ValueError(f"sense amp Monte Carlo at {corner}: {off.distinct()} distinct samples of {n}")
    if len(off.undecided_span) != n:
        raise ValueError(f"sense amp Monte Carlo at {corner}: {len(off.undecided_span)} undecided spans for {n} samples")
    wide = [s for s in off.undecided_span if not s <= DECIDED_WITHIN]
    if wide:
        raise ValueError(f"sense amp Monte Carlo at {corner}: {len(wide)} of {n} samples had an evaluation that did "
                         f"not resolve to full swing while the bisection's bracket was wider than "
                         f"{DECIDED_WITHIN * 1e3:g} mV (widest {max(wide) * 1e3:.3g} mV): their trip point is not known")
    for k, x in enumerate(off.samples):
        _finite(x, f"sense amp offset at {corner}, seed {first_seed + k}")
    return off


def pattern_sigma(rb: Readback) -> float:
    """Spread (V, sample standard deviation) of REF at the SAE instant over the compared reads."""
    refs = [w.ref_at_sae for w in rb.words]
    if len(refs) < 2:
        raise ValueError(f"{rb.p.name} at {rb.corner}: {len(refs)} compared read(s), a spread needs two")
    if not all(math.isfinite(r) for r in refs):
        raise ValueError(f"{rb.p.name} at {rb.corner}: REF at the SAE instant is not a number in a read")
    return _finite(st.stdev(refs), f"REF spread over the reads of {rb.p.name} at {rb.corner}")


def _finite(x: float, what: str) -> float:
    if not math.isfinite(x):
        raise ValueError(f"{what} is not a number")
    return x


@dataclass(frozen=True)
class Budget:
    """The terms of one corner's sigma (V)."""
    sa: float
    ref: float
    pattern: float

    @property
    def sigma(self) -> float:
        for name, x in (("sa", self.sa), ("ref", self.ref), ("pattern", self.pattern)):
            if not math.isfinite(x) or x < 0:
                raise ValueError(f"sigma term {name} = {x}")
        return math.sqrt(self.sa ** 2 + self.ref ** 2 + self.pattern ** 2)


def sense_times(rb: Readback) -> list[float]:
    """SAE 50 % after the selected wordline's 50 % (s) of every compared read (the wordlines are
    in the run's waveforms: macro_read.probes)."""
    import numpy as np

    from guidedot.bench.macro_read import wave_columns

    col = wave_columns(rb.wave)
    t, half = col["time"], rb.vdd / 2
    out = []
    for w in rb.words:
        t0 = rb.period * (w.read + 1)
        wl = col.get(f"v(xrom.wl{w.address // 4})")
        if wl is None or w.address >= rb.p.cfg.words:
            raise ValueError(f"{rb.wave}: no wordline for read {w.read} (address {w.address})")
        m = (t >= t0) & (t <= t0 + rb.period)
        k = np.nonzero(wl[m] > half)[0]
        if not len(k):
            raise ValueError(f"{rb.wave}: wordline {w.address // 4} never rose in read {w.read}")
        i = np.nonzero(m)[0][k[0]]
        t_wl = t[i - 1] + (t[i] - t[i - 1]) * (half - wl[i - 1]) / (wl[i] - wl[i - 1])
        out.append(t0 + w.t_sae - t_wl)
    return out


def least_margin(rb: Readback) -> float:
    """The least margin (V) of any bit of any compared read."""
    m = rb.margins
    if not m:
        raise ValueError(f"{rb.p.name} at {rb.corner}: no compared read")
    return min(m)


SIDES = {0: "stored 0", 1: "stored 1"}


def least_by_side(rb: Readback) -> dict[int, float]:
    """The least margin (V) of the bits that store a 0 (their line holds its precharge against REF)
    and of those that store a 1 (their line falls below REF), over every compared read; a side
    without a bit is an error, not a pass."""
    out: dict[int, float] = {}
    for w in rb.words:
        for b, m in enumerate(w.margin):
            side = (w.expected >> b) & 1
            if not math.isfinite(m):
                raise ValueError(f"{rb.p.name} at {rb.corner}: read {w.read} bit {b}: margin is not a number")
            out[side] = min(out.get(side, m), m)
    missing = [SIDES[s] for s in SIDES if s not in out]
    if missing:
        raise ValueError(f"{rb.p.name} at {rb.corner}: no compared bit {' or '.join(missing)}")
    return out


def short_sides(rb: Readback, sigma: float, n_sigma: float = N_SIGMA) -> list[str]:
    """The sides (stored 0, stored 1) whose least margin is under n_sigma * sigma, one line each."""
    need = n_sigma * _finite(sigma, "sigma")
    return [f"{SIDES[s]}: {m * 1e3:+.1f} mV < {n_sigma:g} x {sigma * 1e3:.1f} mV"
            for s, m in sorted(least_by_side(rb).items()) if not m >= need]


def short_reads(rb: Readback, sigma: float, n_sigma: float = N_SIGMA) -> list[str]:
    """The compared reads whose least margin is under n_sigma * sigma (or not a number: SAE
    never fired), one line each; a run without a compared read is an error, not a pass."""
    need = n_sigma * _finite(sigma, "sigma")
    if not rb.words:
        raise ValueError(f"{rb.p.name} at {rb.corner}: no compared read to judge")
    out = []
    for w in rb.words:
        m = min(w.margin) if all(math.isfinite(x) for x in w.margin) else float("nan")
        if not m >= need:
            out.append(f"read {w.read} (address {w.address}): {m * 1e3:+.1f} mV < {n_sigma:g} x {sigma * 1e3:.1f} mV")
    return out


def judge(rbs: list[Readback], terms: dict, sense: dict, netlist: str) -> tuple[list[str], list[str]]:
    """The table of the runs' least margins and the gate's misses, one line each: a side short of
    N_SIGMA, a wrong word, or a run with no read to judge (none compared, a margin or REF that is
    not a number, an undecided read); no run at all is a miss too."""
    from guidedot.bench.macro_read import UndecidedRead

    lines = ["| macro | netlist | corner | period ns | VCC V | reads | least margin stored 0 / stored 1 mV | "
             "sigma mV (amp, REF, over the reads) | stored 0 / stored 1 in sigma | sense time ps (VCC nominal) |",
             "|---" * 10 + "|"]
    short = [] if rbs else ["no run to judge"]
    for rb in rbs:
        run = f"{rb.p.name} {rb.corner} VCC {rb.vcc:g}"
        try:
            undecided = rb.undecided()
            if undecided:
                raise UndecidedRead("; ".join(undecided))
            sa, ref, _ = terms[rb.corner]
            b = Budget(sa, ref, pattern_sigma(rb))
            side = least_by_side(rb)
            miss = short_sides(rb, b.sigma)
            st_ = sense[(rb.p.name, rb.corner)]
            if not st_:
                raise ValueError("no sense time")
        except (ValueError, KeyError, UndecidedRead) as e:
            short.append(f"{run}: no read to judge ({e})")
            lines.append(f"| {rb.p.name} | {netlist} | {rb.corner} | {rb.period * 1e9:g} | {rb.vcc:g} | "
                         f"{len(rb.words)} | no read to judge | | | |")
            continue
        lines.append(f"| {rb.p.name} | {netlist} | {rb.corner} | {rb.period * 1e9:g} | {rb.vcc:g} | {len(rb.words)} | "
                     f"{side[0] * 1e3:+.0f} / {side[1] * 1e3:+.0f} | {b.sigma * 1e3:.1f} "
                     f"({sa * 1e3:.1f}, {ref * 1e3:.1f}, {b.pattern * 1e3:.1f}) | "
                     f"{side[0] / b.sigma:.1f} / {side[1] / b.sigma:.1f} | {min(st_) * 1e12:.0f}..{max(st_) * 1e12:.0f} |")
        short += [f"{run}: {x}" for x in miss]
        short += [f"{run}: wrong word at read {w.read}" for w in rb.errors()]
    return lines, short


def main(argv=None) -> int:
    from pathlib import Path

    from guidedot.bench import macro_read as M
    from guidedot.rom.config import read_config
    from guidedot.rom.plan import plan

    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("config", type=Path, nargs="*", help="macros whose read-backs to judge")
    ap.add_argument("--mc", type=int, default=100, help="samples per corner (seeds 1..N)")
    ap.add_argument("--corners", nargs="+", default=["typ", "slow", "fast"], choices=sorted(VDD))
    ap.add_argument("--covering", action="store_true", help="the covering reads of each macro, not every word")
    ap.add_argument("--period", type=float, help="CLK period (s; default: the read-back's for the netlist)")
    ap.add_argument("--netlist", choices=M.NETLISTS, default="cdl", help="the macro's CDL or its flat extraction")
    ap.add_argument("--vcc-points", choices=sorted(M.VCC_POINTS), default="all")
    ap.add_argument("--jobs", type=int, default=1)
    ap.add_argument("--report", type=Path, help="append the table, with its run (commit, command, extractions), here")
    a = ap.parse_args(argv)
    t0 = time.time()
    terms = {}
    for corner in a.corners:
        r = refmc.ref_spread(a.mc, corner)
        terms[corner] = (sa_sigma(a.mc, corner, r.nominal), r.sigma, r.nominal)
    short: list[str] = []
    if not a.config:
        print("| corner | VDD | REF nominal V | samples | sense amp sigma mV | REF sigma mV |\n|---|---|---|---|---|---|")
        for corner, (sa, ref, nominal) in terms.items():
            print(f"| {corner} | {VDD[corner]:g} | {nominal:.3f} | {a.mc} | {sa * 1e3:.1f} | {ref * 1e3:.2f} |")
    else:
        cfgs = [read_config(c) for c in a.config]
        rbs = M.sweep(cfgs, a.corners, {c.name: a.period for c in cfgs}, a.jobs, a.vcc_points,
                      covering="all" if a.covering else None, netlist=a.netlist)
        sense = {}
        for cfg in cfgs:
            reads = M.covering_vectors(plan(cfg))[:5]
            for corner in a.corners:
                rb = M.simulate(cfg, corner, a.period or M.default_period(corner, a.netlist), reads,
                                extra=tuple(sorted({f"wl{r.address // 4}" for r in reads})), tag="_wl", netlist=a.netlist)
                sense[(cfg.name, corner)] = sense_times(rb)
        lines, short = judge(rbs, terms, sense, a.netlist)
        print("\n".join(lines))
        if a.report:
            what = "the covering reads" if a.covering else "every word"
            made = "; ".join(f"{c.name}: {M.pex_macro(c).name}" for c in cfgs) if a.netlist == "pex" else "-"
            with a.report.open("a") as f:
                f.write(f"\n{what}, {a.netlist}; commit {M.commit(a.report)}; command `python -m "
                        f"guidedot.bench.sense_margin {' '.join(argv if argv is not None else sys.argv[1:])}`; "
                        f"extractions (name_digest of their inputs) {made}; {a.mc} samples per sigma term:\n\n"
                        + "\n".join(lines) + "\n")
    print(f"\n({a.mc} samples per sigma term and corner, seeds 1..{a.mc}; {time.time() - t0:.0f} s)")
    if short:
        print(f"error: {len(short)} miss(es) of the {N_SIGMA}-sigma gate:\n  " + "\n  ".join(short), file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
