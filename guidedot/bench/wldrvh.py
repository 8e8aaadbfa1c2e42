"""Half-row clocked wordline drivers gd_wldrvclkh_0 / _1 on kpex netlists: reports/wldrv_clkh.md, test 38.

The bank of guidedot/bench/restorer.py (gd_febias with IREF 150 uA, gd_clamp, gd_vgref; VDD = VCC
at the IHP corners), with its decoder rows drawn out: ROWS rows, each a gd_menand3 slice whose dot
feeds a gd_wldrvclkh_0 (clock SE0, wordline WL0_<r>) and a gd_wldrvclkh_1 (SE1, WL1_<r>), every
cell from its kpex netlist and every wordline NCOL bit columns (spice.row_load, far end). A0
selects row 0 (high) or row 1 (low); rows 2 and 3 see the same A0 edges with another input low.
Each access sets A0, then opens one window on SE0 or SE1 SETUP later (the operating point of
reports/wldrv_clk.md); ACCESSES fires each wordline of rows 0 and 1 once, so that every clock
follows a row just selected on the other clock.

Function: the wordline of the selected row and the open clock's half is above 0.9 x VDD at the
end of its window; every other wordline, at every time, stays below 0.1 x VDD. Times (50 % to
50 %, far end): select from the A0 edge and from the opening clock edge, deselect from the
closing clock edge.

`python -m guidedot.bench.wldrvh [--jobs N] [--report reports/wldrv_clkh.md]` (`make wldrvclkh`) runs the
bench at every corner and writes the kept report: the run, the digest of every input and the
figures, which CI (test 38) checks and partly runs again (as guidedot/bench/wldrv.py does).
"""
from __future__ import annotations

import math
import sys
from pathlib import Path
from typing import Mapping

from guidedot.bench import proof, wldrv as kept
from guidedot.bench.restorer import EDGE, IREF, SUPPLY
from guidedot.bench.spice import (CORNERS, ROOT, SpiceError, gate_cap, pwl, row_load, run_deck, run_many,
                                  simulator_inputs, template)
from guidedot import cache
from guidedot.cache import pex_netlists

CELLS = ("gd_menand3", "gd_clamp", "gd_febias", "gd_vgref", "gd_wldrvclkh_0", "gd_wldrvclkh_1")
NCOL, SEGS = 64, 8
# row -> (A0, A1, A2) nodes: row 0 is selected while A0 is high, row 1 while it is low; rows 2
# and 3 never (one input held low) but see the same A0 edges
INPUTS = (("a0", "vdd", "vdd"), ("a0b", "vdd", "vdd"), ("a0", "0", "vdd"), ("a0b", "vdd", "0"))
ROWS = len(INPUTS)
SETUP = {"typ": 100e-12, "slow": 126e-12, "fast": 100e-12}   # window after the address (wldrv_clk.md)
TW = 1.0e-9                       # window length
T_FIRST, T_ACC = 1.0e-9, 2.5e-9   # first access, access period
FALL = 0.6e-9                     # a wordline's deselect tail after its window, not judged low
# accesses: (A0 after the access's edge, the clock opened): row 1 low / row 0 low, row 1 up, row 0 up, row 1 low
ACCESSES = ((0, 0), (1, 0), (0, 1), (1, 1), (0, 0))
WORKERS = 2


def wordlines(rows: int = ROWS) -> list[str]:
    return [f"wl{h}_{r}" for r in range(rows) for h in (0, 1)]


def far(wl: str) -> str:
    return f"{wl}_{SEGS}"


def schedule(setup: float, accesses=ACCESSES) -> list[dict]:
    """Per access: its start, A0 edge ('rise', 'fall' or None), clock, window and fired wordline."""
    out, level = [], 0
    for k, (a0, se) in enumerate(accesses):
        t = T_FIRST + k * T_ACC
        edge = None if a0 == level else ("rise" if a0 else "fall")
        level = a0
        out.append(dict(k=k, t=t, edge=edge, se=se, w0=t + setup, w1=t + setup + TW, wl=f"wl{se}_{1 - a0}"))
    return out


