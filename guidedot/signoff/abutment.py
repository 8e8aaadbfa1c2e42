"""Abutment test arrays of the leaf cells.

gd_abut_mix  the CMOS grid cells in one block: rows of edge | CMOS NAND4 | bias | bits in a
             via/blank checkerboard | tap | bits | edge, closed by column ends and corners.
             Checked by the kit DRC.
gd_abut_<s>  a decoder column of each ME slice <s> with the clamp row in it, bits beside it
             and its column ends. Checked by the kit DRC.
gd_abut_lvs  3 rows x 4 bit columns with a tap between them and both column ends, so the
             wordline must pass the tap and the bitline the rows and the column ends.
             Checked by the kit LVS against the netlist written from the same intent.
gd_abut_me_lvs  two ME decoder rows (gd_menand4_n1 | gd_wldrv_2 | bits): the dot must pass
             from slice to driver and the wordline from driver to bits. Kit LVS.
gd_abut_meclk_lvs  the same with the clocked driver gd_wldrvclk_2; its SE spine also joins
             the rows. Kit LVS.
gd_abut_colsa, gd_abut_colsa_p, gd_abut_colper  the column periphery stacks (latch | sense amp |
             mux | precharge | column end | bits | column end): kit DRC and deep LVS (tests 32,
             35, 39).
gd_abut_std  every row cell of ours among sg13g2_stdcell cells (beside it in R0 and MX rows,
             a flipped row under it and a row over it), as drawn and mirrored. Kit DRC.
gd_abut_half half-row bit rows, two wordlines per ROW_PITCH row: a gd_precharge row, pairs of
             half rows (R0, then MX on the shared VDD rail) of bits split by gd_tap2 between
             gd_edge_row2, column ends on top. Kit DRC, and kit LVS against the netlist
             written from the same intent.
gd_abut_half_mix  half-row pairs between ROW_PITCH row cells (gd_edge_row, bits, gd_tap on the
             left, bits and gd_edge_row on the right). Kit DRC.
gd_abut_drvh_lvs  decoder rows of gd_menand3 with two half-row clocked drivers each
             (gd_wldrvclkh_0 below, gd_wldrvclkh_1 mirrored above): the dot must reach both,
             the SE0 / SE1 / VG spines join the rows. Kit DRC and deep LVS.
gd_abut_dec_<s>  a decoder column as the macro stacks it: gd_clamp and gd_vgref rows under
             DEC_ROWS rows of slice <s>, gd_edge_dec over them; the address lines, VB / VG straps
             and a VCC TopMetal1 strap drawn over it, each row's inputs tapped by one Via3 to the
             lines of its row index. Kit DRC and LVS."""
from __future__ import annotations

import argparse
import functools
import sys
from pathlib import Path

from klayout import db as kdb

from guidedot import tech as t
from guidedot.draw import write_gds
from guidedot.tile import cell_size, leaf, subckt_pins, tile_layout, tile_netlist, tiles_netlist

BIT = ("gd_rombit_via", "gd_rombit_blank")


def _bits(r: int, n: int, c0: int = 0) -> list[str]:
    return [BIT[(r + c0 + i) % 2] for i in range(n)]


def mix_grid(rows: int = 4, half: int = 8) -> list[list[str]]:
    end = ["gd_corner"] * 12 + ["gd_edge_col"] * half + ["gd_corner"] + ["gd_edge_col"] * half + ["gd_corner"]
    body = [["gd_edge_row", "gd_nand4_cmos", "gd_febias", *_bits(r, half), "gd_tap", *_bits(r, half, half), "gd_edge_row"]
            for r in range(rows)]
    return [end, *body, end]


ME_SLICES = ("gd_menand2", "gd_menand3", "gd_menand4_n1", "gd_menand4_n2")


def me_grid(slice_: str, rows: int = 3, bits: int = 8) -> list[list[str]]:
    """A decoder column of one ME slice (bipolar sections stack only on bipolar sections)
    with the clamp and VG-reference rows in it, bits to its right, closed by column ends: gd_edge_dec over the
    bipolar section."""
    from guidedot.cells.menand import CMOS_W

    cmos = round(CMOS_W / t.COL_PITCH)
    rest = round(cell_size(slice_)[0] / t.COL_PITCH) - cmos
    body = [["gd_edge_row", slice_, *_bits(r, bits), "gd_edge_row"] for r in range(rows)]
    # the clamp (one per macro) sits in the decoder column, its diode under the HBTs
    # the clamp (one per macro) and the VG reference (one per bank) sit in the decoder column
    for k, shared in enumerate(("gd_clamp", "gd_vgref")):
        fill = round((cell_size(slice_)[0] - cell_size(shared)[0]) / t.COL_PITCH)
        body.insert(1 + 2 * k, ["gd_edge_row", shared, *["gd_fill_dec"] * fill, *_bits(1, bits), "gd_edge_row"])
    top = ["gd_corner"] * (1 + cmos) + ["gd_edge_dec"] * rest + ["gd_edge_col"] * bits + ["gd_corner"]
    return [["gd_corner"] * len(top), *body, top]


def lvs_grid(rows: int = 3) -> list[list[str]]:
    end = ["gd_corner", "gd_edge_col", "gd_edge_col", "gd_corner", "gd_edge_col", "gd_edge_col", "gd_corner"]
    top = [*end[:3], "gd_edge_dec", *end[4:]]
    body = [["gd_edge_row", *_bits(r, 2), "gd_tap", *_bits(r, 2, 2), "gd_edge_row"] for r in range(rows)]
    body[1][-1] = "gd_fill_dec"
    return [end, *body, top]


def me_lvs_grid(rows: int = 2, bits: int = 4, driver: str = "gd_wldrv_2") -> list[list[str]]:
    """ME decoder rows driving bits: edge | gd_menand4_n1 | driver | bits | edge."""
    from guidedot.cells.menand import CMOS_W

    cmos = round(CMOS_W / t.COL_PITCH)
    rest = round(cell_size("gd_menand4_n1")[0] / t.COL_PITCH) - cmos
    drv = round(cell_size(driver)[0] / t.COL_PITCH)
    body = [["gd_edge_row", "gd_menand4_n1", driver, *_bits(r, bits), "gd_edge_row"] for r in range(rows)]
    top = ["gd_corner"] * (1 + cmos) + ["gd_edge_dec"] * rest + ["gd_corner"] * drv + ["gd_edge_col"] * bits + ["gd_corner"]
    return [["gd_corner"] * len(top), *body, top]


# ME row arrays checked by LVS: name -> wordline driver (gd_abut_meclk_lvs: the clocked one)
ME_LVS_ARRAYS = {"gd_abut_me_lvs": "gd_wldrv_2", "gd_abut_meclk_lvs": "gd_wldrvclk_2"}
ROW_NETS = ("VCC", "VB", "VG", "VDD")  # per-row rails: joined by the macro's straps, not here
# VCL is one net: the slices' VCL spine joins the rows by abutment


