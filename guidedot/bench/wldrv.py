"""Wordline drivers of the 7.56 um row on their kpex netlists: reports/wldrv_clk.md (`make wldrvclk`),
tests 33 and 37.

Two benches, every driver from its kpex netlist (build/pex):

* static (sim/wl_drv.sp): gd_wldrv_1 / _2 take an ME dot from an ideal PWL source between the
  dot-high level of reports/safety.md at the corner (the lowest dot high, the worst case for the
  common-gate input) and 0 V, VG = 0.75 V ideal; gd_wldrv_cmos takes a full-swing A. The far end of
  the wordline must reach > 0.9 VDD selected and < 0.1 VDD deselected (before the selection and
  after it), and both edges must cross VDD/2 inside their window.
* clocked (sim/restorer_tran.sp through guidedot.bench.restorer): gd_wldrvclk_1 / _2 in the 16-row
  bank behind the kpex ME slice gd_menand4_n1 (gd_clamp, gd_febias, gd_vgref), the clock opening
  SETUP after the address (the operating point of reports/restorer_study.md). The far end stays low
  in a deselected row's window, in the window after the selection and after the access, is high at
  the end of the selected row's window; each delay falls inside its window.

The full run (`python -m guidedot.bench.wldrv --report reports/wldrv_clk.md`) simulates every driver
at every corner and load and writes the kept report: the run, the digest of every input
(inputs_digest) and the figures. CI (tests 33, 37) checks the digest, every figure against its limit
(STATIC_GATES, CLK_GATES), and runs again, per gate, the case the report shows closest to its limit,
whose figures must equal the report's within tolerance().

The helpers for such kept tables (fig, Gate, limit_faults, tightest, mismatches, write_kept) and
the full run's command line (kept_main) are shared with guidedot/bench/wldrvh.py.
"""
from __future__ import annotations

import argparse
import math
import sys
from dataclasses import dataclass
from pathlib import Path
from typing import Callable, Mapping

from guidedot import cache, tech
from guidedot.bench import proof, restorer as sr, spice
from guidedot.bench.spice import (CORNERS, ROOT, SIM, gate_cap, row_load, run_deck, run_many,
                                  simulator_inputs, template)
from guidedot.cache import pex_netlists

REPORT = ROOT / "reports" / "wldrv_clk.md"
COMMAND = "make wldrvclk"
# the text after this line is written by hand; the full run keeps it as it is
HAND = "<!-- Written by hand below this line: `make wldrvclk` keeps it as it is; CI reads only the tables above. -->"


# --- kept tables: figures, limits, reruns ------------------------------------------------------
SIG = 4          # significant digits of every figure in a kept table


def fig(x: float) -> str:
    """A figure to SIG significant digits, fixed point (a table cell read back by proof.number)."""
    if not math.isfinite(x):
        return str(x)                      # written as it is; proof.number refuses it
    if x == 0:
        return "0"
    return f"{x:.{max(0, SIG - 1 - math.floor(math.log10(abs(x))))}f}"


@dataclass(frozen=True)
class Gate:
    """A limit: lo(row) < row[c] < hi(row) for each c of columns (the figures held to the same
    limit, e.g. a wordline's level in each window where it must be low), row the table row as numbers."""
    name: str
    columns: tuple[str, ...]
    lo: Callable[[Mapping], float]
    hi: Callable[[Mapping], float]

    def margin(self, row: Mapping) -> float:
        """How far the row's closest figure is from the limit (negative: past it)."""
        return min(min(row[c] - self.lo(row), self.hi(row) - row[c]) for c in self.columns)


def unbounded_hi(row) -> float:
    """No limit above."""
    return math.inf


def unbounded_lo(row) -> float:
    """No limit below."""
    return -math.inf


def limit_faults(rows: list[dict], gates: tuple[Gate, ...], key: Callable[[Mapping], tuple]) -> list[str]:
    """Every figure of every row outside its gate's limit (a NaN is outside every limit)."""
    bad = []
    for r in rows:
        for g in gates:
            for c in g.columns:
                x, lo, hi = r[c], g.lo(r), g.hi(r)
                if not lo < x < hi:
                    bad.append(f"{' '.join(map(str, key(r)))}: {c} {x:g} not in ({lo:g}, {hi:g})")
    return bad