def _waves(vdd: float, acc: list[dict]) -> dict[str, str]:
    a0 = [(0, 0.0)]
    level = 0.0
    for a in acc:
        if a["edge"]:
            new = vdd if a["edge"] == "rise" else 0.0
            a0 += [(a["t"], level), (a["t"] + EDGE, new)]
            level = new
    se = {0: [(0, 0.0)], 1: [(0, 0.0)]}
    for a in acc:
        se[a["se"]] += [(a["w0"], 0.0), (a["w0"] + EDGE, vdd), (a["w1"], vdd), (a["w1"] + EDGE, 0.0)]
    return {"a0": pwl(a0), "a0b": pwl([(t, vdd - v) for t, v in a0]), "se0": pwl(se[0]), "se1": pwl(se[1])}


def _meas(vdd: float, acc: list[dict], tstop: float, rows: int = ROWS) -> tuple[list[str], list[str]]:
    """ngspice measurements and the names they give."""
    lines = [f"meas tran vg_lvl find v(vg) at={acc[0]['w0']:.6g}",
             f"meas tran dot_hi find v(dot_0) at={acc[0]['w1']:.6g}",
             f"meas tran i_vddr_idle avg i(vddr) from={T_FIRST - 0.5e-9:.6g} to={T_FIRST - 0.05e-9:.6g}"]
    if len(acc) > 1:                  # row 0 selected in the second access
        lines.append(f"meas tran dot_lo find v(dot_0) at={acc[1]['w1']:.6g}")
    vh = vdd / 2
    count = {"a0 rise": 0, "a0 fall": 0, "se0": 0, "se1": 0, **{w: 0 for w in wordlines(rows)}}
    for a in acc:
        k, wl, se = a["k"], a["wl"], f"se{a['se']}"
        count[se] += 1
        count[wl] += 1
        n, m = count[se], count[wl]
        lines.append(f"meas tran hi_{k} find v({far(wl)}) at={a['w1'] - 20e-12:.6g}")
        lines.append(f"meas tran t_se_{k} trig v({se}) val={vh} rise={n} targ v({far(wl)}) val={vh} rise={m}")
        lines.append(f"meas tran t_desel_{k} trig v({se}) val={vh} fall={n} targ v({far(wl)}) val={vh} fall={m}")
        if a["edge"]:
            count[f"a0 {a['edge']}"] += 1
            lines.append(f"meas tran t_sel_{k} trig v(a0) val={vh} {a['edge']}={count['a0 ' + a['edge']]} "
                         f"targ v({far(wl)}) val={vh} rise={m}")
    # every wordline outside its own windows (and their deselect tails): its largest value
    for wl in wordlines(rows):
        t0, j = 0.0, 0
        for a in acc:
            if a["wl"] == wl:
                lines.append(f"meas tran lo_{wl}_{j} max v({far(wl)}) from={t0:.6g} to={a['w0']:.6g}")
                t0, j = a["w1"] + FALL, j + 1
        lines.append(f"meas tran lo_{wl}_{j} max v({far(wl)}) from={t0:.6g} to={tstop:.6g}")
    names = [ln.split()[2] for ln in lines]
    return lines, names


def job(corner: str, nets: Mapping[str, Path] | None = None, tag: str = "", rows: int = ROWS,
        accesses=ACCESSES) -> dict:
    """The bench deck for run_deck. The levels are needed; the delays t_* are absent where a
    wordline never switches (check() judges the levels, delays() refuses such a run). rows,
    accesses: the first rows of INPUTS and the accesses simulated (CHEAP: the smallest bench)."""
    c, vdd = CORNERS[corner], SUPPLY[corner]
    setup = SETUP[corner]
    acc = schedule(setup, accesses)
    tstop = acc[-1]["w1"] + 1.0e-9
    meas, names = _meas(vdd, acc, tstop, rows)
    cg = gate_cap(corner, vdd)
    nrows, rows = rows, []
    for r, (a0, a1, a2) in enumerate(INPUTS[:nrows]):
        rows += [f"X{r} {a0} {a1} {a2} dot_{r} vcc vb vcl vdd 0 gd_menand3",
                 f"XL{r} dot_{r} vg se0 se1 wl0_{r} vddr 0 gd_wldrvclkh_0",
                 f"XU{r} dot_{r} vg se0 se1 wl1_{r} vddr 0 gd_wldrvclkh_1"]
    loads = "\n".join(row_load(wl, NCOL, cg, segs=SEGS, tag=wl) for wl in wordlines(nrows))
    deck = template("wldrvh_tran.sp", title=f"{corner} {NCOL} columns setup {setup * 1e12:.0f} ps{tag}",
                    rows=nrows, ncol=NCOL, segs=SEGS, setup_ps=f"{setup * 1e12:.0f}", libs=c.lib_lines(),
                    temp=c.temp, vdd=vdd, vcc=vdd, iref=IREF, **_waves(vdd, acc), rows_text="\n".join(rows),
                    loads=loads, tstep=2e-12, tstop=tstop, meas="\n".join(meas))
    return dict(run=f"wldrvh_{corner}{tag}", deck=deck, cells=list(CELLS), netlists=dict(nets or pex_netlists(CELLS)),
                need=[n for n in names if not n.startswith("t_")], optional=[n for n in names if n.startswith("t_")])