def me_lvs_net(cell: str, pin: str, r: int, col: int) -> str:
    if pin == "BL":
        return f"BL{col}"
    if pin == "WL":
        return f"WL{r - 1}"
    if pin in ROW_NETS or pin[0] == "A" or pin == "DOT":
        return f"{pin}_{r - 1}"
    return pin


def me_lvs_labels(grid: list[list[str]]) -> list:
    """Ports of an ME row array; a clocked driver's SE spine gets one label: the rows' spines
    must join by abutment."""
    from guidedot.cells import menand, wldrv

    labels, x0 = [], t.COL_PITCH
    driver = grid[1][2]
    for r in range(len(grid) - 2):
        y = t.HALF_ROW + r * t.ROW_PITCH
        cy = menand.NPN_Y + sum(npn_collector_y()) / 2
        for name, ly in (("VCC", cy), ("VB", menand.VB_Y)):
            labels.append((f"{name}_{r}", 5, x0 + 0.5, y + ly))
        xw = x0 + cell_size("gd_menand4_n1")[0]
        labels.append((f"VG_{r}", 5, xw + 0.3, y + wldrv.VG_Y))
        labels.append((f"VDD_{r}", 1, 0.5, y + t.VDD_Y))
        for i in range(4):
            gx = menand.INV_X0 + i * menand.INV_PITCH + menand.INV_PITCH / 2 + t.GAT_L / 2 - 0.15
            labels.append((f"A{i}_{r}", 1, x0 + gx, y + menand.PAD_Y))
        labels.append((f"WL{r}", 3, xw + cell_size(driver)[0] + 0.5, y + t.WL_Y))
    if driver.startswith("gd_wldrvclk"):
        labels.append(("SE", 4, x0 + cell_size("gd_menand4_n1")[0] + wldrv.SE_X, t.HALF_ROW + t.ROW_PITCH / 2))
    top = t.HALF_ROW + (len(grid) - 2) * t.ROW_PITCH
    x = 0.0
    for n in grid[-1]:
        if n == "gd_edge_col":
            labels.append((f"BL{round(x / t.COL_PITCH)}", 2, x + t.BL_X, top + t.HALF_ROW / 2))
        x += cell_size(n)[0]
    labels.append(("VCL", 5, x0 + 0.5, t.HALF_ROW + menand.VCL_BAR_Y))
    labels.append(("VSS", 1, 0.5, t.HALF_ROW))
    return labels


def npn_collector_y() -> tuple[float, float]:
    from guidedot.devices import npn13g2_ports

    return npn13g2_ports(1).collector[1], npn13g2_ports(1).collector[3]


def lvs_net(cell: str, pin: str, r: int, col: int) -> str:
    if pin == "BL":
        return f"BL{col}"
    if pin == "WL":
        return f"WL{r - 1}"
    return pin


def lvs_labels(grid: list[list[str]]) -> list:
    """Top-level port labels: wordlines on Metal3 over the tap, bitlines on Metal2 at the top."""
    w, h = t.COL_PITCH, t.ROW_PITCH
    top = t.HALF_ROW + (len(grid) - 2) * h
    labels = [(f"WL{r}", 3, 3.5 * w, t.HALF_ROW + r * h + t.WL_Y) for r in range(len(grid) - 2)]
    labels += [(f"BL{col}", 2, col * w + t.BL_X, top + t.HALF_ROW / 2)
               for col, n in enumerate(grid[-1]) if n == "gd_edge_col"]
    labels += [("VSS", 1, w / 2, t.HALF_ROW), ("VDD", 1, w / 2, t.HALF_ROW + t.VDD_Y)]
    return labels


def build(out: Path) -> list[Path]:
    out.mkdir(parents=True, exist_ok=True)
    mix = tile_layout("gd_abut_mix", mix_grid())
    write_gds(mix, out / "gd_abut_mix.gds")
    for sl in ME_SLICES:
        write_gds(tile_layout(f"gd_abut_{sl[3:]}", me_grid(sl)), out / f"gd_abut_{sl[3:]}.gds")
    grid = lvs_grid()
    write_gds(tile_layout("gd_abut_lvs", grid, lvs_labels(grid)), out / "gd_abut_lvs.gds")
    bls = sorted({lvs_net(n, "BL", r, c) for r, row in enumerate(grid) for c, n in enumerate(row)
                  if n in (*BIT, "gd_edge_col")}, key=lambda s: int(s[2:]))
    ports = [*(f"WL{r}" for r in range(len(grid) - 2)), *bls, "VDD", "VSS"]
    (out / "gd_abut_lvs.cdl").write_text(tile_netlist("gd_abut_lvs", grid, lvs_net, ports))
    for name, driver in ME_LVS_ARRAYS.items():
        grid = me_lvs_grid(driver=driver)
        labels = me_lvs_labels(grid)
        write_gds(tile_layout(name, grid, labels), out / f"{name}.gds")
        (out / f"{name}.cdl").write_text(tile_netlist(name, grid, me_lvs_net, [lb[0] for lb in labels]))
    col = build_col(out)
    col += build_colsa(out)
    col += build_std(out)
    col += build_colsa_p(out)
    col += build_half(out)
    col += build_drvh(out)
    col += build_dec(out)
    col += build_colper(out)
    return [out / "gd_abut_mix.gds", *(out / f"gd_abut_{sl[3:]}.gds" for sl in ME_SLICES),
            out / "gd_abut_lvs.gds", out / "gd_abut_lvs.cdl",
            *(out / f"{n}.{x}" for n in ME_LVS_ARRAYS for x in ("gds", "cdl")), *col]


# --- decoder column: slices over the bias rows, address lines tapped by Via3 ----------------------
DEC_SLICES = ("gd_menand3", "gd_menand4_n1")
DEC_ROWS = 4
DEC_CLAMP, DEC_VGREF, DEC_SLICE0 = 1, 2, 3   # grid rows: gd_clamp, gd_vgref, the first slice
VCC_TM1_W, TV1_W = 1.64, 0.42        # TopMetal1 strap (TM1.a) and TopVia1 (TV1.a)


def dec_grid(slice_: str, rows: int = DEC_ROWS) -> list[list[str]]:
    cols = round(cell_size(slice_)[0] / t.COL_PITCH)
    body = [[shared, *["gd_fill_dec"] * (cols - round(cell_size(shared)[0] / t.COL_PITCH))]
            for shared in ("gd_clamp", "gd_vgref")]
    body += [[slice_]] * rows
    return [["gd_corner"] * cols, *body, ["gd_edge_dec"] * cols]


