"""ME decoder path against the CMOS paths, after extraction: reports/me_vs_cmos.md (make report).

Each path drives the same wordline (guidedot.bench.spice.row_load: the bit cells' gates and the
Metal3 wire of 16, 64 or 256 columns):

  ME-N     gd_menand<N> -> gd_wldrv_2 (common-gate restorer + buffer), with gd_clamp (VCL),
           gd_febias (VB, the sink mirror, enabled) and gd_vgref (VG, from a dummy dot)
  CMOS-4   gd_nand4_cmos -> gd_wldrv_cmos, late input on the top (A) or bottom (D) transistor
  kit-N    sg13g2_nand<N>_1 -> gd_wldrv_cmos (the kit's cell, simulated from its spice view)

Our cells are simulated from their kpex netlists (build/pex, `make pex`); a cell without one
is an error, not a silent fall-back to the schematic."""
from __future__ import annotations

import argparse
import re
import sys
import time
from pathlib import Path

from guidedot.cache import pex_netlists
from guidedot.bench import spice
from guidedot.bench.spice import CORNERS, gate_cap, row_load, run_many, template
from guidedot.tile import cell_size

ROOT = Path(__file__).resolve().parents[2]
KIT_SPICE = spice.PDK_ROOT / "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice"
LOADS = (16, 64, 256)
IREF = 150e-6                       # into gd_febias; the rows' sinks mirror it
SWEEP = (40e-6, 150e-6, 400e-6)     # IREF for ME-4, typ, 64 columns
T1, T2, TSTOP = 2e-9, 6e-9, 10e-9
EDGE = 50e-12


def _paths(n: int) -> list[dict]:
    ins = [f"a{i}" for i in range(n)]
    kit = f"sg13g2_nand{n}_1"
    other = lambda late: "\n".join(f"V{p} {p} 0 {{vdd}}" for p in ins if p != late)  # noqa: E731
    me = {"name": f"ME-{n}", "cells": [f"gd_menand{n}" if n < 4 else "gd_menand4_n1", "gd_clamp",
                                      "gd_febias", "gd_vgref", "gd_wldrv_2"], "late": ins[0],
          "extra": f"meas tran vg_idle find v(vg) at={T1 - 0.1e-9}"}
    me["fixture"] = "\n".join([
        other(ins[0]),
        f"X1 {' '.join(ins)} dot vcc vb vcl vdd 0 {me['cells'][0]}",
        "XC vcl vdd 0 gd_clamp",
        "IREF vdd iref {iref}", "XF iref vdd vb vdd 0 gd_febias",
        "XV vb vg vcc vcl vdd 0 gd_vgref", "XW dot vg wl vdd 0 gd_wldrv_2"])
    out = [me]
    if n == 4:
        for late, tag in (("a0", "top"), ("a3", "bottom")):
            out.append({"name": f"CMOS-4 ({tag})", "cells": ["gd_nand4_cmos", "gd_wldrv_cmos"], "late": late,
                        "fixture": "\n".join([other(late), "X1 a0 a1 a2 a3 y vdd 0 gd_nand4_cmos",
                                              "XW y wl vdd 0 gd_wldrv_cmos"])})
    out.append({"name": f"kit-{n}", "cells": ["gd_wldrv_cmos"], "late": ins[0], "kit": kit,
                "fixture": "\n".join([other(ins[0]), f"X1 y {' '.join(ins)} vdd 0 {kit}",
                                      "XW y wl vdd 0 gd_wldrv_cmos"])})
    return out


def _job(path: dict, corner: str, ncol: int) -> dict:
    c = CORNERS[corner]
    vdd = 1.2 if corner == "typ" else 1.08
    includes = [f".include {cell}.spice" for cell in path["cells"]]
    if "kit" in path:
        includes.append(f".include {KIT_SPICE}")
    deck = template(
        "path.sp", title=f"{path['name']} {corner} {ncol} columns", libs=c.lib_lines(), temp=c.temp,
        includes="\n".join(includes), vdd=vdd, vcc=vdd, late=path["late"], t1=T1, t1e=T1 + EDGE,
        t2=T2, t2e=T2 + EDGE, tstep=2e-12, tstop=TSTOP, vhalf=vdd / 2, far=f"wl_{min(8, ncol)}",
        fixture=path["fixture"].replace("{vdd}", str(vdd)).replace("{iref}", str(IREF)),
        extra=path.get("extra", ""),
        load=row_load("wl", ncol, gate_cap(corner, vdd)), t_selq0=T2 - 1e-9, t_selq=T2 - 0.1e-9,
        t_idle0=T1 - 1e-9, t_end=TSTOP - 0.1e-9)
    netlists = pex_netlists(path["cells"])
    run = f"path_{path['name'].split()[0]}_{path['late']}_{corner}_{ncol}".replace("(", "").lower()
    need = ["t_sel", "t_desel", "wl_hi", "wl_lo", "i_vdd_sel", "i_vcc_sel", "i_vdd_idle", "i_vcc_idle",
            "q_vdd", "q_vcc"]
    return {"run": run, "deck": deck, "cells": path["cells"], "netlists": netlists, "need": need,
            "meta": (path, corner, ncol, vdd)}


def _area(path: dict) -> float:
    cells = [cl for cl in path["cells"] if cl not in ("gd_clamp", "gd_febias", "gd_vgref")]  # shared
    a = sum(cell_size(cl)[0] * cell_size(cl)[1] for cl in cells)
    if "kit" in path:
        a += _kit_area(path["kit"])
    return a


