"""Safety bench and functional check of the ME-NAND decoder slice.

One case = one DUT slice (its CDL, written from the circuit, or any netlist file given per cell) with gd_febias and
gd_clamp (or VCL tied to VSS), one corner, one pair of supplies, one wordline load, one bias
(IREF 20 uA, the weakest sink, and 150 uA, the decoder's operating point). `make safety` runs
the CDL matrix and the kpex-extracted slices (with the clamp); the stated dot levels are the worst
over all of them. Two decks per case, both filled from sim/:

* safety_tran.sp: every input combination with the sink on (phase 1), the sink switched off and
  on at a selected and at a deselected dot (phase 2), every combination again with the sink off
  (phase 3, floating dot held only by MKEEP);
* safety_dc.sp: the steady state of every combination with the sink off and on.

Recorded: max Vce of every npn13G2 (followers and the clamp diode), max reverse Vbe
(V(emitter) - V(base)) of every dotted emitter, the dot level of every combination. Limits:
BVCEO_MIN / BVEBO_MIN from guidedot.tech (SG13G2_os_process_spec.pdf section 3.1).

`python -m guidedot.bench.safety --report reports/safety.md` runs the full matrix and writes the report.
"""
from __future__ import annotations

import argparse
import itertools
import math
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path
from typing import Mapping

from guidedot import tech
from guidedot import cache
from guidedot.bench import spice
from guidedot.bench.me_vs_cmos import IREF as IREF_OPERATING   # the decoder's operating bias (150 uA)
from guidedot.bench.spice import (CORNERS, MODELS, gate_cap, netlist_path, npn_terminals,
                            parse_subckt, rc_load, row_load, run_many, steps, template)

DUTS = ("gd_menand4_n1", "gd_menand4_n2")
# Reference current into gd_febias (a dot's sink = IREF x mirror_ratio()). The sweep spans the
# bias range the macro is used at: IREF = 20 uA is the weakest sink (highest dot high, worst
# reverse Vbe on the floating / deselected dot), IREF_OPERATING (report_me, Liberty, vectors) the
# operating point (lowest dot high, highest follower currents). Stated levels are the worst over both.
IREF = 20e-6
IREFS = (IREF, IREF_OPERATING)
T_HOLD = 3e-9           # per input combination
EDGE = 50e-12           # input / enable edges
T_FLOAT = 3e-9          # per combination with the sink off
# Functional threshold on the dot (the wordline driver's decision level): a deselected dot must
# be above it, a selected dot below it, with DOT_GUARD to spare on each side. 0.13 V is the
# middle of the worst-case eye of the schematic at IREF = 20 uA (lowest dot high ~0.26 V at
# fast / VDD 1.08 V, selected dot ~0.01 V); at the operating IREF = 150 uA the lowest dot high is
# ~0.23 V (same corner), still above DOT_VTH + DOT_GUARD. A fixed level, so the driver needs a
# reference that sits there over corners (or tracks Vbe, e.g. a dummy dot).
DOT_VTH = 0.13
DOT_GUARD = 0.05


def vdd_limits() -> tuple[float, float]:
    return (round(tech.VDD_NOM * (1 - tech.VDD_TOL), 4), round(tech.VDD_NOM * (1 + tech.VDD_TOL), 4))


def vcc_limits() -> tuple[float, float]:
    return (round(tech.VCC_RP_NOM * (1 - tech.VCC_RP_TOL), 4), round(tech.VCC_RP_NOM * (1 + tech.VCC_RP_TOL), 4))


@dataclass
class Case:
    dut: str
    corner: str
    vdd: float
    vcc: float
    clamp: bool = True
    load: str = "rc"                      # "rc" (200 ohm + 60 fF) or "row<N>" (N-column wordline)
    netlists: Mapping[str, Path] = field(default_factory=dict)
    tag: str = ""
    iref: float = IREF
    source: str = "cdl"                   # what `netlists` are: "cdl" (views/cdl) or "kpex" (extracted)

    @property
    def name(self) -> str:
        cl = "clamp" if self.clamp else "noclamp"
        t = f"_{self.tag}" if self.tag else ""
        src = "" if self.source == "cdl" else f"_{self.source}"
        return (f"safety_{self.dut}_{self.corner}_vdd{self.vdd:g}_vcc{self.vcc:g}_{cl}_{self.load}"
                f"_i{self.iref * 1e6:g}u{src}{t}")


