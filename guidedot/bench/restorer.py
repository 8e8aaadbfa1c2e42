"""Pre-layout study of a clocked dot restorer (the ME deselect time): reports/restorer_study.md.

The candidates (sim/restorer_clk.cdl): 'latch' = gd_rclk, a PMOS-input StrongARM latch per row
comparing the ME dot with REF, reset while SEB is high and evaluating in the access window (SEB
low), then the three-inverter wordline buffer of gd_wldrv_1, with gd_rref, the bank's REF at half a
replica's dot-high level; 'cg' = gd_rcg, gd_wldrv_1 with its X node precharged outside the window
(SE low) and discharged by the common-gate device (VG from gd_vgref) only inside it. The ME slice gd_menand4_n1 and its bias cells gd_clamp / gd_febias are simulated from
their kpex netlists (build/pex, `make pex`), biased as guidedot/bench/me_vs_cmos.py does (IREF 150 uA,
bank enabled). Bench: sim/restorer_tran.sp.

Per corner and load: clock (SEB 50 %) to wordline far end (50 %) for select and deselect, the
smallest address-to-clock setup for which the latch still decides right (bisection, for the row
being selected and for the row just deselected), the address-to-wordline select delay with the
clock at that setup plus MARGIN, energy per access and static currents.

`python -m guidedot.bench.restorer [--corners typ slow fast] [--out reports/restorer_study.md]`
"""
from __future__ import annotations

import argparse
import sys
import time
from pathlib import Path
from typing import Mapping

from guidedot.cache import pex_netlist, pex_netlists
from guidedot.bench.spice import CORNERS, ROOT, SIM, SpiceError, gate_cap, pwl, row_load, run_deck, run_many, template

FRONT = ("gd_menand4_n1", "gd_clamp", "gd_febias")       # kpex netlists
RESTORER = "restorer_clk"                                 # sim/restorer_clk.cdl (schematic)
SUPPLY = {"typ": 1.2, "slow": 1.08, "fast": 1.32}         # VDD = VCC (IHP stdcell corners)
IREF = 150e-6
NCOLS = (16, 64)
SEGS = 8
EDGE = 50e-12
T0, TW = 1.0e-9, 1.0e-9          # w0: a deselected row's access window
T1, T2 = 3.0e-9, 5.5e-9          # A0 rises (select) / falls (deselect, with SEB rising)
LONG_SETUP = 0.6e-9              # a setup far above the minimum (function runs)
MARGIN = 50e-12                  # clock placed this much after the minimum setup
BANK_ROWS = 16                   # a 64-word bank: 16 rows, every row's latch fires each access
WORKERS = 2                      # the machine is shared: at most two ngspice jobs


DELAY_MEAS = (
    "meas tran t_sel_a trig v(a0) val={vhalf} rise=1 targ v({far}) val={vhalf} rise=1",
    "meas tran t_sel_c trig v(seb) val={vhalf} fall=2 targ v({far}) val={vhalf} rise=1",
    "meas tran t_desel trig v(seb) val={vhalf} rise=2 targ v({far}) val={vhalf} fall=1",
)


# candidate -> (bank reference line, row instance format: dot, wl, supply; extra kpex netlists)
CANDIDATES = {
    "latch": ("XREF vb ref vcc vdd 0 gd_rref", "{dot} ref seb {wl} {sup} 0 gd_rclk", ()),
    "cg": ("XV vb ref vcc vcl vdd 0 gd_vgref", "{dot} ref se {wl} {sup} 0 gd_rcg", ("gd_vgref",)),
}
# the laid-out cg restorers (gd_wldrvclk_<n>, pins as gd_rcg), every row from its kpex netlist
LAID_OUT = ("gd_wldrvclk_1", "gd_wldrvclk_2")
for _cell in LAID_OUT:
    CANDIDATES[_cell] = ("XV vb ref vcc vcl vdd 0 gd_vgref", "{dot} ref se {wl} {sup} 0 " + _cell, ("gd_vgref", _cell))


def _bank(rows: int, vdd: float, cand: str = "latch") -> str:
    if rows <= 1:
        return ""
    out = [f"VDDX vddx 0 {vdd}", "X2 0 a1 a2 a3 dotx vcc vb vcl vdd 0 gd_menand4_n1"]
    for k in range(1, rows):
        out += [f"XRX{k} " + CANDIDATES[cand][1].format(dot="dotx", wl=f"wlx_{k}", sup="vddx"), f"CWLX{k} wlx_{k} 0 20f"]
    return "\n".join(out)