def _kit_area(cell: str) -> float:
    """SIZE of a kit cell from the kit's LEF."""
    lef = (spice.PDK_ROOT / "libs.ref" / "sg13g2_stdcell" / "lef" / "sg13g2_stdcell.lef").read_text()
    m = re.search(rf"MACRO {cell}\s.*?SIZE ([\d.]+) BY ([\d.]+)", lef, re.S)
    if not m:
        raise SystemExit(f"no SIZE for {cell} in the kit LEF")
    return float(m.group(1)) * float(m.group(2))


def run(out: Path) -> Path:
    t0 = time.time()
    jobs = [_job(p, corner, ncol) for n in (2, 3, 4) for p in _paths(n) for corner in ("typ", "slow")
            for ncol in LOADS]
    global IREF
    base = IREF
    sweep_jobs = []
    for IREF in SWEEP:
        j = _job(_paths(4)[0], "typ", 64)
        j["run"] += f"_sweep_{IREF * 1e6:.0f}"
        j["meta"] = IREF
        sweep_jobs.append(j)
    IREF = base
    metas = [j.pop("meta") for j in jobs]
    sweep_meta = [j.pop("meta") for j in sweep_jobs]
    results = run_many(jobs + sweep_jobs)
    results, sweep = results[:len(jobs)], results[len(jobs):]
    rows = []
    for (path, corner, ncol, vdd), r in zip(metas, results):
        e = -(r["q_vdd"] + r["q_vcc"]) * vdd
        rows.append((path["name"], corner, ncol, r["t_sel"] * 1e12, r["t_desel"] * 1e12,
                     -(r["i_vdd_idle"] + r["i_vcc_idle"]) * 1e6, -(r["i_vdd_sel"] + r["i_vcc_sel"]) * 1e6,
                     e * 1e15, _area(path), r["wl_hi"], r["wl_lo"]))
    lines = ["# ME decoder path against CMOS, after extraction", "",
             f"Generated by `make report` (guidedot/bench/me_vs_cmos.py) in {time.time() - t0:.0f} s. "
             "Netlists: kpex 2.5D of our cells (build/pex), the kit's spice view for sg13g2_nand*_1. "
             f"Load: the wordline of N columns (bit gates + Metal3). Sink mirror IREF = {IREF * 1e6:.0f} uA; "
             "restorer bias VG from gd_vgref. typ: mos_tt/hbt_typ 25 C, 1.2 V; "
             "slow: mos_ss/hbt_wcs 125 C, 1.08 V (VDD and VCC).", "",
             "Delays from the late input (50 %) to the far end of the wordline (50 %). Idle: the row "
             "deselected and settled; selected: settled with its wordline high (for ME both include the "
             "bank's shared cells: the clamp, the bias mirror and gd_vgref's replica sink). Energy: one access "
             "(select and deselect), all supplies. Area: decoder slice + wordline driver (clamp and "
             "bias cell are shared by the macro and the bank and not counted).", "",
             "| path | corner | columns | select ps | deselect ps | enabled, deselected uA | selected uA | energy fJ | area um2 |",
             "|---|---|---|---|---|---|---|---|---|"]
    for row in rows:
        lines.append("| {} | {} | {} | {:.0f} | {:.0f} | {:.2f} | {:.1f} | {:.0f} | {:.1f} |".format(*row[:9]))
    lines += ["", "## ME-4 operating point (typ, 64 columns)", "",
              "| IREF uA | VG (gd_vgref) V | select ps | deselect ps | enabled, deselected uA |",
              "|---|---|---|---|---|"]
    for iref, r in zip(sweep_meta, sweep):
        lines.append(f"| {iref * 1e6:.0f} | {r['vg_idle']:.3f} | {r['t_sel'] * 1e12:.0f} | {r['t_desel'] * 1e12:.0f} | "
                     f"{-(r['i_vdd_idle'] + r['i_vcc_idle']) * 1e6:.0f} |")
    lines += ["", "## Reading", ""]
    best = {}
    for row in rows:
        key = (row[0].split()[0], row[1], row[2])
        best[key] = min(best.get(key, 1e9), row[3])
    for corner in ("typ", "slow"):
        for ncol in LOADS:
            me, cm, kit = best[("ME-4", corner, ncol)], best[("CMOS-4", corner, ncol)], best[("kit-4", corner, ncol)]
            rival = min(cm, kit)
            lines.append(f"- {corner}, {ncol} columns: ME-4 {me:.0f} ps against the best CMOS NAND4 path "
                         f"{rival:.0f} ps: ME is {100 * (rival - me) / rival:+.0f} % "
                         f"({'faster' if me < rival else 'slower'}).")
    lines += ["", "Why, as measured here: the followers and the dot are fast, but at a 1.2 V supply (VCC "
              "must stay under BVceo 1.4 V min) the dot swings only about 0.4 V, so it cannot drive the "
              "wordline the way the follower drives the load in "
              "'MULTI-EMITTER BiCMOS Logic circuit family' (section BiCMOS CIRCUIT PERFORMANCE); a restore stage "
              "and the same inverter chain as the CMOS path follow it. The ME front (inverter, follower, "
              "dot pulled down by the mirrored sink, common-gate restorer) is slower than one NAND4 "
              "stage, and the gap the chain shares does not close with load, so the crossover the paper "
              "finds near 1 pF does not appear: the wordline load is driven by CMOS in both paths. "
              "Deselect is set by the restorer's weak PMOS load (kept weak for static current), and the "
              "enabled row's static current by the sink, which only the addressed bank may draw "
              "(gd_febias switches the rest off).",
              "", "Left open: a clocked restorer (precharged X) in place of the static "
              "load; the bank-off idle current per row is in the sizing study (make sizing)."]
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text("\n".join(lines) + "\n")
    return out


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(description=__doc__)
    ap.add_argument("--out", type=Path, default=ROOT / "reports" / "me_vs_cmos.md")
    print(run(ap.parse_args(argv).out))
    return 0


if __name__ == "__main__":
    sys.exit(main())
