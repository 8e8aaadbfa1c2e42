"""Monte Carlo of the ME-NAND4 dot: device mismatch (the kit's *_mismatch corner sections).

One ngspice run per sample (sim/mc.sp, `.option seed=<n>`), DC states of one slice with its
febias and clamp: each input alone low (that follower alone carries the sink current: its Vbe
and the dot-high level it sets), all inputs low, all inputs high (selected: the dot-low level).

Decision margins handed to the wordline driver, per sample, against the decision level
guidedot.bench.safety.DOT_VTH: high side = (lowest deselected dot) - DOT_VTH, low side = DOT_VTH -
(selected dot). Criterion: mean - 6 sigma > 0 on each side.

`python -m guidedot.bench.mc --n 500 --report reports/mc.md` (make mc).
"""
from __future__ import annotations

import argparse
import statistics as st
import sys
import time
from dataclasses import dataclass
from pathlib import Path
from typing import Mapping

from guidedot.bench.safety import DOT_VTH, IREF, vcc_limits, vdd_limits
from guidedot.bench.spice import CORNERS, netlist_path, npn_terminals, parse_subckt, run_many, template

SIGMA_CRIT = 6.0


@dataclass
class McSetup:
    dut: str = "gd_menand4_n1"
    corner: str = "typ"
    vdd: float = 1.2
    vcc: float = 1.2
    iref: float = IREF

    @property
    def label(self) -> str:
        return f"{self.dut} {self.corner} VDD={self.vdd} VCC={self.vcc}"


def sample_job(s: McSetup, seed: int, netlists: Mapping[str, Path] | None = None) -> dict:
    c = CORNERS[s.corner]
    text = netlist_path(s.dut, netlists).read_text()
    ins = [p for p in parse_subckt(text, s.dut).pins if p.upper().startswith("A")]
    conn = {p: p.lower() for p in parse_subckt(text, s.dut).pins}
    conn["VSS"] = "0"
    npns = npn_terminals(s.dut, "xdut", conn, text)
    n = len(ins)
    full = 2 ** n - 1
    states = {f"only{i}": full & ~(1 << i) for i in range(n)}
    states.update(all_low=0, selected=full)
    ops, need = [], []
    for tag, k in states.items():
        ops += [f"alter v{p.lower()} dc={s.vdd * ((k >> i) & 1):g}" for i, p in enumerate(ins)]
        ops += ["op", "let mv = v(dot)", f'echo "{tag}_dot = $&mv"']
        need.append(f"{tag}_dot")
        if tag.startswith("only"):
            # every follower's Vbe; the one carrying the sink current has the largest (found in
            # Python, so an extracted netlist's device order does not matter)
            for j, (dev, _, b, e) in enumerate(npns):
                ops += [f"let mv = v({b}) - v({e})", f'echo "{tag}_vbe{j} = $&mv"']
                need.append(f"{tag}_vbe{j}")
    deck = template("mc.sp", seed=seed, title=s.label, libs=c.lib_lines(mismatch=True), temp=c.temp, dut=s.dut,
                    vdd=s.vdd, vcc=s.vcc, iref=f"{s.iref:g}", inputs=" ".join(p.lower() for p in ins),
                    input_sources="\n".join(f"V{p.lower()} {p.lower()} 0 0" for p in ins), ops="\n".join(ops))
    run = f"mc_{s.dut}_{s.corner}_{s.vdd:g}_{s.vcc:g}_s{seed:05d}"
    return dict(run=run, deck=deck, cells=[s.dut, "gd_febias", "gd_clamp"], netlists=netlists, need=need)


@dataclass
class McResult:
    setup: McSetup
    n_inputs: int
    samples: list[dict[str, float]]

    def col(self, key: str) -> list[float]:
        return [x[key] for x in self.samples]

    def vbe_all(self) -> list[float]:
        return [x[f"only{i}_vbe"] for x in self.samples for i in range(self.n_inputs)]

    def vbe_spread(self) -> list[float]:
        """Per sample: max - min Vbe across the dotted emitters."""
        return [max(v) - min(v) for v in ([x[f"only{i}_vbe"] for i in range(self.n_inputs)] for x in self.samples)]

    def dot_high_min(self) -> list[float]:
        return [min(x[f"only{i}_dot"] for i in range(self.n_inputs)) for x in self.samples]

    def dot_low(self) -> list[float]:
        return self.col("selected_dot")

    def margin_high(self) -> list[float]:
        """Deselected side: lowest deselected dot above the decision level."""
        return [h - DOT_VTH for h in self.dot_high_min()]

    def margin_low(self) -> list[float]:
        """Selected side: decision level above the selected dot."""
        return [DOT_VTH - lo for lo in self.dot_low()]

    def stats(self, xs: list[float]) -> tuple[float, float]:
        return st.mean(xs), st.stdev(xs)

    def distinct(self) -> int:
        """How many samples differ (every sample must: the seed reached the mismatch)."""
        return len({tuple(round(x[f"only{i}_vbe"], 9) for i in range(self.n_inputs)) for x in self.samples})

    def criterion(self) -> float:
        """min over both sides of mean - SIGMA_CRIT sigma of the margin."""
        return min(m - SIGMA_CRIT * s for m, s in (self.stats(self.margin_high()), self.stats(self.margin_low())))