def dec_row_y(r: int) -> float:
    """y of grid row r of a decoder column (row 0: the half-row column end)."""
    return t.HALF_ROW + (r - 1) * t.ROW_PITCH


def dec_line(j: int, address: int) -> str:
    """The line input j of the row decoding `address` is tapped to: true where bit j is 1."""
    return f"A{j}{'T' if address >> j & 1 else 'C'}"


def dec_net(cell: str, pin: str, r: int, col: int) -> str:
    a = r - DEC_SLICE0                       # the address a slice row decodes
    if cell.startswith("gd_menand") and pin[0] == "A":
        return dec_line(int(pin[1:]), a)
    if pin == "DOT":
        return f"DOT{a}"
    if pin == "VDD":
        return f"VDD_R{r}"
    return pin                               # VCC, VB, VG (strapped), VCL (spine), VSS


def _inputs(slice_: str) -> int:
    from guidedot.cells.menand import ADDR_X

    return sum(1 for j in range(len(ADDR_X)) if f"A{j}" in subckt_pins(slice_))


def dec_labels(grid: list[list[str]]) -> list:
    from guidedot.cells import menand
    from guidedot.cells.wldrv import VG_Y

    slice_ = grid[-2][0]
    w, top = cell_size(slice_)[0], dec_row_y(len(grid) - 1) + t.HALF_ROW
    labels = [(f"A{j}{tc}", 4, x, top / 2) for j in range(_inputs(slice_))
              for tc, x in zip("TC", menand.ADDR_X[j])]
    labels += [("VB", 4, menand.VB_X, top / 2), ("VG", 4, menand.VG_X, dec_row_y(DEC_VGREF) + VG_Y),
               ("VCC", 5, w - 0.5, dec_row_y(DEC_SLICE0) + menand.NPN_Y + sum(npn_collector_y()) / 2),
               ("VCL", 5, 0.5, dec_row_y(DEC_CLAMP) + menand.VCL_BAR_Y), ("VSS", 1, 0.5, 0.0)]
    for r in range(DEC_CLAMP, len(grid) - 1):
        labels.append((f"VDD_R{r}", 1, 0.5, dec_row_y(r) + t.VDD_Y))
        if r >= DEC_SLICE0:
            labels.append((f"DOT{r - DEC_SLICE0}", 3, w - 0.3, dec_row_y(r) + menand.DOT_Y))
    return labels


def dec_draw(c, slice_: str, rows: int = DEC_ROWS) -> None:
    """What the macro draws over the column: the 2n address lines and the VB / VG straps on
    Metal4 full height, one Via3 per input and row (the row's address pattern), a Via4 from the
    VB strap to each VB rail and from the VG strap to gd_vgref's VG rail, and a TopMetal1 strap
    with a TopVia1 on each VCC rail."""
    from guidedot.cells import menand
    from guidedot.cells.wldrv import VG_Y
    from guidedot.draw import rect, via

    top = dec_row_y(DEC_SLICE0 + rows) + t.HALF_ROW
    n = _inputs(slice_)
    for x in (*(x for j in range(n) for x in menand.ADDR_X[j]), menand.VB_X, menand.VG_X):
        rect(c, t.METAL4, x - t.MN_W / 2, 0, x + t.MN_W / 2, top)
    vcc_y = menand.NPN_Y + sum(npn_collector_y()) / 2
    sx = menand.CMOS_W + 2.0                 # TopMetal1 strap over the bipolar section
    rect(c, t.LAYER.TopMetal1drawing, sx - VCC_TM1_W / 2, 0, sx + VCC_TM1_W / 2, top)
    via(c, 4, menand.VG_X, dec_row_y(DEC_VGREF) + VG_Y)
    for r in range(DEC_VGREF, DEC_SLICE0 + rows):              # gd_vgref and the slices
        y = dec_row_y(r)
        via(c, 4, menand.VB_X, y + menand.VB_Y)
        h = TV1_W / 2
        rect(c, t.LAYER.TopVia1drawing, sx - h, y + vcc_y - h, sx + h, y + vcc_y + h)
        if r >= DEC_SLICE0:
            for j in range(n):
                x = menand.ADDR_X[j][0 if dec_line(j, r - DEC_SLICE0)[-1] == "T" else 1]
                via(c, 3, x, y + menand.TAP_Y[j])


def build_dec(out: Path, slices: tuple[str, ...] = DEC_SLICES) -> list[Path]:
    out.mkdir(parents=True, exist_ok=True)
    files = []
    for sl in slices:
        name, grid = f"gd_abut_dec_{sl[3:]}", dec_grid(sl)
        labels = dec_labels(grid)
        write_gds(tile_layout(name, grid, labels, draw=functools.partial(dec_draw, slice_=sl)), out / f"{name}.gds")
        (out / f"{name}.cdl").write_text(tile_netlist(name, grid, dec_net, [lb[0] for lb in labels]))
        files += [out / f"{name}.gds", out / f"{name}.cdl"]
    return files


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(description=__doc__)
    ap.add_argument("--out", type=Path, default=Path("build/abut"))
    for p in build(ap.parse_args(argv).out):
        print(p)
    return 0



# --- column periphery: bit columns | gd_edge_col | gd_precharge | gd_colmux4 --------
def col_grid(muxes: int = 2, rows: int = 2) -> list[list[str]]:
    """A column stack, bottom row first: gd_colmux4 x muxes, gd_precharge per column, the
    column end, `rows` bit rows (via/blank checkerboard) and the top column end. Every row is
    4 x muxes columns wide; the precharge row and the mux row also abut in x."""
    n = 4 * muxes
    body = [_bits(r, n) for r in range(rows)]
    return [["gd_colmux4"] * muxes, ["gd_precharge"] * n, ["gd_edge_col"] * n, *body, ["gd_edge_col"] * n]


COL_ROWS = 3  # rows below the first bit row: mux, precharge, column end


def col_net(cell: str, pin: str, r: int, col: int) -> str:
    if cell == "gd_colmux4":
        if pin.startswith("BL"):
            return f"BL{4 * col + int(pin[2:])}"
        if pin == "DL":
            return f"DL{col}"
        if pin == "VDD":
            return "VDD_MUX"
        return pin
    if pin == "BL":
        return f"BL{col}"
    if cell == "gd_precharge" and pin == "VDD":
        return "VDD_PCH"
    if cell in BIT and pin in ("WL", "VDD"):
        return f"{pin}{'_R' if pin == 'VDD' else ''}{r - COL_ROWS}"
    return pin


