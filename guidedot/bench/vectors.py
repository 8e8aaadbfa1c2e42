"""The same input vectors into the Verilog model (Icarus) and the extracted netlist (ngspice).

Each logic cell has a `Bench`: its logic inputs and outputs (the Verilog ports), the vectors
(exhaustive for combinational cells, a sequence for the sense amplifier and the output latch),
the period, how a logic level becomes a voltage on each input and how an output voltage becomes
a logic level. Every vector is held for one period; both simulators are sampled at the end of
each period (ngspice 10 ps before the next input edge), and the samples are compared one by one.

Electrical meaning of the logic levels (the Verilog headers say the same):
  CMOS pins     0 = VSS, 1 = VDD; an output is 1 above VDD/2 and must reach the rails within 10 %.
  ME dot        0 = near 0 V (row selected), 1 = the dot high level. A DOT output is read at half
                the stated dot-high level of the corner and must swing past the stated levels;
                a DOT input (gd_wldrv_1/_2) is driven between 0 V and the stated dot-high level
                (the lowest of the corner, the worst case for the restorer). Stated levels:
                reports/safety.md, worst case of the corner with the clamp.
  sense amp     DL 1 = VDD (blank bit, line precharged), DL 0 = VDD - BL_SWING (programmed bit);
                REF = VDD - BL_SWING / 2 (guidedot.bench.periph), a fixed level (logic 1 in the
                model, which does not read it).
Bias as the existing benches (guidedot.bench.me_vs_cmos): VCC = VDD, gd_clamp gives VCL, gd_febias
with IREF = 150 uA (enabled) gives VB, gd_vgref gives VG.

`python -m guidedot.bench.vectors [--corner typ] [cells...]` prints the comparison.
"""
from __future__ import annotations

import argparse
import itertools
import re
import subprocess
import sys
import tempfile
import time
from dataclasses import dataclass, field
from pathlib import Path
from typing import Mapping

from guidedot.cache import pex_netlists
from guidedot import tech as t
from guidedot.bench.safety import IREF as IREF_SAFETY   # the bias reports/safety.md was made at
from guidedot.bench.periph import BL_SWING
from guidedot.bench.spice import CORNERS, ROOT, gate_cap, pwl, row_load, run_deck

VERILOG = ROOT / "views" / "verilog"
SAFETY = ROOT / "reports" / "safety.md"
SUPPLY = {"typ": t.VDD_NOM, "slow": t.VDD_NOM * (1 - t.VDD_TOL)}
IREF = 150e-6          # into gd_febias: the operating point of guidedot.bench.me_vs_cmos
EDGE = 50e-12          # input edges
SAMPLE_EARLY = 10e-12  # ngspice samples this long before the next input edge
CLOAD = 5e-15          # a logic output's load (next cell's input + wire) unless a wordline
DOT_LOAD = 5e-15       # the dot into a wordline driver's common-gate source + wire


@dataclass(frozen=True)
class Bench:
    cell: str
    inputs: tuple[str, ...]            # logic inputs, Verilog port names, in vector order
    outputs: tuple[str, ...]
    vectors: tuple[tuple[int, ...], ...]
    period: float                      # s
    kind: str                          # "me", "cmos", "wldrv_me", "wldrv_cmos", "sa", "ol"
    ties: Mapping[str, int] = field(default_factory=dict)   # model inputs held (REF)


def exhaustive(n: int, gray: bool = False) -> tuple[tuple[int, ...], ...]:
    """Every input combination; binary order, then (gray=True) a Gray-code pass as well, so each
    input also switches alone with the others at every level."""
    vecs = [tuple((k >> (n - 1 - i)) & 1 for i in range(n)) for k in range(2 ** n)]
    if gray:
        vecs += [tuple(((k ^ (k >> 1)) >> (n - 1 - i)) & 1 for i in range(n)) for k in range(2 ** n)]
    return tuple(vecs)


def sa_sequence() -> tuple[tuple[int, ...], ...]:
    """(DL, SAE): read 0 and 1 after either previous decision; DL never changes in the period
    SAE rises (setup is the characterization's business), and changes while SAE is high to show
    the decision is held."""
    seq = []
    for prev, now in itertools.product((0, 1), repeat=2):
        seq += [(prev, 0), (prev, 1), (now, 1), (now, 0), (now, 1), (1 - now, 1), (1 - now, 0)]
    return tuple(seq)


