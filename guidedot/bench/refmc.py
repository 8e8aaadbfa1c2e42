"""Monte Carlo of the reference level REF: its spread from device mismatch at typ, slow and fast.

What is measured: the DC level of REF, the sense amps' reference, set by the reference row's
programmed bit (gd_rombit2_via on the dummy bitline RBL0, wordline RWL at VDD) pulling down
through gd_colmux4p_ref's PMOS pass gate (RBL0..RBL2 joined onto DL = REF) against gd_sa_ref's
PMOS load from VDD. gd_precharge sits on RBL0..RBL2 and the mux's DL precharge is there too, all
held off (PCHB high); BL3 and SELB0..3 on VDD, SAE at 0, TBL on VDD. The sense amps' REF inputs
are gates (capacitance only at DC) and are left out.

How: sim/ref_mc.sp, one ngspice `op` per run, the cells converted from views/cdl (or the
netlists the caller names). Mismatch: the kit's *_mismatch sections (Corner.lib_lines(
mismatch=True)), one run per sample with `.option seed=<first_seed + i>`, a fixed number of
samples. Nominal: the same deck with the plain sections. Corners as spice.CORNERS (typ 25 C,
slow 125 C, fast -40 C) with VDD 1.2 / 1.08 / 1.32 V (tech.VDD_NOM -+ VDD_TOL, as
macro_read.VDD). A run that fails, or a REF that is missing or not finite, raises SpiceError;
so does a set of samples that are all equal (the seed did not reach the mismatch).

`python -m guidedot.bench.refmc [--mc N] [--corners typ slow fast]` prints a markdown table.
"""
from __future__ import annotations

import argparse
import math
import statistics as st
import sys
import time
from dataclasses import dataclass
from pathlib import Path
from typing import Mapping

from guidedot.tech import VDD_NOM, VDD_TOL
from guidedot.bench.spice import CORNERS, SpiceError, run_many, template

VDD = {"typ": VDD_NOM, "slow": round(VDD_NOM * (1 - VDD_TOL), 4), "fast": round(VDD_NOM * (1 + VDD_TOL), 4)}
CELLS = ["gd_rombit2_via", "gd_precharge", "gd_colmux4p_ref", "gd_sa_ref"]


def ref_job(corner: str, seed: int | None, nets: Mapping[str, Path] | None = None) -> dict:
    """One run: a mismatch sample (seed) or the nominal level (seed None)."""
    c = CORNERS[corner]
    vdd = VDD[corner]
    mc = seed is not None
    deck = template("ref_mc.sp", title=f"{corner} VDD={vdd:g} " + (f"mismatch sample {seed}" if mc else "nominal"),
                    seed_option=f".option seed={seed}" if mc else "* nominal models (no mismatch, no seed)",
                    libs=c.lib_lines(mismatch=mc), temp=c.temp, vdd=vdd)
    run = f"ref_mc_{corner}_s{seed:05d}" if mc else f"ref_nom_{corner}"
    return dict(run=run, deck=deck, cells=CELLS, netlists=nets, need=["ref", "rbl0", "idd"])


@dataclass
class RefSpread:
    corner: str
    vdd: float
    samples: list[float]      # REF (V) per mismatch sample, seeds first_seed .. first_seed + n - 1
    nominal: float            # REF (V) with the nominal models
    seeds: list[int]

    @property
    def mean(self) -> float:
        return st.mean(self.samples)

    @property
    def sigma(self) -> float:
        """Sample standard deviation (n - 1)."""
        return st.stdev(self.samples)

    def worst(self) -> tuple[int, float]:
        """(seed, deviation from the mean in sigmas) of the sample farthest from the mean."""
        m, s = self.mean, self.sigma
        i = max(range(len(self.samples)), key=lambda k: abs(self.samples[k] - m))
        return self.seeds[i], (self.samples[i] - m) / s


def _values(res, label: str) -> float:
    v = res["ref"]
    if not math.isfinite(v):        # run_deck's need= already refuses this; kept as a guard
        raise SpiceError(f"{res.deck}: REF not finite ({label})")
    return v


def _spreads(n: int, corners: list[str], first_seed: int, nets, workers: int | None) -> dict[str, RefSpread]:
    if n < 2:
        raise ValueError("a sigma needs at least 2 samples")
    seeds = [first_seed + i for i in range(n)]
    jobs = []
    for corner in corners:
        jobs += [ref_job(corner, None, nets)] + [ref_job(corner, s, nets) for s in seeds]
    res = run_many(jobs, workers)
    out = {}
    for k, corner in enumerate(corners):
        part = res[k * (n + 1):(k + 1) * (n + 1)]
        nom = _values(part[0], f"{corner} nominal")
        samples = [_values(r, f"{corner} seed {s}") for r, s in zip(part[1:], seeds)]
        if len(set(samples)) == 1:
            raise SpiceError(f"{corner}: all {n} samples give REF = {samples[0]:g} V: the seed did not reach the mismatch")
        out[corner] = RefSpread(corner, VDD[corner], samples, nom, seeds)
    return out


def ref_spread(n: int, corner: str, first_seed: int = 1, nets=None) -> RefSpread:
    """REF over n mismatch samples (seeds first_seed ..) and its nominal level, at one corner."""
    return _spreads(n, [corner], first_seed, nets, None)[corner]


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--mc", type=int, default=100, help="mismatch samples per corner")
    ap.add_argument("--corners", nargs="+", choices=list(CORNERS), default=["typ", "slow", "fast"])
    ap.add_argument("--first-seed", type=int, default=1)
    ap.add_argument("--jobs", type=int, default=None, help="parallel ngspice runs (default: SIM_JOBS or the usable cores)")
    a = ap.parse_args(argv)
    t0 = time.time()
    out = _spreads(a.mc, a.corners, a.first_seed, None, a.jobs)
    wall = time.time() - t0
    print("| corner | VDD | samples | nominal REF V | mean REF V | sigma mV |\n|---|---|---|---|---|---|")
    for corner in a.corners:
        r = out[corner]
        print(f"| {corner} | {r.vdd:.2f} | {len(r.samples)} | {r.nominal:.4f} | {r.mean:.4f} | {r.sigma * 1e3:.2f} |")
    print()
    for corner in a.corners:
        r = out[corner]
        seed, z = r.worst()
        print(f"{corner}: REF {min(r.samples):.4f} .. {max(r.samples):.4f} V, {len(set(r.samples))} distinct, "
              f"farthest seed {seed} at {z:+.2f} sigma")
    print(f"\n(seeds {a.first_seed}..{a.first_seed + a.mc - 1}, schematic netlists from views/cdl, wall time {wall:.0f} s)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