def col_labels(grid: list[list[str]]) -> list:
    """Top-level ports: every net the stack brings out (the VDD rails of the mux row, the
    precharge row and each bit row are separate here: no strap joins them in this test)."""
    from guidedot.cells import colmux, precharge

    rh = t.ROW_PITCH
    y_pch, y_bits = rh, 2 * rh + t.HALF_ROW
    nb = len(grid) - COL_ROWS - 1
    labels = [(f"SEL{i}", 3, 0.5, y) for i, y in enumerate(colmux.SEL_Y)]
    labels += [(f"DL{m}", 2, m * colmux.W + colmux.DL_X, 0.2) for m in range(len(grid[0]))]
    labels += [("VDD_MUX", 1, 0.5, t.VDD_Y), ("PCHB", 3, 0.5, y_pch + precharge.PCHB_Y),
               ("VDD_PCH", 1, 0.5, y_pch + t.VDD_Y)]
    for k in range(nb):
        labels += [(f"WL{k}", 3, 0.5, y_bits + k * rh + t.WL_Y), (f"VDD_R{k}", 1, 0.5, y_bits + k * rh + t.VDD_Y)]
    top = y_bits + nb * rh
    labels += [(f"BL{c}", 2, c * t.COL_PITCH + t.BL_X, top + t.HALF_ROW / 2) for c in range(len(grid[-1]))]
    labels.append(("VSS", 1, 0.5, 0.0))
    return labels


def build_col(out: Path) -> list[Path]:
    grid = col_grid()
    labels = col_labels(grid)
    write_gds(tile_layout("gd_abut_col", grid, labels), out / "gd_abut_col.gds")
    (out / "gd_abut_col.cdl").write_text(tile_netlist("gd_abut_col", grid, col_net, [lb[0] for lb in labels]))
    return [out / "gd_abut_col.gds", out / "gd_abut_col.cdl"]


# --- column stack with the sense amp and output latch ------------------------------
# gd_outlatch | gd_senseamp | gd_colmux4 | gd_precharge | gd_edge_col | bits | gd_edge_col.
# By abutment: the sense amp's Q / QB Metal5 spines meet the latch's S / R spines, and the amps
# share their SAE and REF Metal3 lines. gd_colmux4 (NMOS) leaves DL at its bottom edge on Metal2
# at colmux.DL_X, beside the sense amp's DL spine (senseamp.DL_X): one short route drawn in the
# array cell joins them (Via2..Via4 on the mux's DL exit, Metal5 over to the spine's end).
# gd_colmux4p's DL spine meets the sense amp's by abutment (gd_abut_colsa_p, no routes).
COLSA_ROWS = 5  # rows below the first bit row: latch, sense amp, mux, precharge, column end
M5W = 0.20


def colsa_grid(muxes: int = 2, rows: int = 2) -> list[list[str]]:
    return [["gd_outlatch"] * muxes, ["gd_senseamp"] * muxes, *col_grid(muxes, rows)]


def colsa_net(cell: str, pin: str, r: int, col: int) -> str:
    if cell == "gd_outlatch":
        return {"S": f"Q{col}", "R": f"QB{col}", "DOUT": f"DOUT{col}", "VDD": "VDD_OL"}.get(pin, pin)
    if cell == "gd_senseamp":
        return {"DL": f"DL{col}", "Q": f"Q{col}", "QB": f"QB{col}", "VDD": "VDD_SA"}.get(pin, pin)
    net = col_net(cell, pin, r - 2, col)
    if cell in BIT and pin in ("WL", "VDD"):
        return f"{pin}{'_R' if pin == 'VDD' else ''}{r - COLSA_ROWS}"
    return net


def _stack(c, lo: int, hi: int, x: float, y: float) -> None:
    """Vias Metal lo .. Metal hi at (x, y), vertical 0.26 x 0.56 landings on lo+1 .. hi-1."""
    from guidedot.draw import via_stack

    from guidedot.draw import rect

    via_stack(c, lo, hi, x, y, pad=(0.26, 0.56))
    if lo >= 2:
        rect(c, t.METALS[lo][0], x - 0.13, y - 0.28, x + 0.13, y + 0.28)
    if hi == 5:
        rect(c, t.METAL5, x - 0.13, y - 0.28, x + 0.13, y + 0.28)


def _m5(c, pts: list[tuple[float, float]]) -> None:
    """Metal5 path through the points (Manhattan segments)."""
    from guidedot.draw import rect

    h = M5W / 2
    for (xa, ya), (xb, yb) in zip(pts, pts[1:]):
        rect(c, t.METAL5, min(xa, xb) - h, min(ya, yb) - h, max(xa, xb) + h, max(ya, yb) + h)


DL_MUX_Y = 0.35         # gd_colmux4: the DL exit's Via2 (under its Metal3 pin pad)


def colsa_routes(c, muxes: int) -> None:
    """gd_colmux4's DL exit -> the sense amp's DL spine at its top edge, on Metal5."""
    from guidedot.cells import colmux, senseamp as sa

    hs = sa.H
    for m in range(muxes):
        x0 = m * sa.W
        mx, my = x0 + colmux.DL_X, 2 * hs + DL_MUX_Y
        _stack(c, 2, 5, mx, my)
        _m5(c, [(mx, my), (x0 + sa.DL_X, my), (x0 + sa.DL_X, 2 * hs)])


def sa_row_labels(y_ol: float = 0.0) -> list:
    """Ports of the sense-amp and latch rows at their left end: SAE and REF on their lines,
    the two rows' VDD (no strap joins the rows here)."""
    from guidedot.cells import senseamp as sa

    hs = y_ol + sa.H
    return [("SAE", 3, 0.5, hs + sa.SAE_Y), ("REF", 3, 0.5, hs + sa.REF_Y),
            ("VDD_SA", 1, 0.5, hs + t.HALF_ROW), ("VDD_OL", 1, 0.5, y_ol + t.HALF_ROW)]


def colsa_labels(grid: list[list[str]]) -> list:
    from guidedot.cells import outlatch as ol, senseamp as sa

    hs = sa.H
    labels = []
    for lb in col_labels(grid[2:]):
        text, metal, x, y = lb
        if text.startswith("DL"):
            continue  # internal now: mux DL -> sense amp DL
        labels.append((text, metal, x, y + 2 * hs))
    labels += [(f"DOUT{m}", 2, m * sa.W + ol.DOUT_X, ol.DOUT_LABEL_Y) for m in range(len(grid[0]))]
    return labels + sa_row_labels()


def _build_stack(out: Path, name: str, grid, labels, routes, net) -> list[Path]:
    out.mkdir(parents=True, exist_ok=True)
    draw = functools.partial(routes, muxes=len(grid[0])) if routes else None
    c = tile_layout(name, grid, labels, draw=draw)
    write_gds(c, out / f"{name}.gds")
    (out / f"{name}.cdl").write_text(tile_netlist(name, grid, net, [lb[0] for lb in labels]))
    return [out / f"{name}.gds", out / f"{name}.cdl"]