def ol_sequence() -> tuple[tuple[int, ...], ...]:
    """(S, R): every transition between the four states except S = R = 1 -> 0 0 at once (a race
    in the NOR latch, which the sense amplifier never drives), each followed by a hold."""
    states = list(itertools.product((0, 1), repeat=2))
    seq: list[tuple[int, int]] = [(0, 1)]
    for a, b in itertools.product(states, repeat=2):
        for s in (a, b, (0, 0) if b != (1, 1) else (0, 1)):
            if seq[-1] == (1, 1) and s == (0, 0):
                seq.append((0, 1))
            seq.append(s)
    return tuple(seq)


def benches() -> dict[str, Bench]:
    out = {}
    for cell, n in (("gd_menand2", 2), ("gd_menand3", 3), ("gd_menand4_n1", 4), ("gd_menand4_n2", 4)):
        out[cell] = Bench(cell, tuple(f"A{i}" for i in range(n)), ("DOT",), exhaustive(n, gray=True), 2e-9, "me")
    out["gd_nand4_cmos"] = Bench("gd_nand4_cmos", tuple("ABCD"), ("Y",), exhaustive(4, gray=True), 1e-9, "cmos")
    out["gd_wldrv_cmos"] = Bench("gd_wldrv_cmos", ("A",), ("WL",), ((1,), (0,), (1,), (0,), (1,)), 2e-9,
                                 "wldrv_cmos")
    for cell in ("gd_wldrv_1", "gd_wldrv_2"):
        out[cell] = Bench(cell, ("DOT",), ("WL",), ((1,), (0,), (1,), (0,), (1,)), 4e-9, "wldrv_me")
    out["gd_senseamp"] = Bench("gd_senseamp", ("DL", "SAE"), ("Q", "QB"), sa_sequence(), 1e-9, "sa",
                               ties={"REF": 1})
    out["gd_outlatch"] = Bench("gd_outlatch", ("S", "R"), ("DOUT",), ol_sequence(), 1e-9, "ol")
    return out


BENCHES = benches()
WLDRV_COLUMNS = {"gd_wldrv_1": 16, "gd_wldrv_2": 64, "gd_wldrv_cmos": 64}


# --- stated dot levels ------------------------------------------------------------------------
@dataclass(frozen=True)
class DotLevels:
    high_min: float     # a deselected dot is at least this high
    low_max: float      # a selected dot at most this high

    @property
    def threshold(self) -> float:
        return self.high_min / 2


def dot_levels(corner: str, report: Path = SAFETY) -> DotLevels:
    """Worst case of the corner with the clamp in reports/safety.md: the lowest dot high and the
    highest selected dot."""
    for ln in report.read_text().splitlines():
        cols = [c.strip() for c in ln.strip().strip("|").split("|")]
        if len(cols) > 7 and cols[0] == corner and cols[1] == "yes":
            return DotLevels(float(cols[6].split("/")[0]), float(cols[7]))
    raise ValueError(f"{report}: no worst-case row for corner {corner} with the clamp")


# --- Icarus -------------------------------------------------------------------------------------
def model_text(cell: str) -> str:
    return (VERILOG / f"{cell}.v").read_text()


def run_icarus(bench: Bench, model: str | None = None, work: Path | None = None) -> list[tuple[int, ...]]:
    """The model's outputs at the end of every period (x / z read as -1)."""
    model = model if model is not None else model_text(bench.cell)
    ps = round(bench.period * 1e12)
    regs = list(bench.inputs) + list(bench.ties)
    lines = ["`timescale 1ps/1ps", "module tb;", f"  reg {', '.join(regs)};",
             f"  wire {', '.join(bench.outputs)};",
             f"  {bench.cell} dut ({', '.join(f'.{p}({p})' for p in [*bench.outputs, *regs])});",
             "  initial begin"]
    lines += [f"    {p} = 1'b{v};" for p, v in bench.ties.items()]
    for vec in bench.vectors:
        lines += [f"    {p} = 1'b{v};" for p, v in zip(bench.inputs, vec)]
        lines += [f"    #{ps - 1} $display(\"S %b\", {{{', '.join(bench.outputs)}}});", "    #1;"]
    lines += ["    $finish;", "  end", "endmodule", ""]
    with tempfile.TemporaryDirectory(dir=work) as d:
        dd = Path(d)
        (dd / "tb.v").write_text("\n".join(lines))
        (dd / "model.v").write_text(model)
        subprocess.run(["iverilog", "-g2012", "-o", "tb.vvp", "tb.v", "model.v"], cwd=dd, check=True,
                       capture_output=True, text=True)
        p = subprocess.run(["vvp", "-n", "tb.vvp"], cwd=dd, check=True, capture_output=True, text=True)
    samples = [ln.split()[1] for ln in p.stdout.splitlines() if ln.startswith("S ")]
    if len(samples) != len(bench.vectors):
        raise RuntimeError(f"{bench.cell}: Icarus gave {len(samples)} samples for {len(bench.vectors)} vectors")
    return [tuple(int(c) if c in "01" else -1 for c in s) for s in samples]