def simulate(corner: str, **kw) -> dict[str, float]:
    """One bench run; a delay whose wordline never switches is absent (check() reports the
    function, delays() refuses the run)."""
    return dict(run_deck(**job(corner, **kw)).values)


def check(v: Mapping[str, float], vdd: float, accesses=ACCESSES) -> list[str]:
    """The fired wordline high at the end of each window; every wordline low everywhere else."""
    bad = [f"access {k.split('_')[1]}: {a['wl']} {v[k]:.3f} V at the end of its window"
           for k, a in ((f"hi_{a['k']}", a) for a in schedule(0.0, accesses)) if not v[k] > 0.9 * vdd]
    bad += [f"{k[3:]}: reached {x:.3f} V" for k, x in sorted(v.items()) if k.startswith("lo_") and not x < 0.1 * vdd]
    return bad


def delays(v: Mapping[str, float], accesses=ACCESSES) -> dict[str, list[float]]:
    """Select (from A0, from the opening clock) and deselect times (s), per clock: {'sel0': [...], ...}.
    Every access has its clock's two, an access opened by an A0 edge its select from A0 too; a run
    missing one (a wordline that never switched) is an error."""
    acc = schedule(0.0, accesses)
    want = [f"t_{m}_{a['k']}" for a in acc for m in ("se", "desel")] + [f"t_sel_{a['k']}" for a in acc if a["edge"]]
    missing = [k for k in want if k not in v]
    if missing:
        raise SpiceError(f"no {missing[:6]}: a wordline never switched")
    out: dict[str, list[float]] = {}
    for a in acc:
        k, h = a["k"], a["se"]
        if a["edge"]:
            out.setdefault(f"sel{h}", []).append(v[f"t_sel_{k}"])
        out.setdefault(f"se{h}", []).append(v[f"t_se_{k}"] - EDGE / 2)
        out.setdefault(f"desel{h}", []).append(v[f"t_desel_{k}"] - EDGE / 2)
    return out


# the smallest bench that still tells a damaged driver: rows 0 and 1, the first access (row 1's
# lower wordline on SE0); the undamaged control passes it
CHEAP = dict(rows=2, accesses=ACCESSES[:1])

# --- the kept report (reports/wldrv_clkh.md, `make wldrvclkh`) ------------------------------------
REPORT = ROOT / "reports" / "wldrv_clkh.md"
COMMAND = "make wldrvclkh"
HAND = "<!-- Written by hand below this line: `make wldrvclkh` keeps it as it is; CI reads only the tables above. -->"
CORNERS_RUN = ("typ", "slow", "fast")
TAG = "_kept"

CORNER_HEAD = "Corners"
CORNER_COLS = ("corner", "VDD V", "setup ps", "max unselected WL mV", "dot high V", "dot low V", "VG V",
               "drivers idle nA")
ACCESS_HEAD = "Accesses"
ACCESS_COLS = ("corner", "access", "wordline", "fired WL V", "select SE->WL ps", "deselect SE->WL ps")
A0_HEAD = "Select from the address"
A0_COLS = ("corner", "access", "select A0->WL ps")


def corner_key(r: Mapping) -> tuple:
    return (r["corner"],)