def build_colsa(out: Path) -> list[Path]:
    grid = colsa_grid()
    return _build_stack(out, "gd_abut_colsa", grid, colsa_labels(grid), colsa_routes, colsa_net)



# --- column stack with the PMOS mux: gd_colmux4p in place of gd_colmux4 ------------
# gd_outlatch | gd_senseamp | gd_colmux4p | gd_precharge | gd_edge_col | bits | gd_edge_col,
# every join by abutment: mux DL -> sense amp DL (Metal5 spines at senseamp.DL_X), Q / QB ->
# latch S / R, SAE / REF lines amp to amp; nothing is drawn in the array cell.
def colsa_p_grid(muxes: int = 2, rows: int = 2) -> list[list[str]]:
    g = colsa_grid(muxes, rows)
    g[2] = ["gd_colmux4p"] * muxes
    return g


def colsa_p_net(cell: str, pin: str, r: int, col: int) -> str:
    if cell == "gd_colmux4p":
        if pin.startswith("BL"):
            return f"BL{4 * col + int(pin[2:])}"
        return {"DL": f"DL{col}", "PCHB": "PCHB_DL", "VDD": "VDD_MUX"}.get(pin, pin)
    return colsa_net(cell, pin, r, col)


def mux_p_labels(y_mux: float) -> list:
    """gd_colmux4p's shared lines at the row's left end: SELB0..3 and PCHB_DL (its DL precharge)."""
    from guidedot.cells import colmux_p as mp

    return [*((f"SELB{i}", 3, 0.5, y_mux + y) for i, y in enumerate(mp.SELB_Y)),
            ("PCHB_DL", 3, 0.5, y_mux + mp.PCHB_Y)]


def colsa_p_labels(grid: list[list[str]]) -> list:
    """Ports of the PMOS-mux stack: colsa_labels' set with SELB0..3 and PCHB_DL in place of SEL0..3."""
    from guidedot.cells import senseamp as sa

    labels = [lb for lb in colsa_labels(grid) if not lb[0].startswith("SEL")]
    return labels + mux_p_labels(2 * sa.H)


def build_colsa_p(out: Path) -> list[Path]:
    grid = colsa_p_grid()
    return _build_stack(out, "gd_abut_colsa_p", grid, colsa_p_labels(grid), None, colsa_p_net)



# --- the column periphery of a macro row, several mux groups wide -------------------------
# Groups of 4 bit columns with a tap column after the first TAP_AFTER groups, the last group the
# dummy (reference) column; bottom row first, each row as the macro abuts it:
#   latch row      gd_outlatch per data group; gd_colfill under the tap, gd_edge_sa under the dummy
#   sense-amp row  gd_senseamp per data group; gd_colfill under the tap; gd_sa_ref under the dummy
#                  (the dummy mux's DL becomes REF of every amp)
#   mux row        gd_colmux4p per group; gd_colfill7 under the tap
#   precharge row  gd_precharge per column; gd_tap under the tap (its WL track is PCHB's track)
#   column ends and bit rows as the array (gd_corner / gd_tap in the tap column).
# Every line (SAE, REF, SELB0..3, PCHB_DL, PCHB, WL) is labelled once at the left end, so LVS
# matches only if it passes every cell of its row.
COLPER_GROUPS, TAP_AFTER = 6, 3


def colper_grid(groups: int = COLPER_GROUPS, tap_after: int = TAP_AFTER, rows: int = 2) -> list[list[str]]:
    slots = [*(["g"] * tap_after), "t", *(["g"] * (groups - tap_after - 1)), "d"]
    by = {  # row -> (data group, tap, dummy group)
        "latch": (["gd_outlatch"], ["gd_colfill"], ["gd_edge_sa"] * 4),
        "sa": (["gd_senseamp"], ["gd_colfill"], ["gd_sa_ref"]),
        "mux": (["gd_colmux4p"], ["gd_colfill7"], ["gd_colmux4p"]),
        "pch": (["gd_precharge"] * 4, ["gd_tap"], ["gd_precharge"] * 4),
        "end": (["gd_edge_col"] * 4, ["gd_corner"], ["gd_edge_col"] * 4),
    }

    def row(kind: str, r: int | None = None) -> list[str]:
        out = []
        for s in slots:
            if kind == "bits":
                out += ["gd_tap"] if s == "t" else _bits(r, 4, len(out))
            else:
                out += by[kind]["gtd".index(s)]
        return out

    return [row("latch"), row("sa"), row("mux"), row("pch"), row("end"),
            *(row("bits", r) for r in range(rows)), row("end")]


def _slots(grid: list[list[str]]) -> list[list[int]]:
    """Column slot (x / COL_PITCH) of every grid entry."""
    out = []
    for row in grid:
        x, s = 0.0, []
        for n in row:
            s.append(round(x / t.COL_PITCH))
            x += cell_size(n)[0]
        out.append(s)
    return out


def colper_net(grid: list[list[str]]):
    """Net naming of colper_grid: nets by column slot (a group's nets by its first slot); the
    latch row's colfill lines, joined to nothing, by the first slot of each run of colfills."""
    slots = _slots(grid)
    dummy = slots[2][-1]
    run = {}
    for col, n in enumerate(grid[0]):
        run[col] = run[col - 1] if col and n == grid[0][col - 1] == "gd_colfill" else slots[0][col]
    nbits = len(grid) - 6

    def net(cell: str, pin: str, r: int, col: int) -> str:
        s = slots[r][col]
        if cell == "gd_outlatch":
            return {"S": f"Q{s}", "R": f"QB{s}", "DOUT": f"DOUT{s}", "VDD": "VDD_OL"}.get(pin, pin)
        if cell == "gd_senseamp":
            return {"DL": f"DL{s}", "Q": f"Q{s}", "QB": f"QB{s}", "VDD": "VDD_SA"}.get(pin, pin)
        if cell in ("gd_colfill", "gd_sa_ref", "gd_edge_sa"):
            if r == 0 and pin in ("SAE", "REF"):
                return f"{pin}_L{run[col]}"
            return {"VDD": "VDD_SA" if r == 1 else "VDD_OL"}.get(pin, pin)
        if cell == "gd_colmux4p":
            if pin.startswith("BL"):
                return f"BL{s + int(pin[2:])}"
            return {"DL": "REF" if s == dummy else f"DL{s}", "PCHB": "PCHB_DL", "VDD": "VDD_MUX"}.get(pin, pin)
        if cell == "gd_colfill7":
            return {"PCHB": "PCHB_DL", "VDD": "VDD_MUX"}.get(pin, pin)
        if pin == "BL":
            return f"BL{s}"
        if r == 3:                                     # precharge row (gd_precharge, gd_tap)
            return {"WL": "PCHB", "VDD": "VDD_PCH"}.get(pin, pin)
        if pin in ("WL", "VDD") and 5 <= r < 5 + nbits:
            return f"{pin}{'_R' if pin == 'VDD' else ''}{r - 5}"
        return pin

    return net