def tightest(rows: list[dict], gate: Gate, key: Callable[[Mapping], tuple]) -> dict:
    """The row closest to the gate's limit; a tie goes to the first key in sorted order, so the
    table's row order never decides."""
    return min(rows, key=lambda r: (gate.margin(r), key(r)))


def tolerance(report: float, floor: float) -> float:
    """How far a rerun may be from a reported figure: two units of its last printed digit (SIG
    significant digits), at least `floor` (the column's absolute resolution)."""
    unit = 10.0 ** (math.floor(math.log10(abs(report))) - (SIG - 1)) if report else 0.0
    return max(2 * unit, floor)


def mismatches(report: Mapping, sim: Mapping, floors: Mapping[str, float]) -> list[str]:
    """The rerun's figures against the report's row, column by column (every column of floors)."""
    bad = []
    for col, floor in floors.items():
        a, b = report[col], sim[col]
        if not (math.isfinite(b) and abs(b - a) <= tolerance(a, floor)):
            bad.append(f"{col}: report {a:g}, rerun {b:g} (tolerance {tolerance(a, floor):g})")
    return bad


def read_table(report: Path, heading: str, columns: tuple[str, ...], text_cols: tuple[str, ...],
               key: Callable[[Mapping], tuple], want: list[tuple]) -> list[dict]:
    """A kept table as numbers (text_cols kept as text), each key of `want` exactly once and no
    other: ProofError for a missing, doubled or unknown row, or any cell that is no finite number."""
    out = []
    for r in proof.table(report, heading, columns):
        where = f"{report}: {heading}: {' '.join(r[c] for c in text_cols)}"
        out.append({c: (v if c in text_cols else proof.number(v, f"{where}: {c}")) for c, v in r.items()})
    keys = [key(r) for r in out]
    doubled = sorted({k for k in keys if keys.count(k) > 1})
    missing = [k for k in want if k not in keys]
    unknown = [k for k in keys if k not in want]
    if doubled or missing or unknown:
        raise proof.ProofError(f"{report}: {heading}: rows missing {missing}, twice {doubled}, unknown {unknown}")
    return out


def markdown(columns: tuple[str, ...], rows: list[list[str]]) -> str:
    return "\n".join(["| " + " | ".join(columns) + " |", "|" + "---|" * len(columns),
                      *("| " + " | ".join(r) + " |" for r in rows)])


def commit(report: Path) -> str:
    from guidedot.bench.macro_read import commit as git_commit

    return git_commit(report)


def write_kept(report: Path, title: str, command: str, digest: str, body: str, hand: str) -> None:
    """head + body, then the hand-written text of the report as it stands (after the `hand` line)."""
    old = report.read_text() if report.is_file() else ""
    if old and hand not in old:          # never drop the hand-written text
        raise proof.ProofError(f"{report}: no line '{hand}': the hand-written part cannot be told apart")
    kept = old.split(hand, 1)[1].lstrip("\n") if old else ""
    report.write_text(proof.head(title, command, commit(report), digest) + "\n" + body.rstrip("\n") + "\n\n"
                      + hand + "\n\n" + kept)


def kept_main(argv: list[str] | None, doc: str, jobs: int, jobs_help: str, report: Path, title: str, command: str,
              hand: str, inputs_digest: Callable[[], str], full_run: Callable[[int], object],
              body: Callable[[object], str], faults: Callable[[object], list[str]]) -> int:
    """The command line of a kept report's full run (here and in guidedot/bench/wldrvh.py): run it
    (full_run(jobs)), write the report (write_kept), print its text and every figure past its limit
    (faults); 1 if any, or if the inputs changed during the run."""
    ap = argparse.ArgumentParser(description=doc.splitlines()[0])
    ap.add_argument("--jobs", type=int, default=jobs, help=jobs_help)
    ap.add_argument("--report", type=Path, default=report)
    a = ap.parse_args(argv)
    digest = inputs_digest()
    runs = full_run(a.jobs)
    write_kept(a.report, title, command, digest, body(runs), hand)
    bad = faults(runs)
    if digest != inputs_digest():
        bad.append("the inputs changed during the run: run it again")
    print(a.report.read_text().split(hand)[0])
    print("\n".join(bad) or "every figure within its limit")
    return 1 if bad else 0


