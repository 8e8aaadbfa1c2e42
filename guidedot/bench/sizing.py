"""Sizing study (report only): select / deselect delay and idle current of the ME-NAND slices
against gd_nand4_cmos, each driving the same wordline, over a load sweep (16, 64, 256 columns)
at typ and slow, plus a sweep of the sink current (IREF) for ME-NAND4.

`python -m guidedot.bench.sizing --out build/sim/sizing.md` (make sizing). Not a test: the study
informs sizes; the decks still refuse to pass silently (guidedot.bench.spice.run_deck).
"""
from __future__ import annotations

import argparse
import itertools
import sys
import time
from dataclasses import dataclass, field
from pathlib import Path
from typing import Mapping

from guidedot.bench import spice
from guidedot.bench.safety import mirror_ratio
from guidedot.bench.spice import CORNERS, gate_cap, netlist_path, parse_subckt, row_load, run_many, template

ME_CELLS = ("gd_menand2", "gd_menand3", "gd_menand4_n1", "gd_menand4_n2")
CMOS_CELL = "gd_nand4_cmos"
LOADS = (16, 64, 256)
IREF = 20e-6
EDGE = 50e-12


def supplies(corner: str) -> tuple[float, float]:
    """VDD, VCC per corner: nominal at typ, the low limit at slow (slowest), high at fast."""
    from guidedot.bench.safety import vcc_limits, vdd_limits  # noqa: PLC0415
    if corner == "slow":
        return vdd_limits()[0], vcc_limits()[0]
    if corner == "fast":
        return vdd_limits()[1], vcc_limits()[1]
    return 1.2, 1.2


@dataclass
class DelayCase:
    cell: str
    corner: str
    ncol: int
    late: int = 0                 # index of the late input among the cell's inputs
    iref: float = IREF
    netlists: Mapping[str, Path] = field(default_factory=dict)

    @property
    def me(self) -> bool:
        return self.cell != CMOS_CELL

    @property
    def name(self) -> str:
        return f"delay_{self.cell}_{self.corner}_col{self.ncol}_late{self.late}_iref{self.iref * 1e6:g}u"


def _inputs(cell: str, netlists) -> list[str]:
    pins = parse_subckt(netlist_path(cell, netlists).read_text(), cell).pins
    return [p for p in pins if p.upper() not in ("DOT", "Y", "VCC", "VB", "VCL", "VDD", "VSS")]


def _fixture(cell: str, me: bool, ins: list[str], iref: float, en: str = "vdd") -> tuple[str, str, list[str]]:
    """(includes, fixture lines, cells) for one row slice on its own VDDR."""
    if me:
        inc = [cell, "gd_febias", "gd_clamp"]
        fx = [f"IREF vdd iref {iref:g}", f"XBIAS iref {en} vb vdd 0 gd_febias", "XCL vcl vddc 0 gd_clamp",
              f"XDUT {' '.join(p.lower() for p in ins)} out vcc vb vcl vddr 0 {cell}"]
    else:
        inc = [cell]
        fx = [f"XDUT {' '.join(p.lower() for p in ins)} out vddr 0 {cell}"]
    return "\n".join(f".include {c}.spice" for c in inc), "\n".join(fx), inc


def delay_job(case: DelayCase) -> dict:
    c = CORNERS[case.corner]
    vdd, vcc = supplies(case.corner)
    ins = _inputs(case.cell, case.netlists)
    late = ins[case.late].lower()
    includes, fixture, cells = _fixture(case.cell, case.me, ins, case.iref)
    load = row_load("out", case.ncol, gate_cap(case.corner, vdd))
    far = f"wl_{min(8, case.ncol)}"
    # hold long enough for a 20 uA sink to pull 256 columns down at the slow corner
    hold = 12e-9 if case.me else 3e-9
    t1, t2 = 2e-9, 2e-9 + hold
    tstop = t2 + hold
    others = "\n".join(f"V{p.lower()} {p.lower()} 0 {vdd}" for p in ins if p.lower() != late)
    deck = template("delay.sp", title=f"{case.cell} {case.corner} {case.ncol} columns late={late} "
                                      f"IREF={case.iref * 1e6:g} uA", libs=c.lib_lines(), temp=c.temp,
                    includes=includes, vdd=vdd, vcc=vcc, fixture=fixture, load=load, late=late,
                    t1=f"{t1:g}", t1e=f"{t1 + EDGE:g}", t2=f"{t2:g}", t2e=f"{t2 + EDGE:g}",
                    other_sources=others, tstep="2p", tstop=f"{tstop:g}", far=far,
                    t_hi=f"{t1 - 20e-12:g}", t_lo=f"{t2 - 20e-12:g}", t_end=f"{tstop - 20e-12:g}",
                    vhalf=f"{vdd / 2:g}")
    return dict(run=case.name, deck=deck, cells=cells, netlists=case.netlists,
                need=["out_hi", "out_lo", "out_hi2", "t_sel", "t_desel", "q_vdd", "q_vcc"])