def _bank_meas(rows: int, t_from: float, t_to: float, t_end: float) -> str:
    if rows <= 1:
        return ""
    return "\n".join([f"meas tran wlx_max max v(wlx_1) from=0 to={t_end:.6g}",
                      f"meas tran q_vddx_acc integ i(vddx) from={t_from:.6g} to={t_to:.6g}"])


def netlists() -> dict[str, Path]:
    out = pex_netlists(FRONT)
    out[RESTORER] = SIM / f"{RESTORER}.cdl"
    return out


def _seb(vdd: float, setup1: float, setup2: float) -> str:
    """SEB: high (reset) except w0, w1 = [T1 + setup1, T2], w2 = [T2 + setup2, + TW]."""
    pts = [(0, vdd)]
    for a, b in ((T0, T0 + TW), (T1 + setup1, T2), (T2 + setup2, T2 + setup2 + TW)):
        pts += [(a, vdd), (a + EDGE, 0), (b, 0), (b + EDGE, vdd)]
    return pwl(pts)


def job(corner: str, ncol: int, setup1: float = LONG_SETUP, setup2: float = LONG_SETUP,
        nets: Mapping[str, Path] | None = None, tag: str = "", delays: bool = False, bank_rows: int = BANK_ROWS, cand: str = "latch") -> dict:
    """The bench deck for run_deck. delays: also measure the delays (then needed: the bisection's
    many runs judge the function only, with check()).
    bank_rows: rows of the bank on the shared REF and SEB; the other rows (bank_rows - 1 copies of
    gd_rclk, each with 20 fF on its WL) share one deselected ME slice's dot (A0 low), which makes
    their own decision harder than in the macro (all their kickback on one dot).
    cand: 'latch' (gd_rclk against gd_rref's REF), 'cg' (gd_rcg, VG from gd_vgref's kpex netlist) or a
    laid-out cg restorer, gd_wldrvclk_<n> (every row from its kpex netlist)."""
    ref_line, row_fmt, extra = CANDIDATES[cand]
    nets = dict(nets or netlists())
    for cell in extra:
        if cell not in nets:
            nets[cell] = pex_netlist(cell)
    c, vdd = CORNERS[corner], SUPPLY[corner]
    far = f"wl_{min(SEGS, ncol)}"
    tstop = T2 + setup2 + TW + 1.0e-9
    w1q = T2 - 0.05e-9
    deck = template(
        "restorer_tran.sp", title=f"{corner} {ncol} columns setup {setup1 * 1e12:.0f}/{setup2 * 1e12:.0f} ps {tag}",
        libs=c.lib_lines(), temp=c.temp, vdd=vdd, vcc=vdd, iref=IREF, ncol=ncol, far=far,
        t1=T1, t1e=T1 + EDGE, t2=T2, t2e=T2 + EDGE, seb=_seb(vdd, setup1, setup2),
        load=row_load("wl", ncol, gate_cap(corner, vdd), segs=SEGS), tstep=2e-12, tstop=tstop,
        vhalf=vdd / 2, t_w0s=T0 - 0.05e-9, t_w0e=T0 + TW, t_w0r=T0 + TW + 0.8e-9, t_w1q=w1q,
        t_w1q0=w1q - 0.5e-9, t_w2q0=T2 + setup2 + 0.5e-9, t_w2e=T2 + setup2 + TW,
        t_idle0=T0 - 0.5e-9, t_idle1=T0 - 0.05e-9, t_acc_end=T2 + 1.0e-9, t_end=tstop - 0.05e-9,
        delays="\n".join(DELAY_MEAS).format(vhalf=vdd / 2, far=far) if delays else "",
        bank=_bank(bank_rows, vdd, cand), cand=row_fmt.split()[-1],
        extra_inc="\n".join(f".include {c}.spice" for c in extra),
        restorer=ref_line + "\nXR " + row_fmt.format(dot="dot", wl="wl", sup="vddr"),
        dot_meas=(f"meas tran tx_fall when v(dot)=v(ref) fall=1 from={T1:.6g}\n"
                  f"meas tran tx_rise when v(dot)=v(ref) rise=1 from={T2:.6g}") if cand == "latch" else "", bank_meas=_bank_meas(bank_rows, T1, T2 + 1.0e-9, tstop - 0.05e-9))
    need = ["wl_max0", "wl_hi", "wl_max2", "wl_end", "dot_hi", "dot_lo", "ref_lvl",
            "i_vddr_idle", "i_vdd_idle", "i_vcc_idle", "i_vddr_sel", "i_vdd_sel", "i_vcc_sel",
            "q_vddr_sel", "q_vddr_desel", "q_vdd_acc", "q_vcc_acc", "q_seb_up", "q_se_up", "ref_max", "ref_min"]
    if bank_rows > 1:
        need += ["wlx_max", "q_vddx_acc"]
    if delays:
        need += ["t_sel_a", "t_sel_c", "t_desel"]
    if cand == "latch":
        need += ["tx_fall", "tx_rise"]
    run = f"restorer_{cand}_{corner}_{ncol}_{setup1 * 1e12:.0f}_{setup2 * 1e12:.0f}{tag}"
    return dict(run=run, deck=deck, cells=[*FRONT, *extra, RESTORER], netlists=nets, need=need)