def access_key(r: Mapping) -> tuple:
    return (r["corner"], int(r["access"]))


# limits from the code (SUPPLY, TW, FALL, SETUP), never from the report's cells
CORNER_GATES = (kept.Gate("unselected", ("max unselected WL mV",), kept.unbounded_lo,
                          lambda r: 100 * SUPPLY[r["corner"]]),)
ACCESS_GATES = (
    kept.Gate("fired", ("fired WL V",), lambda r: 0.9 * SUPPLY[r["corner"]], kept.unbounded_hi),
    kept.Gate("select_from_SE", ("select SE->WL ps",), lambda r: 0.0, lambda r: TW * 1e12),
    kept.Gate("deselect", ("deselect SE->WL ps",), lambda r: 0.0, lambda r: FALL * 1e12),
)
A0_GATES = (kept.Gate("select_from_A0", ("select A0->WL ps",), lambda r: 0.0,
                      lambda r: (SETUP[r["corner"]] + TW) * 1e12),)
CORNER_FLOORS = {"VDD V": 1e-4, "setup ps": 0.1, "max unselected WL mV": 1e-3, "dot high V": 1e-4,
                 "dot low V": 1e-4, "VG V": 1e-4, "drivers idle nA": 1e-3}
ACCESS_FLOORS = {"fired WL V": 1e-4, "select SE->WL ps": 0.1, "deselect SE->WL ps": 0.1}
A0_FLOORS = {"select A0->WL ps": 0.1}


def tables(corner: str, v: Mapping[str, float]) -> tuple[dict, list[dict], list[dict]]:
    """One full run's figures as the report's rows (numbers; a delay never measured is NaN)."""
    acc = schedule(SETUP[corner])
    lo = max(x for k, x in v.items() if k.startswith("lo_"))
    crow = {"corner": corner, "VDD V": SUPPLY[corner], "setup ps": SETUP[corner] * 1e12,
            "max unselected WL mV": lo * 1e3, "dot high V": v["dot_hi"], "dot low V": v["dot_lo"],
            "VG V": v["vg_lvl"], "drivers idle nA": -v["i_vddr_idle"] * 1e9}
    ps = lambda k, off=0.0: (v[k] - off) * 1e12 if k in v else math.nan  # noqa: E731
    arows = [{"corner": corner, "access": float(a["k"]), "wordline": a["wl"], "fired WL V": v[f"hi_{a['k']}"],
              "select SE->WL ps": ps(f"t_se_{a['k']}", EDGE / 2), "deselect SE->WL ps": ps(f"t_desel_{a['k']}", EDGE / 2)}
             for a in acc]
    a0rows = [{"corner": corner, "access": float(a["k"]), "select A0->WL ps": ps(f"t_sel_{a['k']}")}
              for a in acc if a["edge"]]
    return crow, arows, a0rows


def read(report: Path = REPORT) -> tuple[list[dict], list[dict], list[dict]]:
    """The three kept tables as numbers, every corner and access exactly once (ProofError else)."""
    acc = schedule(0.0)
    return (kept.read_table(report, CORNER_HEAD, CORNER_COLS, ("corner",), corner_key, [(c,) for c in CORNERS_RUN]),
            kept.read_table(report, ACCESS_HEAD, ACCESS_COLS, ("corner", "wordline"), access_key,
                            [(c, a["k"]) for c in CORNERS_RUN for a in acc]),
            kept.read_table(report, A0_HEAD, A0_COLS, ("corner",), access_key,
                            [(c, a["k"]) for c in CORNERS_RUN for a in acc if a["edge"]]))


def limit_faults(corners: list[dict], accesses: list[dict], a0: list[dict]) -> list[str]:
    return (kept.limit_faults(corners, CORNER_GATES, corner_key) + kept.limit_faults(accesses, ACCESS_GATES, access_key)
            + kept.limit_faults(a0, A0_GATES, access_key))