def idle_job(cell: str, corner: str, iref: float = IREF, netlists=None) -> tuple[dict, int]:
    c = CORNERS[corner]
    vdd, vcc = supplies(corner)
    ins = _inputs(cell, netlists)
    me = cell != CMOS_CELL
    includes, fixture, cells = _fixture(cell, me, ins, iref, en="en")
    if me:
        fixture += "\nVEN en 0 0"
    ops, need = [], []
    ens = (0, 1) if me else (1,)
    for en in ens:
        if me:
            ops.append(f"alter ven dc={vdd * en:g}")
        for k in range(2 ** len(ins)):
            ops += [f"alter v{p.lower()} dc={vdd * ((k >> i) & 1):g}" for i, p in enumerate(ins)]
            ops += ["op", "let ir = -i(vddr) - i(vcc)", f'echo "idle_en{en}_c{k:02d} = $&ir"']
            need.append(f"idle_en{en}_c{k:02d}")
            if me:
                ops += ["let ic = -i(vddc)", f'echo "clamp_en{en}_c{k:02d} = $&ic"']
                need.append(f"clamp_en{en}_c{k:02d}")
    others = "\n".join(f"V{p.lower()} {p.lower()} 0 0" for p in ins)
    deck = template("idle.sp", title=f"{cell} {corner}", libs=c.lib_lines(), temp=c.temp, includes=includes,
                    vdd=vdd, vcc=vcc, fixture=fixture, other_sources=others, ops="\n".join(ops))
    return dict(run=f"idle_{cell}_{corner}", deck=deck, cells=cells, netlists=netlists, need=need), len(ins)