def simulate(corner: str, ncol: int, **kw) -> dict[str, float]:
    """One bench run; a delay the wordline never gives is absent (the function check reports it)."""
    return dict(run_deck(**job(corner, ncol, **kw)).values)


def check(v: Mapping[str, float], vdd: float) -> list[str]:
    """Wordline right in every window: low for the deselected row (w0, w2) and after the access,
    high at the end of the selected row's window (w1)."""
    bad = []
    if not v["wl_max0"] < 0.1 * vdd:
        bad.append(f"deselected row (w0): WL reached {v['wl_max0']:.3f} V")
    if not v["wl_hi"] > 0.9 * vdd:
        bad.append(f"selected row (w1): WL {v['wl_hi']:.3f} V")
    if not v["wl_max2"] < 0.1 * vdd:
        bad.append(f"row just deselected (w2): WL reached {v['wl_max2']:.3f} V")
    if not v["wl_end"] < 0.1 * vdd:
        bad.append(f"after the access: WL {v['wl_end']:.3f} V")
    return bad


def _ok_select(v, vdd) -> bool:
    return v["wl_hi"] > 0.9 * vdd


def _ok_deselect(v, vdd) -> bool:
    return v["wl_max2"] < 0.1 * vdd


def min_setup(corner: str, ncol: int, which: str, nets=None, hi: float = LONG_SETUP, iters: int = 6,
              cand: str = "latch") -> float:
    """Smallest address-edge-to-SEB-falling setup with a right decision (bisection; resolution
    (hi - lo) / 2**iters). which: 'sel' (w1, the dot falling; from -200 ps, the clock before the
    address) or 'desel' (w2, the dot rising; SEB rose with the address at t2, so this also holds
    the reset time: from one clock edge, a triangular reset pulse)."""
    vdd = SUPPLY[corner]
    lo = -0.2e-9 if which == "sel" else EDGE
    ok = _ok_select if which == "sel" else _ok_deselect

    def good(s: float) -> bool:
        kw = {"setup1": s} if which == "sel" else {"setup2": s}
        # one row on REF: the bank's kickback is held off by gd_rref's decoupling (see the op run)
        try:
            return ok(simulate(corner, ncol, nets=nets, tag=f"_bis{which}", bank_rows=1, cand=cand, **kw), vdd)
        except SpiceError as e:
            # near the decision edge the latch can sit metastable and ngspice give up ("timestep
            # too small"); such a setup is counted as not working (conservative), any other error stops
            if "timestep too small" not in str(e).lower():
                raise
            print(f"{corner} {ncol} {which} setup {s * 1e12:.1f} ps: no convergence, counted as failing")
            return False

    if not good(hi):
        raise RuntimeError(f"{corner}: wrong decision even with setup {hi * 1e12:.0f} ps")
    if good(lo):
        return lo
    for _ in range(iters):
        m = (lo + hi) / 2
        if good(m):
            hi = m
        else:
            lo = m
    return hi