def inputs_digest() -> str:
    """Digest of everything the full run depends on: the bench code (with wldrv.py, whose table
    writer it uses) and deck, the operating points and limits, what each kpex netlist is made from
    (cache.pex_inputs), the kit's models and ngspice."""
    from guidedot.bench import restorer, spice

    ops = [INPUTS, ACCESSES, SETUP, TW, T_FIRST, T_ACC, FALL, NCOL, SEGS, EDGE, IREF, SUPPLY, CORNERS_RUN, TAG, kept.SIG]
    return proof.digest([Path(__file__), Path(kept.__file__), Path(restorer.__file__), Path(spice.__file__),
                         ROOT / "sim" / "wldrvh_tran.sp", ROOT / "sim" / "gatecap.sp",
                         *ops, *cache.pex_inputs(sorted(CELLS)), *simulator_inputs()])


def full_run(workers: int) -> list[tuple[dict, list[dict], list[dict]]]:
    nets = pex_netlists(CELLS)
    res = run_many([job(c, nets, tag=TAG) for c in CORNERS_RUN], workers)
    return [tables(c, r.values) for c, r in zip(CORNERS_RUN, res)]


def body(runs) -> str:
    def cells(r, cols, text):
        return [r[c] if c in text else (str(int(r[c])) if c == "access" else kept.fig(r[c])) for c in cols]

    return "\n".join([
        "Every figure below is made by the command above and read by CI (test 38): the digest must be",
        "today's, every figure must meet its limit, and per limit the corner closest to it is simulated",
        "again and must give every figure of that corner here within two units of the last digit (figures",
        f"to {kept.SIG} significant digits) or the bench's resolution, whichever is larger: 0.1 ps, ngspice's",
        "VNTOL (1 uV) for a level in mV, 0.1 mV for a level in V, its ABSTOL (1 pA) for a current.", "",
        "Bench (guidedot/bench/wldrvh.py, sim/wldrvh_tran.sp), every netlist kpex 2.5D: gd_febias (IREF",
        "150 uA, enabled), gd_clamp, gd_vgref (VG) and four gd_menand3 rows, each row's dot on a",
        "gd_wldrvclkh_0 (SE0, lower wordline wl0_<row>) and a gd_wldrvclkh_1 (SE1, upper wl1_<row>),",
        f"every wordline {NCOL} columns (spice.row_load, far end). A0 selects row 0 (high) or row 1 (low);",
        "rows 2 and 3 keep one input low. Five accesses 2.5 ns apart, each an A0 edge (or none) and one",
        "1 ns window on SE0 or SE1 opening `setup` after it: row 1 lower (no edge), row 0 lower, row 1",
        "upper, row 0 upper, row 1 lower. Corners: typ mos_tt/hbt_typ 25 C, slow mos_ss/hbt_wcs 125 C,",
        "fast mos_ff/hbt_bcs -40 C, VDD = VCC.", "",
        "Limits: the fired wordline above 0.9 VDD 20 ps before its window closes; every other wordline",
        "below 0.1 VDD at all times (its own deselect tail of 0.6 ns after its window excepted: max",
        "unselected WL); select from SE inside the window (< 1000 ps); deselect inside the tail (< 600",
        "ps); select from A0 inside setup + window. Dot levels, VG and the idle current of all eight",
        "drivers (before the first window): recorded, compared on rerun, no limit.", "",
        f"## {CORNER_HEAD}", "",
        kept.markdown(CORNER_COLS, [cells(r[0], CORNER_COLS, ("corner",)) for r in runs]), "",
        f"## {ACCESS_HEAD}", "",
        kept.markdown(ACCESS_COLS, [cells(a, ACCESS_COLS, ("corner", "wordline")) for r in runs for a in r[1]]), "",
        f"## {A0_HEAD}", "",
        kept.markdown(A0_COLS, [cells(a, A0_COLS, ("corner",)) for r in runs for a in r[2]]), ""])


def main(argv: list[str] | None = None) -> int:
    return kept.kept_main(argv, __doc__, WORKERS, "corners simulated at once", REPORT,
                          "Half-row clocked wordline drivers gd_wldrvclkh_0 / _1 after extraction", COMMAND, HAND,
                          inputs_digest, full_run, body,
                          lambda runs: limit_faults([r[0] for r in runs], [x for r in runs for x in r[1]],
                                                    [x for r in runs for x in r[2]]))


if __name__ == "__main__":
    sys.exit(main())