def _inputs(dut_text: str, dut: str) -> list[str]:
    pins = parse_subckt(dut_text, dut).pins
    ins = [p for p in pins if re.fullmatch(r"A\d+", p, re.I)]
    assert ins, f"{dut}: no A<n> inputs in {pins}"
    return ins


def _common(case: Case) -> dict:
    c = CORNERS[case.corner]
    text = netlist_path(case.dut, case.netlists).read_text()
    ins = _inputs(text, case.dut)
    if case.load == "rc":
        load = rc_load("dot")
    else:
        load = row_load("dot", int(case.load[3:]), gate_cap(case.corner, case.vdd))
    clamp = "XCL vcl vdd 0 gd_clamp" if case.clamp else "VTIE vcl 0 0"
    conn = {p: p.lower() for p in parse_subckt(text, case.dut).pins}
    conn["VSS"] = "0"
    npns = [("xdut." + d, *n) for d, *n in npn_terminals(case.dut, "xdut", conn, text)]
    if case.clamp:
        ctext = netlist_path("gd_clamp", case.netlists).read_text()
        npns += [("xcl." + d, *n) for d, *n in
                 npn_terminals("gd_clamp", "xcl", {"VCL": "vcl", "VDD": "vdd", "VSS": "0"}, ctext)]
    return dict(corner=c, ins=ins, load=load, clamp=clamp, npns=npns,
                title=f"{case.dut} {case.corner} VDD={case.vdd} VCC={case.vcc} "
                      f"{'clamp' if case.clamp else 'VCL tied to VSS'} load={case.load} "
                      f"IREF={case.iref * 1e6:g}u")


def _v(node: str) -> str:
    return "0" if node == "0" else f"v({node})"


def _key(dev: str) -> str:
    return re.sub(r"\W", "_", dev.lower())


def _probe_lets(npns) -> list[tuple[str, str]]:
    """(name, expression) of every Vce and every dotted reverse Vbe."""
    out = []
    for dev, c, b, e in npns:
        out.append((f"vce_{_key(dev)}", f"{_v(c)}-{_v(e)}"))
        if dev.startswith("xdut."):
            out.append((f"veb_{_key(dev)}", f"{_v(e)}-{_v(b)}"))
    return out


def tran_deck(case: Case) -> tuple[str, list[str], dict]:
    cm = _common(case)
    n = len(cm["ins"])
    combos = list(range(2 ** n))
    full = 2 ** n - 1
    # timeline: (input combo, EN) held for a duration
    seq: list[tuple[int, int, float, str]] = [(k, 1, T_HOLD, f"on_c{k:02d}") for k in combos]
    seq += [(full, 0, 2 * T_HOLD, "sel_off"), (full, 1, T_HOLD, "sel_on"),
            (full - 1, 1, T_HOLD, "desel_on"), (full - 1, 0, 2 * T_HOLD, "desel_off"),
            (full - 1, 1, T_HOLD, "desel_on2")]
    seq += [(k, 0, T_FLOAT, f"off_c{k:02d}") for k in combos]
    times, t = [], 0.0
    for _, _, d, _ in seq:
        times.append(t)
        t += d
    tstop = t
    vdd = case.vdd
    srcs = []
    for i, pin in enumerate(cm["ins"]):
        lv = [vdd * ((k >> i) & 1) for k, *_ in seq]
        srcs.append(f"V{pin.lower()} {pin.lower()} 0 {steps(lv, times, EDGE)}")
    en = steps([vdd * e for _, e, _, _ in seq], times, EDGE)
    meas, need = [], []
    for name, expr in _probe_lets(cm["npns"]):
        meas += [f"let w_{name} = {expr}", f"meas tran {name}_max max w_{name}"]
        need.append(f"{name}_max")
    meas += ["meas tran dot_min min v(dot)", "meas tran dot_max max v(dot)",
             "meas tran vcl_min min v(vcl)", "meas tran vcl_max max v(vcl)"]
    need += ["dot_min", "dot_max", "vcl_min", "vcl_max"]
    for (k, e, d, label), t0 in zip(seq, times):
        meas.append(f"meas tran lvl_{label} find v(dot) at={t0 + d - 20e-12:.6g}")
        need.append(f"lvl_{label}")
    deck = template("safety_tran.sp", title=cm["title"], libs=cm["corner"].lib_lines(),
                    temp=cm["corner"].temp, dut=case.dut, vdd=vdd, vcc=case.vcc, iref=f"{case.iref:g}",
                    clamp=cm["clamp"], inputs=" ".join(p.lower() for p in cm["ins"]), load=cm["load"],
                    en_wave=en, input_sources="\n".join(srcs), tstep="5p", tstop=f"{tstop:.6g}",
                    measures="\n".join(meas))
    return deck, need, {"n_inputs": n, "npns": cm["npns"], "title": cm["title"]}