def colper_labels(grid: list[list[str]]) -> list:
    from guidedot.cells import outlatch as ol, precharge, senseamp as sa

    slots = _slots(grid)
    y_mux = 2 * sa.H
    y_pch = y_mux + t.ROW_PITCH
    y_bits = y_pch + t.ROW_PITCH + t.HALF_ROW
    nbits = len(grid) - 6
    labels = [("VSS", 1, 0.5, 0.0), *sa_row_labels(), *mux_p_labels(y_mux), ("VDD_MUX", 1, 0.5, y_mux + t.VDD_Y),
              ("PCHB", 3, 0.5, y_pch + precharge.PCHB_Y), ("VDD_PCH", 1, 0.5, y_pch + t.VDD_Y)]
    labels += [(f"DOUT{s}", 2, s * t.COL_PITCH + ol.DOUT_X, ol.DOUT_LABEL_Y)
               for s, n in zip(slots[0], grid[0]) if n == "gd_outlatch"]
    for k in range(nbits):
        labels += [(f"WL{k}", 3, 0.5, y_bits + k * t.ROW_PITCH + t.WL_Y),
                   (f"VDD_R{k}", 1, 0.5, y_bits + k * t.ROW_PITCH + t.VDD_Y)]
    top = y_bits + nbits * t.ROW_PITCH
    labels += [(f"BL{s}", 2, s * t.COL_PITCH + t.BL_X, top + t.HALF_ROW / 2)
               for s, n in zip(slots[-1], grid[-1]) if n == "gd_edge_col"]
    return labels


def build_colper(out: Path) -> list[Path]:
    grid = colper_grid()
    return _build_stack(out, "gd_abut_colper", grid, colper_labels(grid), None, colper_net(grid))



# --- half-row bit rows: two wordlines per ROW_PITCH row ------------------------------
HALF_BIT = ("gd_rombit2_via", "gd_rombit2_blank")


def half_row(k: int, cells: list[str]) -> list[str]:
    """Half row k from the bottom: the upper row of each pair mirrored (MX)."""
    return [f"{n}{':MX' if k % 2 else ''}" for n in cells]


def _half_bits(k: int, n: int, c0: int = 0) -> list[str]:
    return [HALF_BIT[(k + c0 + i) % 2] for i in range(n)]


def half_grid(pairs: int = 4, half: int = 4) -> list[list[str]]:
    """gd_precharge row (gd_tap under the gd_tap2 column, its Metal3 carrying PCHB), 2 x pairs
    half rows of 2 x half bit columns split by gd_tap2 between gd_edge_row2, column ends on top.
    The lowest half row's VSS rail is the precharge row's top rail."""
    pch = ["gd_edge_row", *["gd_precharge"] * half, "gd_tap", *["gd_precharge"] * half, "gd_edge_row"]
    body = [half_row(k, ["gd_edge_row2", *_half_bits(k, half), "gd_tap2", *_half_bits(k, half, half), "gd_edge_row2"])
            for k in range(2 * pairs)]
    end = ["gd_corner", *["gd_edge_col"] * half, "gd_corner", *["gd_edge_col"] * half, "gd_corner"]
    return [pch, *body, end]


def half_net(cell: str, pin: str, r: int, col: int) -> str:
    if pin == "BL":
        return f"BL{col}"
    if r == 0 and pin in ("PCHB", "WL"):   # the tap passes PCHB on its wordline track
        return "PCHB"
    if pin == "WL":
        return f"WL{r - 1}"
    return pin


def half_wl_y(k: int) -> float:
    """Wordline centre of half row k, with the precharge row under half row 0."""
    return t.ROW_PITCH + k * t.HALF_ROW + (t.HALF_ROW - t.WL_Y if k % 2 else t.WL_Y)


def half_labels(grid: list[list[str]]) -> list:
    """Ports: wordlines on Metal3 and PCHB over the tap column, bitlines in the top column ends."""
    from guidedot.cells import precharge

    w = t.COL_PITCH
    tap_x = (grid[0].index("gd_tap") + 0.5) * w
    rows = len(grid) - 2
    top = t.ROW_PITCH + rows * t.HALF_ROW
    labels = [(f"WL{k}", 3, tap_x, half_wl_y(k)) for k in range(rows)]
    labels += [("PCHB", 3, tap_x, precharge.PCHB_Y)]
    labels += [(f"BL{col}", 2, col * w + t.BL_X, top + t.HALF_ROW / 2)
               for col, n in enumerate(grid[-1]) if n == "gd_edge_col"]
    labels += [("VSS", 1, w / 2, 0.0), ("VDD", 1, w / 2, t.VDD_Y)]
    return labels


@functools.cache   # gdsfactory keeps one cell per name
def half_mix(name: str = "gd_abut_half_mix", pairs: int = 2):
    """Half-row pairs (bits | gd_tap2 | bits) between ROW_PITCH cells: gd_edge_row, bits and gd_tap
    on the left, bits and gd_edge_row on the right; column ends under (mirrored) and over all.
    Each block is tiled alone (a grid row holds one height) and the blocks abut side by side."""
    import gdsfactory as gf

    def block(suffix: str, body: list[list[str]]):
        cells = [leaf(e)[0] for e in body[0]]
        end = ["gd_edge_col" if n in (*BIT, *HALF_BIT) else "gd_corner" for n in cells]
        return tile_layout(f"{name}_{suffix}", [half_row(1, end), *body, end]), sum(cell_size(n)[0] for n in cells)

    def full(cells: list[str]) -> list[list[str]]:
        return [[BIT[(r + i) % 2] if n in BIT else n for i, n in enumerate(cells)] for r in range(pairs)]

    blocks = [block("l", full(["gd_edge_row", *BIT, "gd_tap"])),
              block("h", [half_row(k, [*_half_bits(k, 2), "gd_tap2", *_half_bits(k, 2, 2)]) for k in range(2 * pairs)]),
              block("r", full(["gd_rombit_blank", "gd_edge_row"]))]
    c = gf.Component(name)
    x = 0.0
    for b, w in blocks:
        c.add_ref(b).dcplx_trans = kdb.DCplxTrans(1, 0, False, x, 0)
        x += w
    return c


def build_half(out: Path) -> list[Path]:
    out.mkdir(parents=True, exist_ok=True)
    grid = half_grid()
    labels = half_labels(grid)
    write_gds(tile_layout("gd_abut_half", grid, labels), out / "gd_abut_half.gds")
    (out / "gd_abut_half.cdl").write_text(tile_netlist("gd_abut_half", grid, half_net, [lb[0] for lb in labels]))
    write_gds(half_mix(), out / "gd_abut_half_mix.gds")
    return [out / "gd_abut_half.gds", out / "gd_abut_half.cdl", out / "gd_abut_half_mix.gds"]