# --- ngspice ------------------------------------------------------------------------------------
def _levels(bench: Bench, corner: str) -> dict[str, tuple[float, float]]:
    """Input pin -> (voltage for 0, voltage for 1)."""
    vdd = SUPPLY[corner]
    if bench.kind == "wldrv_me":
        return {"DOT": (0.0, dot_levels(corner).high_min)}
    if bench.kind == "sa":
        return {"DL": (vdd - BL_SWING, vdd), "SAE": (0.0, vdd)}
    return {p: (0.0, vdd) for p in bench.inputs}


def deck(bench: Bench, corner: str, iref: float = IREF) -> tuple[str, list[str], list[str]]:
    """(deck text, included cells, sample names)."""
    c, vdd = CORNERS[corner], SUPPLY[corner]
    lv = _levels(bench, corner)
    n = len(bench.vectors)
    times = [k * bench.period for k in range(n)]
    src = []
    for i, p in enumerate(bench.inputs):
        volts = [lv[p][vec[i]] for vec in bench.vectors]
        src.append(f"V{p} {p.lower()} 0 {pwl_steps(volts, times)}")
    cells = [bench.cell]
    pins = [p.lower() for p in _cdl_pins(bench.cell)]
    bias = ["VDD vdd 0 {:g}".format(vdd)]
    if bench.kind in ("me", "wldrv_me"):
        cells += ["gd_clamp", "gd_febias"]
        bias += [f"VCC vcc 0 {vdd:g}", "XC vcl vdd 0 gd_clamp", f"IREF vdd iref {iref:g}",
                 "XF iref vdd vb vdd 0 gd_febias"]
    if bench.kind == "wldrv_me":
        cells.append("gd_vgref")
        bias.append("XV vb vg vcc vcl vdd 0 gd_vgref")
    if bench.kind == "sa":
        bias.append(f"VREF ref 0 {vdd - BL_SWING / 2:g}")
    conn = ["0" if p == "vss" else p for p in pins]
    loads = []
    for o in bench.outputs:
        if bench.kind in ("wldrv_me", "wldrv_cmos"):
            loads.append(row_load(o.lower(), WLDRV_COLUMNS[bench.cell], gate_cap(corner, vdd), tag="wlr"))
        else:
            loads.append(f"CL{o} {o.lower()} 0 {DOT_LOAD if bench.kind == 'me' else CLOAD:g}")
    names, meas = [], []
    for k in range(n):
        at = (k + 1) * bench.period - SAMPLE_EARLY
        for o in bench.outputs:
            nm = f"s_{o.lower()}_{k}"
            names.append(nm)
            meas.append(f"meas tran {nm} find v({o.lower()}) at={at:.6g}")
    text = "\n".join([
        f"* {bench.cell} at {corner}, IREF {iref * 1e6:g} uA: {n} vectors of {bench.period * 1e9:g} ns, sampled at the end of each "
        "(guidedot/bench/vectors.py)", c.lib_lines(), f".temp {c.temp}",
        "* kpex keeps capacitor-only nets: a 1 Tohm shunt gives them a DC path", ".option rshunt=1e12",
        *(f".include {cl}.spice" for cl in cells), *bias, *src,
        f"XDUT {' '.join(conn)} {bench.cell}", *loads,
        ".control", "set noaskquit", f"tran 5p {n * bench.period:.6g}", *meas, 'echo "sim_done = 1"',
        ".endc", ".end", ""])
    return text, cells, names


