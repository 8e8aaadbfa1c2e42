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

`python -m guidedot.bench.wldrvh [--corners typ slow fast] [--out build/sim/wldrvh_table.md]`
"""
from __future__ import annotations

import argparse
import sys
import time
from pathlib import Path
from typing import Mapping

from guidedot.bench.restorer import EDGE, IREF, SUPPLY
from guidedot.bench.spice import CORNERS, ROOT, SpiceError, gate_cap, pwl, row_load, run_deck, run_many, template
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


def wordlines() -> list[str]:
    return [f"wl{h}_{r}" for r in range(ROWS) for h in (0, 1)]


def far(wl: str) -> str:
    return f"{wl}_{SEGS}"


def schedule(setup: float) -> list[dict]:
    """Per access: its start, A0 edge ('rise', 'fall' or None), clock, window and fired wordline."""
    out, level = [], 0
    for k, (a0, se) in enumerate(ACCESSES):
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


def _meas(vdd: float, acc: list[dict], tstop: float) -> tuple[list[str], list[str]]:
    """ngspice measurements and the names they give."""
    lines = [f"meas tran vg_lvl find v(vg) at={acc[0]['w0']:.6g}",
             f"meas tran dot_hi find v(dot_0) at={acc[0]['w1']:.6g}",
             f"meas tran dot_lo find v(dot_0) at={acc[1]['w1']:.6g}",
             f"meas tran i_vddr_idle avg i(vddr) from={T_FIRST - 0.5e-9:.6g} to={T_FIRST - 0.05e-9:.6g}"]
    vh = vdd / 2
    count = {"a0 rise": 0, "a0 fall": 0, "se0": 0, "se1": 0, **{w: 0 for w in wordlines()}}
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
    for wl in wordlines():
        t0, j = 0.0, 0
        for a in acc:
            if a["wl"] == wl:
                lines.append(f"meas tran lo_{wl}_{j} max v({far(wl)}) from={t0:.6g} to={a['w0']:.6g}")
                t0, j = a["w1"] + FALL, j + 1
        lines.append(f"meas tran lo_{wl}_{j} max v({far(wl)}) from={t0:.6g} to={tstop:.6g}")
    names = [ln.split()[2] for ln in lines]
    return lines, names


def job(corner: str, nets: Mapping[str, Path] | None = None, tag: str = "") -> dict:
    """The bench deck for run_deck. The levels are needed; the delays t_* are absent where a
    wordline never switches (check() judges the levels, delays() refuses such a run)."""
    c, vdd = CORNERS[corner], SUPPLY[corner]
    setup = SETUP[corner]
    acc = schedule(setup)
    tstop = acc[-1]["w1"] + 1.0e-9
    meas, names = _meas(vdd, acc, tstop)
    cg = gate_cap(corner, vdd)
    rows = []
    for r, (a0, a1, a2) in enumerate(INPUTS):
        rows += [f"X{r} {a0} {a1} {a2} dot_{r} vcc vb vcl vdd 0 gd_menand3",
                 f"XL{r} dot_{r} vg se0 se1 wl0_{r} vddr 0 gd_wldrvclkh_0",
                 f"XU{r} dot_{r} vg se0 se1 wl1_{r} vddr 0 gd_wldrvclkh_1"]
    loads = "\n".join(row_load(wl, NCOL, cg, segs=SEGS, tag=wl) for wl in wordlines())
    deck = template("wldrvh_tran.sp", title=f"{corner} {NCOL} columns setup {setup * 1e12:.0f} ps{tag}",
                    rows=ROWS, ncol=NCOL, segs=SEGS, setup_ps=f"{setup * 1e12:.0f}", libs=c.lib_lines(),
                    temp=c.temp, vdd=vdd, vcc=vdd, iref=IREF, **_waves(vdd, acc), rows_text="\n".join(rows),
                    loads=loads, tstep=2e-12, tstop=tstop, meas="\n".join(meas))
    return dict(run=f"wldrvh_{corner}{tag}", deck=deck, cells=list(CELLS), netlists=dict(nets or pex_netlists(CELLS)),
                need=[n for n in names if not n.startswith("t_")], optional=[n for n in names if n.startswith("t_")])


def simulate(corner: str, **kw) -> dict[str, float]:
    """One bench run; a delay whose wordline never switches is absent (check() reports the
    function, delays() refuses the run)."""
    return dict(run_deck(**job(corner, **kw)).values)


def check(v: Mapping[str, float], vdd: float) -> list[str]:
    """The fired wordline high at the end of each window; every wordline low everywhere else."""
    bad = [f"access {k.split('_')[1]}: {a['wl']} {v[k]:.3f} V at the end of its window"
           for k, a in ((f"hi_{a['k']}", a) for a in schedule(0.0)) if not v[k] > 0.9 * vdd]
    bad += [f"{k[3:]}: reached {x:.3f} V" for k, x in sorted(v.items()) if k.startswith("lo_") and not x < 0.1 * vdd]
    return bad


def delays(v: Mapping[str, float]) -> dict[str, list[float]]:
    """Select (from A0, from the opening clock) and deselect times (s), per clock: {'sel0': [...], ...}.
    Every access has its clock's two, an access opened by an A0 edge its select from A0 too; a run
    missing one (a wordline that never switched) is an error."""
    acc = schedule(0.0)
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


def study(corners: tuple[str, ...], workers: int = WORKERS) -> list[dict]:
    nets = pex_netlists(CELLS)
    res = run_many([job(c, nets) for c in corners], workers)
    return [dict(corner=c, vdd=SUPPLY[c], v=r.values, bad=check(r.values, SUPPLY[c])) for c, r in zip(corners, res)]


def _ps(xs: list[float]) -> str:
    return " / ".join(f"{x * 1e12:.0f}" for x in xs)


def report(rows: list[dict], seconds: float) -> str:
    head = ("| corner | VDD V | setup ps | select A0->WL ps, lower | select A0->WL ps, upper | select SE->WL ps, "
            "lower | select SE->WL ps, upper | deselect SE->WL ps, lower | deselect SE->WL ps, upper | "
            "max unselected WL mV | dot high / low V | VG V | drivers idle nA | function |")
    lines = [head, "|" + "---|" * (head.count("|") - 1)]
    for r in rows:
        v, d = r["v"], delays(r["v"])
        lo = max(x for k, x in v.items() if k.startswith("lo_"))
        lines.append(f"| {r['corner']} | {r['vdd']:.2f} | {SETUP[r['corner']] * 1e12:.0f} | {_ps(d['sel0'])} | "
                     f"{_ps(d['sel1'])} | {_ps(d['se0'])} | {_ps(d['se1'])} | {_ps(d['desel0'])} | "
                     f"{_ps(d['desel1'])} | {lo * 1e3:.1f} | {v['dot_hi']:.3f} / {v['dot_lo']:.3f} | {v['vg_lvl']:.3f} | "
                     f"{-v['i_vddr_idle'] * 1e9:.2f} | {'ok' if not r['bad'] else '; '.join(r['bad'])} |")
    return "\n".join(lines) + f"\n\n(measured in {seconds:.0f} s)\n"


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--corners", nargs="+", default=["typ", "slow", "fast"], choices=sorted(SUPPLY))
    ap.add_argument("--jobs", type=int, default=WORKERS, help="corners simulated at once")
    ap.add_argument("--out", type=Path, default=ROOT / "build" / "sim" / "wldrvh_table.md")
    a = ap.parse_args(argv)
    t0 = time.time()
    rows = study(tuple(a.corners), a.jobs)
    text = report(rows, time.time() - t0)
    a.out.parent.mkdir(parents=True, exist_ok=True)
    a.out.write_text(text)
    print(text)
    return 0 if all(not r["bad"] for r in rows) else 1


if __name__ == "__main__":
    sys.exit(main())