def dc_deck(case: Case) -> tuple[str, list[str], dict]:
    cm = _common(case)
    n = len(cm["ins"])
    vdd = case.vdd
    srcs = [f"V{p.lower()} {p.lower()} 0 0" for p in cm["ins"]]
    lets = _probe_lets(cm["npns"])
    ops, need = [], []
    for en in (0, 1):
        ops.append(f"alter ven dc={vdd * en:g}")
        for k in range(2 ** n):
            ops += [f"alter v{p.lower()} dc={vdd * ((k >> i) & 1):g}" for i, p in enumerate(cm["ins"])]
            ops.append("op")
            tag = f"dc_en{en}_c{k:02d}"
            ops += ["let dcv = v(dot)", f'echo "{tag}_dot = $&dcv"', "let dcv = v(vcl)",
                    f'echo "{tag}_vcl = $&dcv"']
            need += [f"{tag}_dot", f"{tag}_vcl"]
            for name, expr in lets:
                ops += [f"let dcv = {expr}", f'echo "{tag}_{name} = $&dcv"']
                need.append(f"{tag}_{name}")
    deck = template("safety_dc.sp", title=cm["title"], libs=cm["corner"].lib_lines(),
                    temp=cm["corner"].temp, dut=case.dut, vdd=vdd, vcc=case.vcc, iref=f"{case.iref:g}",
                    clamp=cm["clamp"], inputs=" ".join(p.lower() for p in cm["ins"]), load=cm["load"],
                    input_sources="\n".join(srcs), ops="\n".join(ops))
    return deck, need, {"n_inputs": n}


@dataclass
class Outcome:
    case: Case
    n_inputs: int
    vce: dict[str, float]          # device -> max Vce (transient and DC)
    veb: dict[str, float]          # dotted device -> max reverse Vbe (transient and DC)
    on_levels: dict[int, float]    # combo -> dot level, sink on (transient, settled)
    off_levels: dict[int, float]   # combo -> dot level, sink off (DC steady state)
    dc_on_levels: dict[int, float]
    dot_min: float
    dot_max: float
    vcl: tuple[float, float]       # min, max of VCL in the transient
    vcl_dc: tuple[float, float]    # min, max of VCL over the DC states
    decks: list[Path]

    @property
    def vce_max(self) -> float:
        return max(self.vce.values())

    @property
    def veb_max(self) -> float:
        return max(self.veb.values())

    def selected(self, k: int) -> bool:
        return k == 2 ** self.n_inputs - 1

    @property
    def dot_high_min(self) -> float:
        return min(v for k, v in self.on_levels.items() if not self.selected(k))

    @property
    def dot_high_max(self) -> float:
        return max(v for k, v in self.on_levels.items() if not self.selected(k))

    @property
    def dot_low(self) -> float:
        return max(v for k, v in self.on_levels.items() if self.selected(k))

    def safety_violations(self) -> list[str]:
        bad = [f"{d}: Vce {v:.3f} V >= BVceo {tech.BVCEO_MIN}" for d, v in self.vce.items() if v >= tech.BVCEO_MIN]
        bad += [f"{d}: reverse Vbe {v:.3f} V >= BVebo {tech.BVEBO_MIN}" for d, v in self.veb.items()
                if v >= tech.BVEBO_MIN]
        return bad

    def function_errors(self) -> list[str]:
        """Truth table on the dot (sink on, transient and DC): deselected above DOT_VTH +
        DOT_GUARD, selected below DOT_VTH - DOT_GUARD."""
        bad = []
        for src, lv in (("tran", self.on_levels), ("dc", self.dc_on_levels)):
            for k, v in sorted(lv.items()):
                bits = format(k, f"0{self.n_inputs}b")[::-1]
                if self.selected(k) and v > DOT_VTH - DOT_GUARD:
                    bad.append(f"{src} A={bits} selected: dot {v:.3f} V not below {DOT_VTH - DOT_GUARD:.2f}")
                if not self.selected(k) and v < DOT_VTH + DOT_GUARD:
                    bad.append(f"{src} A={bits} deselected: dot {v:.3f} V not above {DOT_VTH + DOT_GUARD:.2f}")
        return bad