# --- static drivers (test 33) --------------------------------------------------------------------
STATIC = ("gd_wldrv_1", "gd_wldrv_2", "gd_wldrv_cmos")
ME_CELLS = ("gd_wldrv_1", "gd_wldrv_2")
STATIC_SUPPLY = {"typ": tech.VDD_NOM, "slow": tech.VDD_NOM * (1 - tech.VDD_TOL)}
VG = 0.75
NCOLS = (16, 64)
T1, T2, EDGE, TSTOP = 3e-9, 8e-9, 50e-12, 16e-9
SEGS = 8
SAFETY = ROOT / "reports" / "safety.md"


def dot_high(corner: str) -> float:
    """Lowest dot-high level of the corner, with the clamp, from reports/safety.md."""
    for ln in SAFETY.read_text().splitlines():
        cols = [c.strip() for c in ln.strip().strip("|").split("|")]
        if len(cols) > 6 and cols[0] == corner and cols[1] == "yes":
            return float(cols[6].split("/")[0])
    raise AssertionError(f"{SAFETY}: no worst-case row for corner {corner} with the clamp")


def wl_job(cell: str, corner: str, ncol: int, netlists=None, tag: str = "pex") -> dict:
    """The static bench's deck for run_deck: the levels needed, the delays t_sel / t_desel absent
    where WL never switches."""
    c, vdd = CORNERS[corner], STATIC_SUPPLY[corner]
    if cell in ME_CELLS:
        vin_hi = dot_high(corner)
        fixture = f"VVG vg 0 {VG}\nXDUT in vg wl vdd 0 {cell}"
    else:
        vin_hi = vdd
        fixture = f"XDUT in wl vdd 0 {cell}"
    far = f"wl_{min(SEGS, ncol)}"
    deck = template("wl_drv.sp", title=f"{cell} {corner} {ncol} columns ({tag})", libs=c.lib_lines(),
                    temp=c.temp, cell=cell, vdd=vdd, vin_hi=vin_hi, vin_mid=vin_hi / 2, vhalf=vdd / 2,
                    t1=T1, t1e=T1 + EDGE, t2=T2, t2e=T2 + EDGE, tstop=TSTOP, fixture=fixture, ncol=ncol,
                    load=row_load("wl", ncol, gate_cap(corner, vdd), segs=SEGS), far=far,
                    t_selq0=T2 - 1.5e-9, t_selq=T2 - 0.1e-9, t_idle0=T1 - 1.5e-9)
    return dict(run=f"wl_{cell}_{corner}_{ncol}_{tag}", deck=deck, cells=[cell],
                netlists=netlists or pex_netlists([cell]),
                need=["wl_hi", "wl_lo", "wl_lo0", "i_vdd_sel", "i_vdd_desel"], optional=["t_sel", "t_desel"])


def run_wl(cell: str, corner: str, ncol: int, netlists=None, tag: str = "pex") -> dict:
    return dict(run_deck(**wl_job(cell, corner, ncol, netlists, tag)).values)


def check_static(v: Mapping[str, float], vdd: float) -> list[str]:
    """The static bench's function: levels, and both edges inside their windows."""
    bad = []
    if not v["wl_hi"] > 0.9 * vdd:
        bad.append(f"selected WL {v['wl_hi']:.3f} V not above 0.9 VDD")
    for k in ("wl_lo0", "wl_lo"):
        if not v[k] < 0.1 * vdd:
            bad.append(f"deselected WL ({k}) {v[k]:.3f} V not below 0.1 VDD")
    for k, limit in (("t_sel", T2 - T1), ("t_desel", TSTOP - T2)):
        if k not in v:
            bad.append(f"{k}: WL never crossed VDD/2")
        elif not 0 < v[k] < limit:
            bad.append(f"{k} = {v[k]} s outside (0, {limit})")
    return bad