# --- our row cells abutting the kit's standard cells --------------------------------
# gd_abut_std: each row cell in an island of sg13g2_stdcell cells: a flipped (MX) standard-cell
# row under it and an R0 row over it (sharing its VSS rails), and stacks of standard cells left
# and right of it in every CoreSite band (R0 / MX alternating, as the kit's rows), so every
# edge of ours touches a kit cell's tie, NWell and implant edges. Each cell appears once as
# drawn and once mirrored (MX). Checked by the kit DRC.
# Cells with an HBT (npn13G2) or Schottky section right of their CMOS section: kit cells abut
# them left and right, but no standard-cell row runs over or under the bipolar section (a kit
# cell's ties there break npnG2.c, its N+ / NWell npnG2.d.N_Activ / npnG2.d.NWell: 1.21 um to
# TRANS). gd_colmux4 has no NWell and its N+ sits 0.30 um from its side edges: a kit cell's
# NWell (0.24 um past its edge) beside it breaks NW.d (0.31), so one empty site stays between.
STD_ROW_CELLS = (*ME_SLICES, "gd_clamp", "gd_vgref", "gd_febias", "gd_nand4_cmos", "gd_wldrv_cmos",
                 "gd_wldrv_1", "gd_wldrv_2", "gd_wldrvclk_1", "gd_wldrvclk_2", "gd_senseamp", "gd_outlatch", "gd_precharge", "gd_colmux4", "gd_colmux4p",
                 "gd_sa_ref", "gd_colfill", "gd_colfill7",
                 "gd_rombit_via", "gd_rombit_blank", "gd_tap", "gd_edge_row")
STD_SIDE_SITES = {"gd_colmux4": 1}  # empty CoreSites kept beside the cell
STD_SIDE = (("sg13g2_inv_1", "sg13g2_fill_1"), ("sg13g2_decap_4",), ("sg13g2_tiehi",),
            ("sg13g2_fill_1", "sg13g2_inv_1"))  # 1.92 um stacks beside our cells, per band
STD_FILL = ("sg13g2_inv_1", "sg13g2_fill_1", "sg13g2_tiehi", "sg13g2_decap_4", "sg13g2_fill_2")
STD_SIDE_W = 1.92
BIPOLAR_CELLS = (*ME_SLICES, "gd_clamp", "gd_vgref")  # CMOS section left, HBTs / Schottky right
STD_ISLAND_GAP = 8.0


_STD: dict = {}  # kit cell name -> imported component (each imported once)


def _std(name: str):
    import gdsfactory as gf

    if name not in _STD:
        _STD[name] = gf.import_gds(t.STDCELL_GDS, cellname=name)
    return _STD[name]


def _std_width(name: str) -> float:
    return round(_std(name).dbbox(_std(name).kcl.layer(*t.PR_BOUNDARY_STD)).width(), 4)


def _std_row(c, names, x: float, y: float, flipped: bool) -> float:
    """Standard cells left to right from x on the row whose VSS rail is at y (R0: row above y,
    flipped: row below y, as the kit's MX rows). Returns the x after the last cell."""
    for n in names:
        c.add_ref(_std(n)).dcplx_trans = kdb.DCplxTrans(1, 0, flipped, x, y)
        x = round(x + _std_width(n), 4)
    return x


def _std_fill(width: float, k: int) -> list[str]:
    """Standard cells that fill `width` exactly: the STD_FILL cycle from k, then fill_1s."""
    names, w = [], 0.0
    for i in range(len(STD_FILL)):
        n = STD_FILL[(k + i) % len(STD_FILL)]
        if w + _std_width(n) <= width + 1e-6:
            names.append(n)
            w += _std_width(n)
    names += ["sg13g2_fill_1"] * round((width - w) / t.CORESITE_W)
    return names


def std_island(c, cell: str, y0: float, mirrored: bool, k: int) -> float:
    """One island at y0 (its bottom row's VSS rail); returns its top (top row's VDD rail).
    Over and under a bipolar section no standard-cell row is placed (see BIPOLAR_CELLS)."""
    from guidedot.cells import CELLS
    from guidedot.cells.menand import CMOS_W

    w, h = cell_size(cell)
    side = STD_SIDE_W + STD_SIDE_SITES.get(cell, 0) * t.CORESITE_W  # our cell's x
    total = w + 2 * side
    rows = side + CMOS_W if cell in BIPOLAR_CELLS else total
    _std_row(c, _std_fill(rows, k), 0.0, y0, flipped=True)
    c.add_ref(CELLS[cell]()).dcplx_trans = kdb.DCplxTrans(1, 0, mirrored, side, y0 + h if mirrored else y0)
    for b in range(round(h / t.CORESITE_H)):
        flipped = b % 2 == 1
        yb = y0 + (b + flipped) * t.CORESITE_H
        _std_row(c, STD_SIDE[(k + b) % len(STD_SIDE)], 0.0, yb, flipped)
        _std_row(c, STD_SIDE[(k + b + 1) % len(STD_SIDE)], total - STD_SIDE_W, yb, flipped)
    _std_row(c, _std_fill(rows, k + 2), 0.0, y0 + h, flipped=False)
    return y0 + h + t.CORESITE_H


_STD_BUILT: dict[str, tuple] = {}   # name -> (cells, component): gdsfactory keeps one cell per name


def build_std(out: Path, cells: tuple[str, ...] = STD_ROW_CELLS, name: str = "gd_abut_std") -> list[Path]:
    """The islands of `cells` in one top cell `name`, made once per process (a test module's
    fixture may run again in the same worker); another set of cells needs another name."""
    import gdsfactory as gf

    out.mkdir(parents=True, exist_ok=True)
    if name in _STD_BUILT:
        if _STD_BUILT[name][0] != tuple(cells):
            raise ValueError(f"{name} was built from other cells in this process")
        c = _STD_BUILT[name][1]
    else:
        c = gf.Component(name)
        y = t.CORESITE_H
        for k, cell in enumerate(cells):
            for mirrored in (False, True):
                y = std_island(c, cell, y, mirrored, k) + STD_ISLAND_GAP + t.CORESITE_H
        _STD_BUILT[name] = (tuple(cells), c)
    write_gds(c, out / f"{name}.gds")
    return [out / f"{name}.gds"]