def study(corners: tuple[str, ...], cands: tuple[str, ...] = ("latch", "cg"), workers: int = WORKERS) -> list[dict]:
    nets = netlists()
    from concurrent.futures import ThreadPoolExecutor

    def one(case):
        cand, corner, ncol = case
        vdd = SUPPLY[corner]
        s_sel = min_setup(corner, ncol, "sel", nets, cand=cand)
        s_des = min_setup(corner, ncol, "desel", nets, cand=cand)
        setup = max(s_sel, s_des) + MARGIN
        v = simulate(corner, ncol, setup1=setup, setup2=setup, nets=nets, tag="_op", delays=True, cand=cand)
        return dict(cand=cand, corner=corner, ncol=ncol, vdd=vdd, s_sel=s_sel, s_des=s_des, setup=setup, v=v,
                    bad=check(v, vdd))

    cases = [(k, c, n) for k in cands for c in corners for n in NCOLS]
    with ThreadPoolExecutor(workers) as ex:   # each case runs its bisections one deck at a time
        return list(ex.map(one, cases))


def _row(r: dict) -> str:
    v, vdd = r["v"], r["vdd"]
    e_sel = -v["q_vddr_sel"] * vdd * 1e15
    e_des = -v["q_vddr_desel"] * vdd * 1e15
    e_bank = -(v["q_vddr_sel"] + v["q_vddx_acc"] + v["q_seb_up"] + v["q_se_up"]) * vdd * 1e15
    e_front = -(v["q_vdd_acc"] + v["q_vcc_acc"]) * vdd * 1e15
    i_idle_r = -v["i_vddr_idle"] * 1e9
    i_front = -(v["i_vdd_idle"] + v["i_vcc_idle"]) * 1e6
    cross = (f"{(v['tx_fall'] - T1 - EDGE / 2) * 1e12:.0f} / {(v['tx_rise'] - T2 - EDGE / 2) * 1e12:.0f}"
             if "tx_fall" in v else "-")
    return (f"| {r['cand']} | {r['corner']} | {r['ncol']} | {v['dot_hi']:.3f} / {v['dot_lo']:.3f} | "
            f"{v['ref_lvl']:.3f} ({v['ref_min']:.3f}..{v['ref_max']:.3f}) | {cross} | "
            f"{r['s_sel'] * 1e12:.0f} / {r['s_des'] * 1e12:.0f} | {r['setup'] * 1e12:.0f} | "
            f"{(v['t_sel_c'] - EDGE / 2) * 1e12:.0f} | {v['t_sel_a'] * 1e12:.0f} | {(v['t_desel'] - EDGE / 2) * 1e12:.0f} | "
            f"{e_sel:.0f} / {e_des:.0f} | {e_bank:.0f} | {e_front:.0f} | {i_idle_r:.2f} | {i_front:.0f} | "
            f"{'ok' if not r['bad'] else '; '.join(r['bad'])} |")


def report(rows: list[dict], seconds: float) -> str:
    head = ("| candidate | corner | columns | dot high / low V | REF or VG V (range in access) | dot crosses REF after A0 rise / fall ps | "
            "min setup sel / desel ps | setup used ps | select SEB->WL ps | select A0->WL ps | "
            "deselect SEB->WL ps | row restorer fJ selected / deselected | bank restorers + clock fJ | "
            "front fJ | restorer idle nA | front enabled uA | function |")
    return "\n".join([head, "|" + "---|" * (head.count("|") - 1)] + [_row(r) for r in rows]) + f"\n\n(measured in {seconds:.0f} s)\n"


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--corners", nargs="+", default=["typ", "slow", "fast"], choices=sorted(SUPPLY))
    ap.add_argument("--cands", nargs="+", default=["latch", "cg"], choices=sorted(CANDIDATES),
                    help="schematic candidates (latch, cg) or the laid-out cells (gd_wldrvclk_<n>)")
    ap.add_argument("--jobs", type=int, default=WORKERS, help="cases simulated at once")
    ap.add_argument("--out", type=Path, default=ROOT / "build" / "sim" / "restorer_table.md")
    a = ap.parse_args(argv)
    t0 = time.time()
    rows = study(tuple(a.corners), tuple(a.cands), a.jobs)
    text = report(rows, time.time() - t0)
    import json
    raw = ROOT / "build" / "sim" / f"{a.out.stem}_raw.json"
    raw.parent.mkdir(parents=True, exist_ok=True)
    raw.write_text(json.dumps(rows, indent=1))
    a.out.parent.mkdir(parents=True, exist_ok=True)
    a.out.write_text(text)
    print(text)
    return 0 if all(not r["bad"] for r in rows) else 1


if __name__ == "__main__":
    sys.exit(main())