STATIC_HEAD = "Static drivers"
STATIC_COLS = ("cell", "corner", "columns", "VDD V", "input high V", "select ps", "deselect ps",
               "WL selected V", "WL before mV", "WL after mV", "I(VDD) selected uA", "I(VDD) deselected uA")
STATIC_TEXT = ("cell", "corner")
STATIC_CORNERS = ("typ", "slow")


def static_cases() -> list[tuple]:
    return [(c, k, n) for c in STATIC for k in STATIC_CORNERS for n in NCOLS]


def static_key(r: Mapping) -> tuple:
    return (r["cell"], r["corner"], int(r["columns"]))


STATIC_GATES = (
    Gate("selected", ("WL selected V",), lambda r: 0.9 * STATIC_SUPPLY[r["corner"]], unbounded_hi),
    Gate("deselected", ("WL before mV", "WL after mV"), unbounded_lo, lambda r: 100 * STATIC_SUPPLY[r["corner"]]),
    Gate("select", ("select ps",), lambda r: 0.0, lambda r: (T2 - T1) * 1e12),
    Gate("deselect", ("deselect ps",), lambda r: 0.0, lambda r: (TSTOP - T2) * 1e12),
)
# absolute resolution of each compared column (see tolerance): ngspice's own, VNTOL 1 uV and ABSTOL
# 1 pA, for levels and currents; 0.1 ps for delays
STATIC_FLOORS = {"VDD V": 1e-4, "input high V": 1e-4, "select ps": 0.1, "deselect ps": 0.1, "WL selected V": 1e-4,
                 "WL before mV": 1e-3, "WL after mV": 1e-3, "I(VDD) selected uA": 1e-6, "I(VDD) deselected uA": 1e-6}


def static_row(cell: str, corner: str, ncol: int, v: Mapping[str, float]) -> dict:
    """A table row as numbers, from one static run's values (a delay never measured is NaN)."""
    vdd = STATIC_SUPPLY[corner]
    return {"cell": cell, "corner": corner, "columns": float(ncol), "VDD V": vdd,
            "input high V": dot_high(corner) if cell in ME_CELLS else vdd,
            "select ps": v.get("t_sel", math.nan) * 1e12, "deselect ps": v.get("t_desel", math.nan) * 1e12,
            "WL selected V": v["wl_hi"], "WL before mV": v["wl_lo0"] * 1e3, "WL after mV": v["wl_lo"] * 1e3,
            "I(VDD) selected uA": -v["i_vdd_sel"] * 1e6, "I(VDD) deselected uA": -v["i_vdd_desel"] * 1e6}


def read_static(report: Path = REPORT) -> list[dict]:
    return read_table(report, STATIC_HEAD, STATIC_COLS, STATIC_TEXT, static_key, static_cases())


# --- clocked drivers (test 37) -------------------------------------------------------------------
CLOCKED = sr.LAID_OUT
CLK_CORNERS = ("typ", "slow", "fast")
SETUP = 100e-12                    # the clock opens this long after the address, at every corner
CLK_TAG = "_kept"


def clk_job(cell: str, corner: str, ncol: int, nets=None, bank_rows: int = sr.BANK_ROWS, delays: bool = True,
            tag: str = CLK_TAG) -> dict:
    """The clocked bench's deck for run_deck (restorer.job with the cell as the candidate)."""
    return sr.job(corner, ncol, setup1=SETUP, setup2=SETUP, nets=nets, tag=tag, delays=delays,
                  bank_rows=bank_rows, cand=cell)


def run_clk(cell: str, corner: str, ncol: int, nets=None, **kw) -> dict:
    return dict(run_deck(**clk_job(cell, corner, ncol, nets, **kw)).values)


CLK_HEAD = "Clocked drivers"
CLK_COLS = ("cell", "corner", "columns", "VDD V", "setup ps", "WL deselected window mV", "WL selected V",
            "WL next window mV", "WL after access mV", "select A0->WL ps", "select SE->WL ps",
            "deselect SE->WL ps", "dot high V", "dot low V", "VG V", "restorer idle nA")
CLK_TEXT = ("cell", "corner")


def clk_cases() -> list[tuple]:
    return [(c, k, n) for c in CLOCKED for k in CLK_CORNERS for n in sr.NCOLS]