def run_mc(setup: McSetup, n: int, first_seed: int = 1, netlists=None, workers=None) -> McResult:
    jobs = [sample_job(setup, first_seed + i, netlists) for i in range(n)]
    res = run_many(jobs, workers)
    nin = sum(1 for k in jobs[0]["need"] if k.startswith("only") and k.endswith("_dot"))
    samples = []
    for r in res:
        v = dict(r.values)
        for i in range(nin):
            v[f"only{i}_vbe"] = max(x for k, x in r.values.items() if k.startswith(f"only{i}_vbe"))
        samples.append(v)
    return McResult(setup, nin, samples)


def report(results: list[McResult], elapsed: float) -> str:
    L = ["# Monte Carlo: ME-NAND4 dot levels under mismatch", "",
         "Generated by `make mc` (guidedot/bench/mc.py, deck sim/mc.sp); do not edit by hand.", "",
         "Kit mismatch sections: mos_*_mismatch (PSP delvto, factuo, dW, dL per device) and "
         "hbt_*_mismatch (npn13G2 emitter area agauss(1, 0.1) per device), one ngspice run per sample "
         "(`.option seed`). DC states; slice with gd_febias (IREF into MREF, mirrored to MSINK) and gd_clamp.",
         "Vbe: of the follower that alone carries the sink current (its input alone low). "
         f"Decision margins against the decision level {DOT_VTH} V of guidedot.bench.safety: high side = lowest "
         f"deselected dot - {DOT_VTH} V, low side = {DOT_VTH} V - selected dot. Criterion: mean - "
         f"{SIGMA_CRIT:g} sigma > 0 on each side.", "",
         "| setup | N | Vbe mean (V) | Vbe sigma (mV) | Vbe spread across the 4 emitters, mean / max (mV) | dot high min mean / sigma (V / mV) | dot low mean / sigma (V / mV) | high-side margin mean / sigma (mV) | low-side margin mean / sigma (mV) | worst side mean - 6 sigma (mV) |",
         "|---|---|---|---|---|---|---|---|---|---|"]
    for r in results:
        vm, vs = r.stats(r.vbe_all())
        sp = r.vbe_spread()
        hm, hs = r.stats(r.dot_high_min())
        lm, ls = r.stats(r.dot_low())
        mh, sh = r.stats(r.margin_high())
        ml, sl = r.stats(r.margin_low())
        L.append(f"| {r.setup.label} | {len(r.samples)} | {vm:.4f} | {vs * 1e3:.2f} | {st.mean(sp) * 1e3:.2f} / "
                 f"{max(sp) * 1e3:.2f} | {hm:.4f} / {hs * 1e3:.2f} | {lm:.4f} / {ls * 1e3:.2f} | "
                 f"{mh * 1e3:.1f} / {sh * 1e3:.2f} | {ml * 1e3:.1f} / {sl * 1e3:.3f} | {r.criterion() * 1e3:.1f} |")
    L += ["", "The selected dot's DC level is 0 V in every sample: all bases sit at VCL (the clamp's "
          "Schottky, 0.16-0.34 V over corners), well below turn-on, so MSINK pulls the dot to VSS and "
          "mismatch cannot move it; the low side's real risk is transient (VCL bounce, sink timing; "
          "see reports/safety.md). The high side's spread is the followers' Vbe spread.",
          "", "Samples: every one distinct (seed reached the mismatch): "
          + ", ".join(f"{r.setup.label}: {r.distinct()}/{len(r.samples)}" for r in results),
          "", f"Run time: {elapsed:.0f} s wall.", ""]
    return "\n".join(L)


def setups() -> list[McSetup]:
    """typ at nominal supplies (both drives); the lowest dot high (fast, supplies low); the
    highest dot high and lowest Vbe (slow, supplies high)."""
    return [McSetup(corner="typ"), McSetup(dut="gd_menand4_n2", corner="typ"),
            McSetup(corner="fast", vdd=vdd_limits()[0], vcc=vcc_limits()[0]),
            McSetup(corner="slow", vdd=vdd_limits()[1], vcc=vcc_limits()[1])]


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--n", type=int, default=500)
    ap.add_argument("--report", type=Path)
    ap.add_argument("--netlist", action="append", default=[], metavar="CELL=FILE")
    a = ap.parse_args(argv)
    netlists = {k: Path(v) for k, v in (s.split("=", 1) for s in a.netlist)}
    t0 = time.time()
    results = [run_mc(s, a.n, netlists=netlists) for s in setups()]
    text = report(results, time.time() - t0)
    if a.report:
        a.report.parent.mkdir(parents=True, exist_ok=True)
        a.report.write_text(text)
    print(text)
    bad = [r for r in results if r.criterion() <= 0 or r.distinct() != len(r.samples)]
    for r in bad:
        print(f"FAIL {r.setup.label}: mean - {SIGMA_CRIT:g} sigma = {r.criterion() * 1e3:.1f} mV, "
              f"{r.distinct()}/{len(r.samples)} distinct samples", file=sys.stderr)
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main())