def pwl_steps(volts: list[float], times: list[float]) -> str:
    pts = [(0.0, volts[0])]
    for tk, a, b in zip(times[1:], volts, volts[1:]):
        if a != b:
            pts += [(tk, a), (tk + EDGE, b)]
    return pwl(pts)


def _cdl_pins(cell: str) -> list[str]:
    from guidedot.tile import subckt_pins
    return subckt_pins(cell)


@dataclass
class SpiceRun:
    volts: list[tuple[float, ...]]     # per vector, per output
    seconds: float


def run_spice(bench: Bench, corner: str, netlists: Mapping[str, Path], tag: str = "",
              iref: float = IREF) -> SpiceRun:
    text, cells, names = deck(bench, corner, iref)
    t0 = time.time()
    r = run_deck(f"vec_{bench.cell}_{corner}_{iref * 1e6:g}u{tag}", text, cells=cells, netlists=netlists, need=names)
    no = len(bench.outputs)
    flat = [r[nm] for nm in names]
    return SpiceRun([tuple(flat[k:k + no]) for k in range(0, len(flat), no)], time.time() - t0)


# --- comparison ---------------------------------------------------------------------------------
def output_limits(bench: Bench, corner: str) -> tuple[float, float, float]:
    """(threshold, a 0 must be at most, a 1 must be at least) for the bench's outputs, V."""
    vdd = SUPPLY[corner]
    if bench.kind == "me":
        d = dot_levels(corner)
        return d.threshold, d.low_max, d.high_min
    return vdd / 2, 0.1 * vdd, 0.9 * vdd


def compare(bench: Bench, corner: str, model: list[tuple[int, ...]], spice: SpiceRun) -> tuple[list[str], list[str]]:
    """(logic, level): the samples where the model and the extracted netlist disagree (output read
    at the threshold), and those where the netlist's output, on the right side of the threshold,
    does not reach its stated level."""
    thr, lo_max, hi_min = output_limits(bench, corner)
    logic, level = [], []
    for k, (vec, want, got) in enumerate(zip(bench.vectors, model, spice.volts, strict=True)):
        for o, w, v in zip(bench.outputs, want, got, strict=True):
            where = f"vector {k} {dict(zip(bench.inputs, vec))} {o}"
            if w < 0:
                logic.append(f"{where}: model gives x")
            elif int(v > thr) != w:
                logic.append(f"{where}: model {w}, netlist {v:.3f} V (threshold {thr:.3f} V)")
            elif w == 0 and v > lo_max:
                level.append(f"{where}: low {v:.3f} V above {lo_max:.3f} V")
            elif w == 1 and v < hi_min:
                level.append(f"{where}: high {v:.3f} V below {hi_min:.3f} V")
    return logic, level


# --- timing arcs: the specify block against the Liberty ------------------------------------------
# One key per arc, (pin, related pin, kind), the same on both sides:
#   combinational timing_sense positive / negative / non_unate  <->  (A +=> Y) / (A -=> Y) / (A => Y)
#   rising_edge / falling_edge                                  <->  (posedge / negedge C => (Q : D))
#   clear / preset                                              <->  (negedge / posedge C => (Q : 1'b0 / 1'b1))
#                                                                    (the kit's sg13g2_stdcell.v style)
#   setup_rising + hold_rising (falling)                        <->  $setuphold(posedge (negedge) C, D, ...)
#   min_pulse_width                                             <->  $width(edge C, ...)
Arc = tuple[str, str, str]
_EDGE = {"rising": "rise", "falling": "fall"}
_SENSE = {"positive_unate": "comb+", "negative_unate": "comb-", "non_unate": "comb"}


def _unquote(v) -> str:
    return str(v).strip().strip('"').strip()


