"""Bitline discharge through one selected half-row bit, on the extracted column, at typ.

A bit column of 16 half rows (8 R0 / MX pairs of gd_rombit2_*) stands directly on gd_precharge
and under gd_edge_col, three columns wide so the read column (the middle one) has neighbours;
every bit is programmed (each via adds its drain to the bitline) but the left neighbour's bit
in the selected row, which reads 0 beside the falling line; the bit read is in the top half row
(an MX row, the farthest from the precharge). The stack is tiled from the built cells
and extracted by kpex 2.5D (CC mode, as `make pex`). PCHB low precharges the bitlines; PCHB
rises just before the selected wordline; the read bitline falls through the one selected bit.
The same column of 16 ROW_PITCH rows (gd_rombit_*) is the comparison, and the column with the
selected bit blank the negative (its bitline must stay high).

`python -m guidedot.bench.half_column` prints the table and writes reports/half_column.md."""
from __future__ import annotations

import argparse
import hashlib
import sys
import time
from pathlib import Path

from guidedot import cache, tech as t
from guidedot.draw import write_gds
from guidedot.bench.spice import CORNERS, ROOT, parse_subckt, pwl, run_deck, template, to_ngspice

ROWS, COLS, READ = 16, 3, 1
SEL = ROWS - 1
EDGE = 50e-12
T_WL = 1.0e-9                         # the selected wordline rises (50 %) here, just after PCHB
TSTOP = 2.5e-9
SUPPLY = {"typ": 1.2, "slow": 1.08, "fast": 1.32}
BUILD = ROOT / "build" / "sim_half"
KINDS = {"half": "gd_rombit2", "full": "gd_rombit"}


def stack_grid(kind: str, blank_sel: bool = False) -> list[list[str]]:
    """gd_precharge row, ROWS bit rows (half: R0 / MX pairs), gd_edge_col row; every bit
    programmed but the left neighbour's in the selected row, and the selected one when blank_sel."""
    from guidedot.signoff.abutment import half_row

    def bits(k: int) -> list[str]:
        blank = {0, READ} if blank_sel else {0}
        return [f"{KINDS[kind]}_{'blank' if k == SEL and c in blank else 'via'}" for c in range(COLS)]

    body = [half_row(k, bits(k)) if kind == "half" else bits(k) for k in range(ROWS)]
    return [["gd_precharge"] * COLS, *body, ["gd_edge_col"] * COLS]


def row_y(kind: str, k: int) -> float:
    """Bottom of bit row k (the precharge row under row 0)."""
    return t.ROW_PITCH + k * (t.HALF_ROW if kind == "half" else t.ROW_PITCH)


def wl_y(kind: str, k: int) -> float:
    mirrored = kind == "half" and k % 2
    h = t.HALF_ROW if kind == "half" else t.ROW_PITCH
    return row_y(kind, k) + (h - t.WL_Y if mirrored else t.WL_Y)


def supply_rows(kind: str) -> int:
    """VDD rails of the bit rows: one per pair of half rows, one per ROW_PITCH row. No tap
    joins them here; the deck ties them all to vdd."""
    return ROWS // 2 if kind == "half" else ROWS


def net(kind: str):
    def name(cell: str, pin: str, r: int, col: int) -> str:
        if pin == "BL":
            return f"BL{col}"
        if pin == "WL":
            return f"WL{r - 1}"
        if pin == "VDD":
            return "VDD_PCH" if r == 0 else f"VDD_R{(r - 1) // 2 if kind == 'half' else r - 1}"
        return pin
    return name


def labels(kind: str) -> list:
    from guidedot.cells import precharge

    top = row_y(kind, ROWS)
    out = [(f"WL{k}", 3, 0.5, wl_y(kind, k)) for k in range(ROWS)]
    out += [(f"VDD_R{p}", 1, 0.5, t.ROW_PITCH + p * t.ROW_PITCH + t.VDD_Y) for p in range(supply_rows(kind))]
    out += [("VDD_PCH", 1, 0.5, t.VDD_Y), ("PCHB", 3, 0.5, precharge.PCHB_Y), ("VSS", 1, 0.5, 0.0)]
    out += [(f"BL{c}", 2, c * t.COL_PITCH + t.BL_X, top + t.HALF_ROW / 2) for c in range(COLS)]
    return out


def stack_netlist(kind: str, blank_sel: bool = False) -> Path:
    """kpex of the tiled stack, flattened first (pexwrap.extract(flat=True): every leaf's wiring
    with its own capacitance), cached by content in build/sim_half/ (subckt <kind>col_<hash>)."""
    from guidedot.bench.column import _leaf_digest
    from guidedot.signoff.pexwrap import extract
    from guidedot.tile import tile_layout, tile_netlist

    grid = stack_grid(kind, blank_sel)
    lab = labels(kind)
    # the leaf cells' layouts and CDLs are part of the key: a changed cell is extracted anew
    name = f"{kind}col_{hashlib.sha1(repr((grid, lab)).encode() + _leaf_digest(grid)).hexdigest()[:10]}"
    cdl = cache.once(BUILD / f"{name}.cdl",
                     lambda tmp: tmp.write_text(tile_netlist(name, grid, net(kind), [lb[0] for lb in lab])))
    gds = cache.once(BUILD / f"{name}.gds", lambda tmp: write_gds(tile_layout(name, grid, lab), tmp))
    return cache.once(BUILD / f"{name}.flat.kpex.spice",
                      lambda tmp: extract(gds, name, cdl, tmp, BUILD / f"{name}.kpex.log", flat=True))