def run_cases(cases: list[Case], workers: int | None = None) -> list[Outcome]:
    jobs, metas = [], []
    for case in cases:
        cells = [case.dut, "gd_febias", "gd_clamp"]
        for kind, fn in (("tran", tran_deck), ("dc", dc_deck)):
            deck, need, meta = fn(case)
            jobs.append(dict(run=f"{case.name}_{kind}", deck=deck, cells=cells, netlists=case.netlists,
                             need=need))
            metas.append(meta)
    res = run_many(jobs, workers)
    out = []
    for i, case in enumerate(cases):
        tr, dc = res[2 * i].values, res[2 * i + 1].values
        meta = metas[2 * i]
        n = meta["n_inputs"]
        vce, veb = {}, {}
        for dev, *_ in meta["npns"]:
            k = _key(dev)
            dcs = [dc[f"dc_en{e}_c{c:02d}_vce_{k}"] for e in (0, 1) for c in range(2 ** n)]
            vce[dev] = max([tr[f"vce_{k}_max"]] + dcs)
            if dev.startswith("xdut."):
                dcs = [dc[f"dc_en{e}_c{c:02d}_veb_{k}"] for e in (0, 1) for c in range(2 ** n)]
                veb[dev] = max([tr[f"veb_{k}_max"]] + dcs)
        out.append(Outcome(
            case=case, n_inputs=n, vce=vce, veb=veb,
            on_levels={c: tr[f"lvl_on_c{c:02d}"] for c in range(2 ** n)},
            off_levels={c: dc[f"dc_en0_c{c:02d}_dot"] for c in range(2 ** n)},
            dc_on_levels={c: dc[f"dc_en1_c{c:02d}_dot"] for c in range(2 ** n)},
            dot_min=min(tr["dot_min"], *[dc[f"dc_en{e}_c{c:02d}_dot"] for e in (0, 1) for c in range(2 ** n)]),
            dot_max=max(tr["dot_max"], *[dc[f"dc_en{e}_c{c:02d}_dot"] for e in (0, 1) for c in range(2 ** n)]),
            vcl=(tr["vcl_min"], tr["vcl_max"]),
            vcl_dc=(min(dc[f"dc_en{e}_c{c:02d}_vcl"] for e in (0, 1) for c in range(2 ** n)),
                    max(dc[f"dc_en{e}_c{c:02d}_vcl"] for e in (0, 1) for c in range(2 ** n))),
            decks=[res[2 * i].deck, res[2 * i + 1].deck]))
    return out


def matrix(duts=DUTS, corners=tuple(CORNERS), clamps=(True, False), loads=("rc", "row64"), irefs=IREFS,
           **kw) -> list[Case]:
    return [Case(d, c, vdd, vcc, clamp=cl, load=ld, iref=i, **kw)
            for d, c, cl, ld, i in itertools.product(duts, corners, clamps, loads, irefs)
            for vdd, vcc in itertools.product(vdd_limits(), vcc_limits())]


def pex_netlists(cells=(*DUTS, "gd_febias", "gd_clamp")) -> dict[str, Path]:
    return cache.pex_netlists(cells)


def _um(v: str) -> float:
    v = v.lower().rstrip("m")
    return float(v[:-1]) if v.endswith("u") else float(v) * 1e6