# --- half-row clocked drivers: two wordlines per decoder row -------------------------------
# gd_abut_drvh_lvs: rows of gd_edge_row | gd_menand3 | driver column | a Metal3 stub of each
# wordline over gd_edge_row. The driver column holds per decoder row gd_wldrvclkh_0 in the lower
# half and gd_wldrvclkh_1 mirrored (MX) in the upper half. A tile.py grid row has one height, so
# the ME column (7.56 rows), the driver column (3.78 half rows) and the edge column are tiled
# apart and placed side by side in one cell, each closed by its column ends as me_grid closes
# the ME column. The netlist names per row the A inputs, DOT, VDD and the ME slice's Metal5 rails
# (nothing joins those between rows here); SE0, SE1 and VG have one label each: the spines must
# join the rows by abutment.
DRVH_SLICE = "gd_menand3"
DRVH = ("gd_wldrvclkh_0", "gd_wldrvclkh_1")
DRVH_ROWS = 3


def drvh_grids(upper: tuple[str, ...] = (DRVH[1],) * DRVH_ROWS) -> tuple[list[list[str]], ...]:
    """Grids of the ME column, the driver column and the edge column; upper[r] is the cell placed
    mirrored in row r's upper half."""
    from guidedot.cells.menand import CMOS_W

    cmos = round(CMOS_W / t.COL_PITCH)
    me_cols = 1 + round(cell_size(DRVH_SLICE)[0] / t.COL_PITCH)
    me = [["gd_corner"] * me_cols, *(["gd_edge_row", DRVH_SLICE] for _ in upper),
          ["gd_corner"] * (1 + cmos) + ["gd_edge_dec"] * (me_cols - 1 - cmos)]
    d = round(cell_size(DRVH[0])[0] / t.COL_PITCH)
    drv = [["gd_corner"] * d]
    for cell in upper:
        drv += [[DRVH[0]], [f"{cell}:MX"]]
    drv.append(["gd_corner"] * d)
    edge = [["gd_corner"], *(["gd_edge_row"] for _ in upper), ["gd_corner"]]
    return me, drv, edge


def drvh_net_me(cell: str, pin: str, r: int, col: int) -> str:
    if pin in ("VCC", "VB", "VDD", "DOT") or pin[0] == "A":
        return f"{pin}_{r - 1}"
    return pin   # VCL: the slices' spine joins the rows


def drvh_net_drv(cell: str, pin: str, r: int, col: int) -> str:
    row, half = divmod(r - 1, 2)
    if pin == "WL":
        return f"WL{half}_{row}"
    if pin in ("DOT", "VDD"):
        return f"{pin}_{row}"
    return pin   # SE0, SE1, VG, VSS: one net each


def drvh_xs() -> tuple[float, float, float]:
    """x of the driver column, of the edge column, and the array's width."""
    x_drv = t.COL_PITCH + cell_size(DRVH_SLICE)[0]
    x_edge = x_drv + cell_size(DRVH[0])[0]
    return x_drv, x_edge, x_edge + t.COL_PITCH


def drvh_labels(rows: int = DRVH_ROWS) -> list:
    from guidedot.cells import menand, wldrvh

    x_drv, x_edge, _ = drvh_xs()
    labels = []
    for r in range(rows):
        y = t.HALF_ROW + r * t.ROW_PITCH
        cy = menand.NPN_Y + sum(npn_collector_y()) / 2
        for name, ly in (("VCC", cy), ("VB", menand.VB_Y)):
            labels.append((f"{name}_{r}", 5, t.COL_PITCH + 0.5, y + ly))
        for i in range(3):
            gx = menand.INV_X0 + i * menand.INV_PITCH + menand.INV_PITCH / 2 + t.GAT_L / 2 - 0.15
            labels.append((f"A{i}_{r}", 1, t.COL_PITCH + gx, y + menand.PAD_Y))
        labels.append((f"DOT_{r}", 3, x_drv - 0.3, y + menand.DOT_Y))
        labels.append((f"VDD_{r}", 1, 0.5, y + t.VDD_Y))
        labels.append((f"WL0_{r}", 3, x_edge + t.COL_PITCH / 2, y + t.WL_Y))
        labels.append((f"WL1_{r}", 3, x_edge + t.COL_PITCH / 2, y + t.ROW_PITCH - t.WL_Y))
    for name, x in (("SE0", wldrvh.SE_X[0]), ("SE1", wldrvh.SE_X[1]), ("VG", wldrvh.VG_X)):
        labels.append((name, 4, x_drv + x, t.HALF_ROW + t.HALF_ROW / 2))
    labels.append(("VCL", 5, t.COL_PITCH + 0.5, t.HALF_ROW + menand.VCL_BAR_Y))
    labels.append(("VSS", 1, 0.5, t.HALF_ROW))
    return labels


def _drvh_parts(c, name: str, upper: tuple[str, ...]) -> None:
    """The three tiled columns side by side, and each wordline's Metal3 stub over the edge column."""
    from guidedot.draw import rect

    x = 0.0
    for part, grid in zip(("me", "drv", "edge"), drvh_grids(upper)):
        tile = tile_layout(f"{name}_{part}", grid)
        c.add_ref(tile).dcplx_trans = kdb.DCplxTrans(1, 0, False, x, 0)
        x += tile.dbbox(tile.kcl.layer(*t.PR_BOUNDARY)).width()
    _, x_edge, w = drvh_xs()
    for r in range(len(upper)):
        for wy in (t.WL_Y, t.ROW_PITCH - t.WL_Y):
            yc = t.HALF_ROW + r * t.ROW_PITCH + wy
            rect(c, t.METAL3, x_edge, yc - 0.15, w, yc + 0.15)


def drvh_layout(name: str = "gd_abut_drvh_lvs", upper: tuple[str, ...] = (DRVH[1],) * DRVH_ROWS):
    return tile_layout(name, [], drvh_labels(len(upper)), draw=functools.partial(_drvh_parts, name=name, upper=upper))


def drvh_netlist(name: str = "gd_abut_drvh_lvs", rows: int = DRVH_ROWS) -> str:
    """The intended netlist (always gd_wldrvclkh_1 in the upper halves)."""
    me, drv, edge = drvh_grids((DRVH[1],) * rows)
    edge_net = lambda cell, pin, r, col: f"VDD_{r - 1}" if pin == "VDD" else pin  # noqa: E731
    return tiles_netlist(name, [("M", me, drvh_net_me), ("D", drv, drvh_net_drv), ("E", edge, edge_net)],
                         [lb[0] for lb in drvh_labels(rows)])


def build_drvh(out: Path) -> list[Path]:
    out.mkdir(parents=True, exist_ok=True)
    write_gds(drvh_layout(), out / "gd_abut_drvh_lvs.gds")
    (out / "gd_abut_drvh_lvs.cdl").write_text(drvh_netlist())
    return [out / "gd_abut_drvh_lvs.gds", out / "gd_abut_drvh_lvs.cdl"]


if __name__ == "__main__":
    sys.exit(main())