clk_key = static_key

# limits from the code, never from the report's own VDD or setup cells; the windows of restorer.job: w1 = [T1 + setup, T2]; w2 from T2 + setup, judged from 0.5 ns into it
CLK_GATES = (
    Gate("low", ("WL deselected window mV", "WL next window mV", "WL after access mV"), unbounded_lo,
         lambda r: 100 * sr.SUPPLY[r["corner"]]),
    Gate("selected", ("WL selected V",), lambda r: 0.9 * sr.SUPPLY[r["corner"]], unbounded_hi),
    Gate("select_from_A0", ("select A0->WL ps",), lambda r: 0.0, lambda r: (sr.T2 - sr.T1) * 1e12),
    Gate("select_from_SE", ("select SE->WL ps",), lambda r: 0.0, lambda r: (sr.T2 - sr.T1 - SETUP) * 1e12),
    Gate("deselect", ("deselect SE->WL ps",), lambda r: 0.0, lambda r: (SETUP + 0.5e-9) * 1e12),
)
CLK_FLOORS = {"VDD V": 1e-4, "setup ps": 0.1, "WL deselected window mV": 1e-3, "WL selected V": 1e-4,
              "WL next window mV": 1e-3, "WL after access mV": 1e-3, "select A0->WL ps": 0.1,
              "select SE->WL ps": 0.1, "deselect SE->WL ps": 0.1, "dot high V": 1e-4, "dot low V": 1e-4,
              "VG V": 1e-4, "restorer idle nA": 1e-3}


def clk_row(cell: str, corner: str, ncol: int, v: Mapping[str, float]) -> dict:
    return {"cell": cell, "corner": corner, "columns": float(ncol), "VDD V": sr.SUPPLY[corner], "setup ps": SETUP * 1e12,
            "WL deselected window mV": v["wl_max0"] * 1e3, "WL selected V": v["wl_hi"],
            "WL next window mV": v["wl_max2"] * 1e3, "WL after access mV": v["wl_end"] * 1e3,
            "select A0->WL ps": v["t_sel_a"] * 1e12, "select SE->WL ps": (v["t_sel_c"] - sr.EDGE / 2) * 1e12,
            "deselect SE->WL ps": (v["t_desel"] - sr.EDGE / 2) * 1e12, "dot high V": v["dot_hi"],
            "dot low V": v["dot_lo"], "VG V": v["ref_lvl"], "restorer idle nA": -v["i_vddr_idle"] * 1e9}


def read_clk(report: Path = REPORT) -> list[dict]:
    return read_table(report, CLK_HEAD, CLK_COLS, CLK_TEXT, clk_key, clk_cases())


# --- the kept report ----------------------------------------------------------------------------
def clk_nets() -> dict[str, Path]:
    return {**sr.netlists(), **pex_netlists(("gd_vgref", *CLOCKED))}


def inputs_digest() -> str:
    """Digest of everything the full run depends on: the bench code and decks, the limits and
    operating points, the dot-high levels read from reports/safety.md (the values, not the file),
    what each kpex netlist is made from (cache.pex_inputs), the kit's models and ngspice."""
    code = [Path(__file__), Path(sr.__file__), Path(spice.__file__)]
    decks = [SIM / "wl_drv.sp", SIM / "restorer_tran.sp", SIM / f"{sr.RESTORER}.cdl", SIM / "gatecap.sp"]
    ops = [STATIC_SUPPLY, VG, NCOLS, (T1, T2, EDGE, TSTOP, SEGS), {k: dot_high(k) for k in STATIC_CORNERS},
           CLK_CORNERS, SETUP, CLK_TAG, SIG]
    cells = (*STATIC, *sr.FRONT, "gd_vgref", *CLOCKED)
    return proof.digest([*code, *decks, *ops, *cache.pex_inputs(sorted(cells)), *simulator_inputs()])