def mirror_ratio(dut: str, netlists: Mapping[str, Path] | None = None) -> float:
    """W(MSINK)/W(MREF) x L(MREF)/L(MSINK) from the CDLs (the sink current per IREF)."""
    def dev(cell, name):
        sc = parse_subckt(netlist_path(cell, netlists).read_text(), cell)
        (d,) = [d for d in sc.devices if d.name.upper() == name]
        return _um(d.params["w"]) * float(d.params.get("m", 1)), _um(d.params["l"])
    (ws, ls), (wr, lr) = dev(dut, "MSINK"), dev("gd_febias", "MREF")
    return ws / wr * lr / ls


# --- model cards' own limits ------------------------------------------------------------------
def model_card_limits() -> dict[str, str]:
    """vce_max / vbe_max / vbc_max of npn13G2 as written in the kit's HBT model card."""
    text = (MODELS / "sg13g2_hbt_mod.lib").read_text(errors="replace")
    m = re.search(r"\.subckt\s+npn13G2\s.*?\.model\s+\S+\s+npn(.*?)\n(?!\+)", text, re.S | re.I)
    assert m, "npn13G2 model card not found"
    out = {}
    for k in ("vce_max", "vbe_max", "vbc_max"):
        mm = re.search(rf"\b{k}\s*=\s*([\d.]+)", m.group(1))
        out[k] = mm.group(1) if mm else "?"
    return out


# --- report -----------------------------------------------------------------------------------
ROOT = Path(__file__).resolve().parents[2]
REPORT = ROOT / "reports" / "safety.md"
SOURCES = (Path(__file__), Path(spice.__file__), ROOT / "guidedot" / "bench" / "me_vs_cmos.py",
           *sorted((ROOT / "sim").glob("safety_*.sp")), ROOT / "sim" / "gatecap.sp")


def inputs_digest() -> str:
    """Digest of everything the full matrix depends on (code, decks, the schematic netlists of
    the slices, bias and clamp and what their extractions are made from, the kit's models,
    ngspice): the report states it, so a report that `make safety` would not write today shows."""
    cells = (*DUTS, "gd_febias", "gd_clamp")
    return cache.digest([*SOURCES, *(netlist_path(c) for c in cells), *cache.pex_inputs(cells),
                         *spice.simulator_inputs()])


DIGEST_LINE = "Inputs (sha1 of the bench code, decks, netlists, kit models and ngspice): "


def report_digest(path: Path = REPORT) -> str:
    line = next((ln for ln in path.read_text().splitlines() if ln.startswith(DIGEST_LINE)), "")
    return line[len(DIGEST_LINE):].strip("` ")


def case_key(c: Case) -> tuple:
    return (_dut(c), c.corner, c.vdd, c.vcc, c.clamp, c.load, round(c.iref * 1e6, 3))


EVERY_CASE = ("dut", "corner", "VDD", "VCC", "clamp", "load", "IREF (uA)", "Vce max", "rev. Vbe max",
              "dot high min", "dot low", "dot floating max", "safe", "function")


def report_rows(path: Path = REPORT) -> dict[tuple, dict[str, str]]:
    """The "Every case" table: case_key -> the row's columns as written. A missing section or
    column, a row of another width, a number that does not parse, an unknown verdict or a case
    twice is an error naming the file and line."""
    lines = path.read_text().splitlines()
    start = next((k for k, ln in enumerate(lines) if ln.strip() == "## Every case"), None)
    if start is None:
        raise ValueError(f"{path}: no '## Every case' section")
    out: dict[tuple, dict[str, str]] = {}
    head = None
    for k in range(start + 1, len(lines)):
        ln = lines[k]
        if ln.startswith("## "):
            break
        if not ln.startswith("|"):
            continue
        cols = [x.strip() for x in ln.strip().strip("|").split("|")]
        where = f"{path}:{k + 1}"
        if head is None:
            if tuple(cols) != EVERY_CASE:
                raise ValueError(f"{where}: the table's columns are {cols}, not {list(EVERY_CASE)}")
            head = cols
            continue
        if set(ln.replace("|", "").strip()) <= set("-"):
            continue
        if len(cols) != len(head):
            raise ValueError(f"{where}: {len(cols)} columns, not {len(head)}")
        d = dict(zip(head, cols))
        try:
            for c in ("VDD", "VCC", "IREF (uA)", "Vce max", "rev. Vbe max", "dot high min", "dot low", "dot floating max"):
                if not math.isfinite(float(d[c])):
                    raise ValueError(c)
        except ValueError as e:
            raise ValueError(f"{where}: {e}: not a number") from None
        if d["clamp"] not in ("yes", "no") or d["safe"] not in ("ok", "VIOLATION") or d["function"] not in ("ok", "FAIL"):
            raise ValueError(f"{where}: clamp / safe / function not one of the report's words")
        key = (d["dut"], d["corner"], float(d["VDD"]), float(d["VCC"]), d["clamp"] == "yes", d["load"],
               round(float(d["IREF (uA)"]), 3))
        if key in out:
            raise ValueError(f"{where}: case {key} twice")
        out[key] = d
    if not out:
        raise ValueError(f"{path}: the 'Every case' table has no rows")
    return out