def discharge(kind: str = "half", blank_sel: bool = False, corner: str = "typ") -> dict[str, float]:
    """One read of the selected bit: bitline levels at WL 50 %, 100 ps / 200 ps after it and at
    the end; delays WL 50 % -> bitline 100 mV below VDD (t_100mv) and -> VDD / 2 (t_50) when
    reached;
    nb_min: the lowest level of the left neighbour's bitline (a 0 read beside the falling line)."""
    c, vdd = CORNERS[corner], SUPPLY[corner]
    path = stack_netlist(kind, blank_sel)
    top = path.name.split(".")[0]
    pins = parse_subckt(to_ngspice(path.read_text()), top).pins

    def node(p: str) -> str:
        u = p.upper()
        if u.startswith("VDD"):
            return "vdd"
        if u == "VSS":
            return "0"
        return u.lower()

    wl = pwl([(0.0, 0.0), (T_WL - EDGE / 2, 0.0), (T_WL + EDGE / 2, vdd)])
    body = [f"X1 {' '.join(node(p) for p in pins)} {top}", f"VWL{SEL} wl{SEL} 0 {wl}"]
    body += [f"VWL{k} wl{k} 0 0" for k in range(ROWS) if k != SEL and f"wl{k}" in map(node, pins)]
    pchb = pwl([(0.0, 0.0), (T_WL - 1.5 * EDGE, 0.0), (T_WL - EDGE / 2, vdd)])   # off before WL rises
    deck = template("half_col.sp", title=f"{corner} {kind} {'blank' if blank_sel else 'via'}", rows=ROWS, cols=COLS,
                    sel=SEL, read=READ, libs=c.lib_lines(), temp=c.temp, vdd=vdd, pchb=pchb, body="\n".join(body),
                    tstop=TSTOP, bl=f"bl{READ}", nb=f"bl{READ - 1}", t_wl=T_WL, t_100p=T_WL + 100e-12,
                    t_200p=T_WL + 200e-12, vdrop=vdd - 0.1, vhalf=vdd / 2)
    r = run_deck(f"halfcol_{corner}_{kind}_{'blank' if blank_sel else 'via'}", deck, cells=["stack"],
                 netlists={"stack": path}, need=["bl_wl", "bl_100p", "bl_200p", "bl_end", "nb_min"])
    return dict(r.values)


CASES = [("half", False), ("full", False), ("half", True)]


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--report", type=Path, default=ROOT / "reports" / "half_column.md")
    a = ap.parse_args(argv)
    t0 = time.time()
    for kind, blank in CASES:            # kpex one at a time
        stack_netlist(kind, blank)
    rows = [(kind, blank, discharge(kind, blank)) for kind, blank in CASES]

    def ps(v: dict, k: str) -> str:
        return f"{v[k] * 1e12:.0f}" if k in v else "-"

    lines = ["# Bitline discharge of a half-row bit column", "",
             f"`python -m guidedot.bench.half_column`: kpex 2.5D (CC) of a column of {ROWS} wordlines on "
             f"gd_precharge, {COLS} columns wide, every bit programmed but the left neighbour's in the read row; "
             "ngspice at typ "
             f"(mos_tt, 25 C, VDD {SUPPLY['typ']} V). PCHB rises, then WL{SEL} (the top row) at {T_WL * 1e9:.1f} ns "
             "(50 %); delays from WL 50 % to the bitline 100 mV below VDD and at VDD / 2 (PCHB's edge lifts "
             "the bitlines over VDD first). half: gd_rombit2 pairs (R0 / MX); full: gd_rombit rows; "
             "blank: the selected bit without its via.", "",
             "| column | selected bit | column height um | BL at WL V | BL +100 ps V | BL +200 ps V | BL end V | "
             "neighbour (0) BL min V | WL -> BL VDD - 100 mV ps | WL -> BL 50 % ps |", "|" + "---|" * 10]
    for kind, blank, v in rows:
        height = row_y(kind, ROWS) - t.ROW_PITCH
        lines.append(f"| {kind} | {'blank' if blank else 'via'} | {height:.2f} | {v['bl_wl']:.3f} | {v['bl_100p']:.3f} | "
                     f"{v['bl_200p']:.3f} | {v['bl_end']:.3f} | {v['nb_min']:.3f} | {ps(v, 't_100mv')} | {ps(v, 't_50')} |")
        print(lines[-1])
    a.report.write_text("\n".join(lines) + "\n")
    print(f"wrote {a.report} ({time.time() - t0:.0f} s)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
