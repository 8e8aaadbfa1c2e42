"""Where a read's time goes: CLK -> the selected wordline -> the replica bitline's trip -> SAE ->
DOUT, each 50 % to 50 %, on every compared read of a read-back run (guidedot.bench.macro_read)
whose wordlines and replica bitline (TBL, the dummy group's fourth bitline RBL3) are kept.

    python -m guidedot.bench.stages CONFIG [--corner typ] [--netlist cdl|pex] [--period S] [--report FILE]

The covering reads (macro_read.covering_vectors); the trip is TBL falling through VDD / 2 after
the wordline rose (the timer's trip gate switches near there); DOUT is the last of the bits that change (a read
that changes none has no DOUT stage). A read without one of the other crossings is an error
naming it, not a time.
"""
from __future__ import annotations

import argparse
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from guidedot.bench import macro_read as M
from guidedot.rom.config import read_config
from guidedot.rom.plan import REPLICA_COLUMN, plan

TBL = f"rbl{REPLICA_COLUMN}"
STAGES = ("CLK -> WL", "WL -> trip", "trip -> SAE", "SAE -> DOUT", "CLK -> DOUT")


@dataclass(frozen=True)
class Stages:
    read: int
    address: int
    times: dict[str, float]        # stage -> s (CLK -> DOUT: the last bit that changes)


def stage_times(rb: M.Readback) -> list[Stages]:
    col = M.wave_columns(rb.wave)
    t, half = col["time"], rb.vdd / 2
    out = []
    for w in rb.words:
        t0 = rb.period * (w.read + 1)
        wl, tbl = col.get(f"v(xrom.wl{w.address // 4})"), col.get(f"v(xrom.{TBL})")
        if wl is None or tbl is None:
            raise ValueError(f"{rb.wave}: wordline {w.address // 4} or {TBL} not kept for read {w.read}")
        t_wl = M._crossing(t, wl, half, t0, t0 + rb.period, rising=True)
        t_trip = None if t_wl is None else M._crossing(t, tbl, half, t_wl, t0 + rb.period, rising=False)
        t_sae = t0 + w.t_sae if np.isfinite(w.t_sae) else None
        if t_wl is None or t_trip is None or t_sae is None:
            raise ValueError(f"{rb.wave}: read {w.read} (address {w.address}): wordline {t_wl}, trip {t_trip}, "
                             f"SAE {t_sae}: a crossing is missing")
        times = {"CLK -> WL": t_wl - t0, "WL -> trip": t_trip - t_wl, "trip -> SAE": t_sae - t_trip}
        if w.t_cq:           # a read that leaves DOUT as it was has no DOUT stage
            t_dout = t0 + max(w.t_cq.values())
            times.update({"SAE -> DOUT": t_dout - t_sae, "CLK -> DOUT": t_dout - t0})
        out.append(Stages(w.read, w.address, times))
    if not out or not any("CLK -> DOUT" in s.times for s in out):
        raise ValueError(f"{rb.wave}: no compared read" + (" that changes DOUT" if out else ""))
    return out


def summary(stages: list[Stages]) -> dict[str, tuple[float, float]]:
    """Least and greatest of each stage over the reads that have it."""
    return {k: (min(s.times[k] for s in stages if k in s.times), max(s.times[k] for s in stages if k in s.times))
            for k in STAGES}


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("config", type=Path)
    ap.add_argument("--corner", default="typ", choices=sorted(M.VDD))
    ap.add_argument("--netlist", default="cdl", choices=M.NETLISTS)
    ap.add_argument("--period", type=float)
    ap.add_argument("--report", type=Path, help="append the row, with its run, here")
    a = ap.parse_args(argv)
    cfg = read_config(a.config)
    p = plan(cfg)
    reads = M.covering_vectors(p)
    period = a.period or M.default_period(a.corner, a.netlist)
    extra = tuple(sorted({f"wl{r.address // 4}" for r in reads if r.cs})) + (TBL,)
    rb = M.simulate(cfg, a.corner, period, reads, extra=extra, tag="_stages", netlist=a.netlist)
    bad = [w.read for w in rb.errors()]
    s = summary(stage_times(rb))
    row = (f"| {p.name} | {a.netlist} | {a.corner} | {period * 1e9:g} | {len(rb.words)} | "
           + " | ".join(f"{lo * 1e12:.0f}..{hi * 1e12:.0f}" for lo, hi in s.values()) + " |")
    print("| macro | netlist | corner | period ns | reads | " + " | ".join(f"{k} ps" for k in STAGES) + " |")
    print(row)
    if a.report:
        with a.report.open("a") as f:
            f.write(f"{row}  <!-- commit {M.commit(a.report)}; `python -m guidedot.bench.stages "
                    f"{' '.join(argv if argv is not None else sys.argv[1:])}` -->\n")
    if bad:
        print(f"error: wrong words at reads {bad}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