def row_values(o: "Outcome") -> dict[str, str]:
    """The numbers of an outcome as the report's "Every case" row writes them."""
    return {"Vce max": _fmt(o.vce_max), "rev. Vbe max": _fmt(o.veb_max), "dot high min": _fmt(o.dot_high_min),
            "dot low": _fmt(o.dot_low), "dot floating max": _fmt(max(o.off_levels.values()))}


def _fmt(v: float) -> str:
    return f"{v:.3f}"


# A stated bound is rounded to the safe side (guidedot.bench.vectors checks other benches against it):
# a lower bound down, an upper bound up, to the mV.
def _floor(v: float) -> str:
    return f"{math.floor(v * 1e3 + 1e-9) / 1e3:.3f}"


def _ceil(v: float) -> str:
    return f"{math.ceil(v * 1e3 - 1e-9) / 1e3:.3f}"


def _dut(c: Case) -> str:
    return c.dut if c.source == "cdl" else f"{c.dut} ({c.source})"


def report(outs: list[Outcome], elapsed: float) -> str:
    """The markdown report; tests/test_20_safety.py reads its digest and its "Every case" table."""
    from guidedot.bench.macro_read import commit

    irefs = sorted({o.case.iref for o in outs})
    sources = sorted({o.case.source for o in outs})
    lim = model_card_limits()
    lo, hi = vdd_limits()
    clo, chi = vcc_limits()
    L = ["# Safety bench: ME-NAND4 decoder slice", "",
         f"Generated at commit {commit(REPORT)} by `make safety` (guidedot/bench/safety.py, decks in sim/); "
         "do not edit by hand.", "",
         f"{DIGEST_LINE}`{inputs_digest()}`", "",
         f"Circuit: views/cdl/<dut>.cdl + gd_febias.cdl (IREF = {' and '.join(f'{i * 1e6:g}' for i in irefs)} uA into "
         f"MREF, mirrored into MSINK with W ratio {mirror_ratio(DUTS[0]):.3g}) + "
         "gd_clamp.cdl, or VCL tied to VSS (\"no clamp\"); `(kpex)` rows: the same three cells extracted "
         "(build/pex/<cell>.spice, klayout-pex 2.5D), with the clamp only. Loads on DOT: `rc` = 200 ohm + 60 fF; "
         "`row64` = 64-column wordline (8-section RC ladder, per column "
         f"{gate_cap('typ') * 1e15:.3f} fF bit-cell gate (measured, typ) + "
         f"{spice.WIRE_C_COL * 1e15:.3f} fF Metal3, {spice.WIRE_R_COL:.2f} ohm; estimate in "
         "guidedot/bench/spice.py).",
         f"Corners: typ = mos_tt + hbt_typ 25 C, slow = mos_ss + hbt_wcs 125 C, fast = mos_ff + hbt_bcs -40 C; "
         f"every corner at the four supply limits VDD {lo}/{hi} V x VCC_RP {clo}/{chi} V.",
         "Stimulus: all 16 input combinations with the sink on (3 ns each, 50 ps edges), the sink "
         "switched off/on at a selected and at a deselected dot, all 16 again with the sink off "
         "(floating dot, MKEEP only); plus the DC steady state of all 32 states.",
         "",
         f"Limits (SG13G2_os_process_spec.pdf, section 3.1, p. 19 of 26): BVceo >= {tech.BVCEO_MIN} V, "
         f"BVebo >= {tech.BVEBO_MIN} V. The model card (sg13g2_hbt_mod.lib, npn13G2) carries its own "
         f"vce_max = {lim['vce_max']} V, vbe_max = {lim['vbe_max']} V, vbc_max = {lim['vbc_max']} V; "
         "those are the spec's typical BVceo / BVebo (1.6 V), not its minimum, and ngspice does not "
         "enforce them, so the bench checks the process-spec minimum values.",
         f"Bias range: IREF = {IREF * 1e6:g} uA is the weakest sink (highest dot, worst reverse Vbe), "
         f"IREF = {IREF_OPERATING * 1e6:g} uA the operating point of the decoder benches (report_me, Liberty, "
         "vectors: lowest dot high, highest currents). Every stated level is the worst over both.", "",
         f"## Worst case per corner (max over both DUTs, IREF {' and '.join(f'{i * 1e6:g}' for i in irefs)} uA, "
         "four supply corners and both loads)", "",
         "| corner | clamp | Vce max (V) | device | reverse Vbe max (V) | device | dot high min / max (V) | dot low max (V) | dot floating max (V) | dot min (V) | VCL DC / transient min..max (V) |",
         "|---|---|---|---|---|---|---|---|---|---|---|"]
    for corner in CORNERS:
        for cl in (True, False):
            g = [o for o in outs if o.case.corner == corner and o.case.clamp == cl]
            if not g:
                continue
            ov = max(g, key=lambda o: o.vce_max)
            ob = max(g, key=lambda o: o.veb_max)
            dv = max(ov.vce, key=ov.vce.get)
            db = max(ob.veb, key=ob.veb.get)
            L.append(f"| {corner} | {'yes' if cl else 'no (VCL=VSS)'} | {_fmt(ov.vce_max)} | {_dut(ov.case)} {dv} "
                     f"VDD={ov.case.vdd} VCC={ov.case.vcc} IREF={ov.case.iref * 1e6:g}u | {_fmt(ob.veb_max)} | {_dut(ob.case)} {db} "
                     f"VDD={ob.case.vdd} VCC={ob.case.vcc} IREF={ob.case.iref * 1e6:g}u | "
                     f"{_floor(min(o.dot_high_min for o in g))} / {_ceil(max(o.dot_high_max for o in g))} | "
                     f"{_ceil(max(o.dot_low for o in g))} | {_ceil(max(max(o.off_levels.values()) for o in g))} | "
                     f"{_floor(min(o.dot_min for o in g))} | "
                     f"{_fmt(min(o.vcl_dc[0] for o in g))}..{_fmt(max(o.vcl_dc[1] for o in g))} / "
                     f"{_fmt(min(o.vcl[0] for o in g))}..{_fmt(max(o.vcl[1] for o in g))} |")
    # per bias; first column IREF, so guidedot.bench.vectors.dot_levels() reads only the table above
    L += ["", "## The same per bias and netlist", "",
          "| IREF (uA) | netlist | corner | clamp | Vce max (V) | reverse Vbe max (V) | dot high min / max (V) | "
          "dot low max (V) | dot floating max (V) |", "|---|---|---|---|---|---|---|---|---|"]
    for corner in CORNERS:
        for cl in (True, False):
            for i, src in itertools.product(irefs, sources):
                g = [o for o in outs if o.case.corner == corner and o.case.clamp == cl and o.case.iref == i
                     and o.case.source == src]
                if not g:
                    continue
                L.append(f"| {i * 1e6:g} | {src} | {corner} | {'yes' if cl else 'no (VCL=VSS)'} | "
                         f"{_fmt(max(o.vce_max for o in g))} | {_fmt(max(o.veb_max for o in g))} | "
                         f"{_floor(min(o.dot_high_min for o in g))} / {_ceil(max(o.dot_high_max for o in g))} | "
                         f"{_ceil(max(o.dot_low for o in g))} | {_ceil(max(max(o.off_levels.values()) for o in g))} |")
    L += ["", "## The clamp's benefit (worst reverse Vbe on a dotted emitter, all cases of the corner)", "",
          f"| corner | with gd_clamp (V) | VCL tied to VSS (V) | clamp lowers it by (V) | margin to BVebo {tech.BVEBO_MIN} V with / without (V) |",
          "|---|---|---|---|---|"]
    for corner in CORNERS:
        w = [o.veb_max for o in outs if o.case.corner == corner and o.case.clamp]
        wo = [o.veb_max for o in outs if o.case.corner == corner and not o.case.clamp]
        if w and wo:
            L.append(f"| {corner} | {_fmt(max(w))} | {_fmt(max(wo))} | {_fmt(max(wo) - max(w))} | "
                     f"{_fmt(tech.BVEBO_MIN - max(w))} / {_fmt(tech.BVEBO_MIN - max(wo))} |")
    L += ["", "The worst reverse Vbe is set by the floating dot (EN low, sink off): the dot rises toward "
          "VDD - Vbe(keeper current) while a deselected follower's base sits at VCL (or VSS without the "
          "clamp). A VIOLATION row below is a case without the clamp (the comparison); the design is the "
          "slice with its clamp, and `make safety` fails only on those.",
          "", "## Every case", "",
          "| " + " | ".join(EVERY_CASE) + " |", "|" + "---|" * len(EVERY_CASE)]
    for o in outs:
        c = o.case
        L.append(f"| {_dut(c)} | {c.corner} | {c.vdd} | {c.vcc} | {'yes' if c.clamp else 'no'} | {c.load} | "
                 f"{c.iref * 1e6:g} | {_fmt(o.vce_max)} | {_fmt(o.veb_max)} | {_fmt(o.dot_high_min)} | {_fmt(o.dot_low)} | "
                 f"{_fmt(max(o.off_levels.values()))} | {'ok' if not o.safety_violations() else 'VIOLATION'} | "
                 f"{'ok' if not o.function_errors() else 'FAIL'} |")
    L += ["", f"Functional check (the function column): every combination, sink on, transient and DC: a deselected "
          f"dot above {DOT_VTH + DOT_GUARD:.2f} V, the selected dot below {DOT_VTH - DOT_GUARD:.2f} V (decision level "
          f"{DOT_VTH} V +/- {DOT_GUARD} V). tests/test_20_safety.py plants the test bugs it must catch (the clamp "
          "diode cut off VCL, a follower's emitter opened); this bench measures the design only.", ""]
    L += [f"Bench time: {elapsed:.0f} s wall for {len(outs)} cases ({2 * len(outs)} decks; a deck already run with "
          "the same inputs is read from build/memo, not run again).", ""]
    return "\n".join(L)