def full_run(jobs: int) -> tuple[list[dict], list[dict]]:
    nets = clk_nets()
    static_nets = pex_netlists(STATIC)
    sc, cc = static_cases(), clk_cases()
    res = run_many([wl_job(c, k, n, static_nets) for c, k, n in sc]
                   + [clk_job(c, k, n, nets) for c, k, n in cc], jobs)
    static = [static_row(c, k, n, r.values) for (c, k, n), r in zip(sc, res)]
    clocked = [clk_row(c, k, n, r.values) for (c, k, n), r in zip(cc, res[len(sc):])]
    return static, clocked


def body(static: list[dict], clocked: list[dict]) -> str:
    def cells(r, cols, text):
        return [r[c] if c in text else (str(int(r[c])) if c == "columns" else fig(r[c])) for c in cols]

    return "\n".join([
        "Every figure below is made by the command above and read by CI (tests 33 and 37): the digest",
        "must be today's, every figure must meet its limit, and per limit the case closest to it is",
        "simulated again and must give every figure of its row here within two units of the last digit",
        f"(figures to {SIG} significant digits) or the bench's resolution, whichever is larger: 0.1 ps,",
        "ngspice's VNTOL (1 uV, 0.001 mV) for a level, 0.1 mV for a level in V, its ABSTOL (1 pA) for a",
        "current. (Levels of a wordline held low sit below 1 uV here: a rerun is held to that 1 uV, not to",
        "their digits.) Every netlist is kpex 2.5D (build/pex); WL is the far end of an N-column wordline",
        "(spice.row_load: bit gates + Metal3, 8 sections).", "",
        f"## {CLK_HEAD}", "",
        "gd_wldrvclk_1 / _2 in the 16-row bank of guidedot/bench/restorer.py (sim/restorer_tran.sp): the ME",
        "slice gd_menand4_n1 with gd_clamp, gd_febias (IREF 150 uA, enabled) and gd_vgref (VG); the 15 other",
        "rows deselected on a second slice's dot. The clock SE opens "
        f"{SETUP * 1e12:.0f} ps after the address at every corner.",
        "Corners: typ mos_tt/hbt_typ 25 C 1.2 V; slow mos_ss/hbt_wcs 125 C 1.08 V; fast mos_ff/hbt_bcs -40 C",
        "1.32 V (VDD = VCC). Limits: WL below 0.1 VDD in a deselected row's window, in the window after the",
        "selection (from 0.5 ns into it) and after the access; above 0.9 VDD at the end of the selected row's",
        "window; select from A0 inside the access (< 2500 ps), from SE inside its window (< 2500 ps - setup),",
        "deselect before the next window is judged (< setup + 500 ps). dot high / low, VG and idle current:",
        "recorded, compared on rerun, no limit.", "",
        markdown(CLK_COLS, [cells(r, CLK_COLS, CLK_TEXT) for r in clocked]), "",
        f"## {STATIC_HEAD}", "",
        "gd_wldrv_1 / _2 / _cmos alone (sim/wl_drv.sp): gd_wldrv_1 / _2 from an ideal ME dot between the",
        "corner's lowest dot high with the clamp (reports/safety.md, worst case per corner) and 0 V, VG 0.75 V",
        "ideal; gd_wldrv_cmos from a full-swing A. Input falls (select) at 3 ns and rises at 8 ns; select /",
        "deselect: input at half its swing to the far end at VDD/2. WL selected at 7.9 ns, before at 3 ns,",
        "after at 16 ns. Limits: WL selected above 0.9 VDD, before and after below 0.1 VDD, select inside",
        "(0, 5000) ps, deselect inside (0, 8000) ps. Currents: recorded, no limit.", "",
        markdown(STATIC_COLS, [cells(r, STATIC_COLS, STATIC_TEXT) for r in static]), ""])


def main(argv: list[str] | None = None) -> int:
    return kept_main(argv, __doc__, sr.WORKERS, "ngspice runs at once", REPORT,
                     "Wordline drivers of the 7.56 um row after extraction: clocked gd_wldrvclk_1 / _2, "
                     "static gd_wldrv_1 / _2 / _cmos", COMMAND, HAND, inputs_digest, full_run, lambda r: body(*r),
                     lambda r: limit_faults(r[1], CLK_GATES, clk_key) + limit_faults(r[0], STATIC_GATES, static_key))


if __name__ == "__main__":
    sys.exit(main())
