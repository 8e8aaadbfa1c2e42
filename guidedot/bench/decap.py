"""Bench of the bias-node decoupling cells (gd_decap_vcl, gd_decap_vg): the capacitance each
presents at its node pin, at the node's level and over the range the node swings in a read.

The node is stepped by STEP about the level (sim/decap.sp) with VDD at the corner's supply;
C is the charge its source delivers over the step. On the kpex netlist (the device and its
wiring) and on the CDL (the device alone), at typ, slow and fast.

`python -m guidedot.bench.decap` prints the table."""
from __future__ import annotations

import argparse
import sys

from guidedot.bench.macro_read import VDD
from guidedot.bench.spice import CORNERS, run_deck, template
from guidedot.cache import pex_netlist

STEP = 0.05
# the node's level and the range it was seen to swing in the macro's reads (reports/readback.md)
LEVELS = {"gd_decap_vcl": (0.30, (0.05, 0.60)), "gd_decap_vg": (0.95, (0.75, 1.10))}
# what each cell holds at least over that range at every corner (docs/macro.md): a cell short of a
# finger falls under it
MIN_FF = {"gd_decap_vcl": 50.0, "gd_decap_vg": 60.0}


def meets_floor(cell: str, c: float) -> bool:
    return c >= MIN_FF[cell] * 1e-15


def capacitance(cell: str, corner: str, v: float, pex: bool = True, nets=None, tag: str = "") -> float:
    """C (F) at the node pin of `cell` between v - STEP/2 and v + STEP/2; the cell's kpex netlist
    (pex) or its CDL, unless `nets` names another netlist for it."""
    c = CORNERS[corner]
    v0, v1 = round(v - STEP / 2, 4), round(v + STEP / 2, 4)
    deck = template("decap.sp", cell=cell, libs=c.lib_lines(), temp=c.temp, vdd=VDD[corner], v0=v0, v1=v1)
    nets = nets or ({cell: pex_netlist(cell)} if pex else None)
    r = run_deck(f"decap_{cell}_{corner}_{v:g}{'_pex' if pex else ''}{tag}", deck, cells=[cell], netlists=nets,
                 need=["c_node"])
    return r.values["c_node"]


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.parse_args(argv)
    print("| cell | corner | node V | C kpex fF | C CDL fF |")
    print("|---|---|---|---|---|")
    for cell, (level, (lo, hi)) in LEVELS.items():
        for corner in ("typ", "slow", "fast"):
            for v in (lo, level, hi):
                print(f"| {cell} | {corner} | {v:.2f} | {capacitance(cell, corner, v) * 1e15:.1f} | "
                      f"{capacitance(cell, corner, v, pex=False) * 1e15:.1f} |")
    return 0


if __name__ == "__main__":
    sys.exit(main())