def main(argv=None) -> int:
    import time
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--report", type=Path, help="write the markdown report here")
    ap.add_argument("--netlist", action="append", default=[], metavar="CELL=FILE",
                    help="simulate FILE (e.g. kpex output) for CELL instead of views/cdl/CELL.cdl")
    ap.add_argument("--no-pex", action="store_true",
                    help="skip the kpex-extracted slices (run by default unless --netlist is given)")
    a = ap.parse_args(argv)
    netlists = dict(s.split("=", 1) for s in a.netlist)
    netlists = {k: Path(v) for k, v in netlists.items()}
    t0 = time.time()
    cases = matrix(netlists=netlists)
    if not netlists and not a.no_pex:
        # the stated levels must hold for the layout too: the extracted slices with their clamp
        cases += matrix(clamps=(True,), netlists=pex_netlists(), source="kpex")
    outs = run_cases(cases)
    elapsed = time.time() - t0
    text = report(outs, elapsed)
    if a.report:
        a.report.parent.mkdir(parents=True, exist_ok=True)
        a.report.write_text(text)
    print(text)
    # the design is the slice with its clamp; VCL on VSS is the comparison that shows the clamp's worth
    bad = [(o.case.name, v) for o in outs if o.case.clamp for v in o.safety_violations() + o.function_errors()]
    for o in outs:
        if not o.case.clamp:
            for v in o.safety_violations():
                print(f"note (without the clamp, comparison only) {o.case.name}: {v}", file=sys.stderr)
    for n, v in bad:
        print(f"FAIL {n}: {v}", file=sys.stderr)
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main())