def study(netlists=None) -> str:
    t0 = time.time()
    corners = ("typ", "slow")
    cases = []
    for cell, corner, ncol in itertools.product(ME_CELLS, corners, LOADS):
        cases.append(DelayCase(cell, corner, ncol, netlists=netlists or {}))
    for corner, ncol in itertools.product(corners, LOADS):
        for late in (0, 3):  # A next to Y (top) and D next to VSS (bottom)
            cases.append(DelayCase(CMOS_CELL, corner, ncol, late=late, netlists=netlists or {}))
    sweep = [DelayCase("gd_menand4_n1", "typ", 64, iref=i, netlists=netlists or {}) for i in (5e-6, 50e-6, 100e-6, 300e-6)]
    sweep += [DelayCase("gd_menand4_n2", "typ", 64, iref=i, netlists=netlists or {}) for i in (100e-6, 300e-6)]
    res = run_many([delay_job(c) for c in cases + sweep])
    r = {c.name: x for c, x in zip(cases + sweep, res)}
    idle_jobs = [idle_job(cell, corner, netlists=netlists) for cell in ME_CELLS + (CMOS_CELL,)
                 for corner in corners + ("fast",)]
    ires = run_many([j for j, _ in idle_jobs])

    L = ["# Sizing study: ME-NAND vs gd_nand4_cmos (schematic CDL)", "",
         "Generated by `make sizing` (guidedot/bench/sizing.py); not committed.", "",
         f"Wordline per column: bit-cell gate {gate_cap('typ') * 1e15:.3f} fF (typ, measured by sim/gatecap.sp: "
         f"0.36/0.13 sg13_lv_nmos, drain on VDD, gate 0 -> VDD) + Metal3 {spice.WIRE_C_COL * 1e15:.3f} fF "
         f"(0.2 x 0.96 um, kpex SG13G2 area/fringe/crossing caps), {spice.WIRE_R_COL:.2f} ohm; "
         f"64 columns = {(gate_cap('typ') + spice.WIRE_C_COL) * 64e15:.1f} fF. 8-section RC ladder, "
         "delays to the far end.",
         f"ME: gd_febias at IREF = {IREF * 1e6:g} uA (unless stated; sink = IREF x {mirror_ratio(ME_CELLS[0]):.3g}, "
         "the MSINK/MREF ratio of the CDLs), EN high, gd_clamp; typ = tt/25 C/VDD=VCC=1.2 V, "
         "slow = ss/wcs/125 C/1.08 V (fast = ff/bcs/-40 C/1.32 V, currents only). Inputs: ideal sources, 50 ps edges. Select = late input rises, "
         "output falls; deselect = late input falls. Threshold: middle of each output's own swing.", "",
         "## Delay (ps) vs columns", "",
         "| cell | corner | late input | " + " | ".join(f"{n} col sel / desel" for n in LOADS) + " | dot high / low (V, 64 col) |",
         "|---|---|---|" + "---|" * len(LOADS) + "---|"]

    def row(cell, corner, late):
        cs = [r[DelayCase(cell, corner, n, late=late).name] for n in LOADS]
        cells = " | ".join(f"{x['t_sel'] * 1e12:.0f} / {x['t_desel'] * 1e12:.0f}" for x in cs)
        m = cs[1]
        lname = _inputs(cell, netlists)[late]
        return f"| {cell} | {corner} | {lname} | {cells} | {m['out_hi']:.3f} / {m['out_lo']:.3f} |"

    for corner in corners:
        for cell in ME_CELLS:
            L.append(row(cell, corner, 0))
        for late in (0, 3):
            L.append(row(CMOS_CELL, corner, late))
    L += ["", "## Sink current sweep (typ, 64 columns)", "",
          "| cell | IREF (uA) | select (ps) | deselect (ps) | dot high (V) | dot low (V) |", "|---|---|---|---|---|---|"]
    for c in [DelayCase("gd_menand4_n1", "typ", 64)] + sweep:
        x = r[c.name]
        L.append(f"| {c.cell} | {c.iref * 1e6:g} | {x['t_sel'] * 1e12:.0f} | {x['t_desel'] * 1e12:.0f} | "
                 f"{x['out_hi']:.3f} | {x['out_lo']:.3f} |")
    L += ["", "## Static current per row (uA, DC, row slice only: its VDD and VCC)", "",
          "| cell | corner | EN low (idle bank): max over inputs | EN high: deselected max | EN high: selected | gd_clamp standing current, per bank (uA) |",
          "|---|---|---|---|---|---|"]
    for (job, n), x in zip(idle_jobs, ires):
        cell, corner = job["run"].split("_", 1)[1].rsplit("_", 1)
        full = 2 ** n - 1
        if cell == CMOS_CELL:
            L.append(f"| {cell} | {corner} | - | {max(x[f'idle_en1_c{k:02d}'] for k in range(full)) * 1e6:.4f} | "
                     f"{x[f'idle_en1_c{full:02d}'] * 1e6:.4f} | - |")
        else:
            L.append(f"| {cell} | {corner} | {max(x[f'idle_en0_c{k:02d}'] for k in range(full + 1)) * 1e6:.4f} | "
                     f"{max(x[f'idle_en1_c{k:02d}'] for k in range(full)) * 1e6:.3f} | "
                     f"{x[f'idle_en1_c{full:02d}'] * 1e6:.3f} | "
                     f"{max(v for k, v in x.values.items() if k.startswith('clamp_')) * 1e6:.3f} |")
    L += ["", f"Study time: {time.time() - t0:.0f} s wall, {len(res) + len(ires)} ngspice runs.", ""]
    return "\n".join(L)


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--out", type=Path, default=spice.BUILD_SIM / "sizing.md")
    ap.add_argument("--netlist", action="append", default=[], metavar="CELL=FILE")
    a = ap.parse_args(argv)
    netlists = {k: Path(v) for k, v in (s.split("=", 1) for s in a.netlist)}
    text = study(netlists)
    a.out.parent.mkdir(parents=True, exist_ok=True)
    a.out.write_text(text)
    print(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
