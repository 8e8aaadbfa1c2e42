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

`python -m guidedot.bench.sense_margin [--mc N] [--corners ...]` prints sa and ref per corner.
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

N_SIGMA = 6


def sa_sigma(n: int, corner: str, ref_level: float) -> float:
    """Offset sigma (V) of gd_senseamp's extracted netlist, n samples at DL = REF = ref_level."""
    off = periph.sa_offset(n, corner, nets=pex_netlists(["gd_senseamp"]), ref=ref_level, vdd=VDD[corner])
    if off.distinct() < n:
        raise ValueError(f"sense amp Monte Carlo at {corner}: {off.distinct()} distinct samples of {n}")
    return _finite(off.sigma, f"sense amp offset sigma at {corner}")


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


def least_margin(rb: Readback) -> float:
    """The least margin (V) of any bit of any compared read."""
    m = rb.margins
    if not m:
        raise ValueError(f"{rb.p.name} at {rb.corner}: no compared read")
    return min(m)


def short_reads(rb: Readback, sigma: float, n_sigma: float = N_SIGMA) -> list[str]:
    """The compared reads whose least margin is under n_sigma * sigma (or not a number: SAE
    never fired), one line each."""
    need = n_sigma * _finite(sigma, "sigma")
    out = []
    for w in rb.words:
        m = min(w.margin) if all(math.isfinite(x) for x in w.margin) else float("nan")
        if not m >= need:
            out.append(f"read {w.read} (address {w.address}): {m * 1e3:+.1f} mV < {n_sigma:g} x {sigma * 1e3:.1f} mV")
    return out


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--mc", type=int, default=100, help="samples per corner (seeds 1..N)")
    ap.add_argument("--corners", nargs="+", default=["typ", "slow", "fast"], choices=sorted(VDD))
    a = ap.parse_args(argv)
    t0 = time.time()
    print("| corner | VDD | REF nominal V | samples | sense amp sigma mV | REF sigma mV |\n|---|---|---|---|---|---|")
    for corner in a.corners:
        r = refmc.ref_spread(a.mc, corner)
        sa = sa_sigma(a.mc, corner, r.nominal)
        print(f"| {corner} | {VDD[corner]:g} | {r.nominal:.3f} | {a.mc} | {sa * 1e3:.1f} | {r.sigma * 1e3:.2f} |")
    print(f"\n({a.mc} samples per term and corner, seeds 1..{a.mc}, {time.time() - t0:.0f} s)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