def liberty_arcs(lib, cell: str) -> set[Arc]:
    """The arcs of `cell` in a parsed Liberty (liberty.parser.parse_liberty)."""
    groups = [g for g in lib.get_groups("cell") if _unquote(g.args[0]) == cell]
    if not groups:
        raise KeyError(f"no cell {cell} in the library")
    arcs: set[Arc] = set()
    for pin in groups[0].get_groups("pin"):
        for name in (_unquote(a) for a in pin.args):
            for tg in pin.get_groups("timing"):
                ttype = _unquote(tg["timing_type"]) if tg["timing_type"] is not None else "combinational"
                for rel in _unquote(tg["related_pin"]).split():
                    if ttype in ("combinational", "combinational_rise", "combinational_fall"):
                        sense = _unquote(tg["timing_sense"]) if tg["timing_sense"] is not None else "non_unate"
                        arcs.add((name, rel, _SENSE[sense]))
                    elif ttype.startswith(("setup_", "hold_")):
                        kind, edge = ttype.split("_")
                        arcs.add((name, rel, f"{kind}:{_EDGE[edge]}"))
                    elif ttype in ("rising_edge", "falling_edge"):
                        arcs.add((name, rel, f"edge:{_EDGE[ttype.split('_')[0]]}"))
                    elif ttype in ("clear", "preset", "min_pulse_width"):
                        arcs.add((name, rel, ttype))
                    else:
                        arcs.add((name, rel, f"other:{ttype}"))
    return arcs


_PATH = re.compile(r"^\(\s*(?:(posedge|negedge)\s+)?(\w+)\s*([+-]?)\s*[=*]>\s*(.*)\)\s*=", re.S)
_EDGE_DST = re.compile(r"^\(\s*(\w+)\s*[+-]?:\s*([\w']+)\s*\)$")
_CHECK = re.compile(r"^\$(setuphold|setup|hold|width)\s*\((.*)\)$", re.S)


def specify_arcs(model: str) -> set[Arc]:
    """The arcs of the (one) specify block of a Verilog model."""
    text = re.sub(r"//[^\n]*", "", model)
    blocks = re.findall(r"\bspecify\b(.*?)\bendspecify\b", text, re.S)
    if len(blocks) != 1:
        raise ValueError(f"{len(blocks)} specify blocks")
    arcs: set[Arc] = set()
    for stmt in (st.strip() for st in blocks[0].split(";")):
        if not stmt:
            continue
        m = _PATH.match(stmt)
        if m:
            edge, src, pol, dst = m.groups()
            if edge is None:
                arcs.add((dst.strip(), src, "comb" + pol))
                continue
            d = _EDGE_DST.match(dst.strip())
            if not d:
                raise ValueError(f"cannot read the edge-sensitive path: {stmt}")
            out, data = d.groups()
            const = {"1'b0": "clear", "1'b1": "preset"}.get(data)
            arcs.add((out, src, const or f"edge:{'rise' if edge == 'posedge' else 'fall'}"))
            continue
        m = _CHECK.match(stmt)
        if not m:
            raise ValueError(f"cannot read the specify statement: {stmt}")
        kind, args = m.group(1), [a.strip() for a in m.group(2).split(",")]
        ref = args[0].split()
        edge = "rise" if ref[0] == "posedge" else "fall"
        if kind == "width":
            arcs.add((ref[-1], ref[-1], "min_pulse_width"))
            continue
        data = args[1].split()[-1]
        for k in (("setup", "hold") if kind == "setuphold" else (kind,)):
            arcs.add((data, ref[-1], f"{k}:{edge}"))
    return arcs


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("cells", nargs="*", default=list(BENCHES))
    ap.add_argument("--corner", action="append", choices=["typ", "slow"])
    ap.add_argument("--iref", type=float, default=IREF, help="gd_febias reference current (A)")
    a = ap.parse_args(argv)
    fails = 0
    for cell in a.cells:
        b = BENCHES[cell]
        model = run_icarus(b)
        cells = {cell, "gd_clamp", "gd_febias", "gd_vgref"}
        nets = pex_netlists(cells)
        for corner in a.corner or ["typ", "slow"]:
            s = run_spice(b, corner, nets, iref=a.iref)
            logic, level = compare(b, corner, model, s)
            bad = logic + level
            fails += bool(bad)
            lo = [v[0] for v, m in zip(s.volts, model) if m[0] == 0]
            hi = [v[0] for v, m in zip(s.volts, model) if m[0] == 1]
            print(f"{cell} {corner}: {len(b.vectors)} vectors, {len(logic)} mismatches, {len(level)} short of the level, {s.seconds:.1f} s; "
                  f"{b.outputs[0]} low max {max(lo, default=float('nan')):.3f} V, high min "
                  f"{min(hi, default=float('nan')):.3f} V", *bad[:5], sep="\n  ")
    return 1 if fails else 0


if __name__ == "__main__":
    sys.exit(main())
