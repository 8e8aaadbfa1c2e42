"""Small drawing helpers shared by the leaf-cell generators (rectangles, contacts, rails)."""
from __future__ import annotations

import math

import gdsfactory as gf

from guidedot import tech as t


def snap(v: float) -> float:
    return round(round(v / t.GRID) * t.GRID, 4)


def rect(c: gf.Component, layer, x0: float, y0: float, x1: float, y1: float) -> None:
    x0, y0, x1, y1 = (snap(v) for v in (x0, y0, x1, y1))
    c.add_polygon([(x0, y0), (x1, y0), (x1, y1), (x0, y1)], layer=layer)


def cont(c: gf.Component, x: float, y: float) -> None:
    """One Cont centred at (x, y)."""
    h = t.CNT / 2
    rect(c, t.CONT, x - h, y - h, x + h, y + h)


def via(c: gf.Component, n: int, x: float, y: float) -> None:
    """One Via<n> (Metal n to Metal n+1) centred at (x, y)."""
    h = t.VIA_W / 2
    rect(c, t.VIAS[n], x - h, y - h, x + h, y + h)


def label(c: gf.Component, text: str, metal: int, x: float, y: float) -> None:
    """Pin label on the metal's text layer, which the kit LVS reads."""
    c.add_label(text, position=(snap(x), snap(y)), layer=t.METALS[metal][2])


def boundary(c: gf.Component, w: float, h: float) -> None:
    rect(c, t.PR_BOUNDARY, 0, 0, w, h)


def tie_contacts(c: gf.Component, x0: float, x1: float, y: float) -> None:
    """Contacts on a tie strip at the sg13g2_stdcell positions: centred on the half sites,
    x = 0.24 + 0.48 k from the cell origin, so a shared rail's contacts coincide with a kit
    cell's (or a cell of ours) across the rail instead of merging into bars (CntB.a1/CntB.b)."""
    h = t.CNT / 2 + t.CNT_ACT_ENC
    k = math.ceil((x0 + h - t.TIE_CNT_X0) / t.CORESITE_W - 1e-9)
    x = t.TIE_CNT_X0 + k * t.CORESITE_W
    while x + h <= x1 + 1e-9:
        cont(c, x, y)
        x += t.CORESITE_W


def nwell_band(c: gf.Component, x0: float, x1: float, y0: float, y1: float,
               left: bool = True, right: bool = True) -> None:
    """NWell band; at an open cell edge (left/right) it runs NW_EDGE_OVER past the edge as the
    kit cells' NWell does, so a neighbour's NWell merges with it and its NWell tie keeps NW.e."""
    rect(c, t.NWELL, x0 - (t.NW_EDGE_OVER if left else 0), y0, x1 + (t.NW_EDGE_OVER if right else 0), y1)


def psd_to_edge(x0: float, x1: float, w: float | None = None) -> tuple[float, float]:
    """x-range of a PMOS pSD near a cell edge: a kit cell's PMOS pSD reaches PSD_EDGE_OVER past
    its edge into ours, so ours must either meet it (run to the edge, the same overhang) or stay
    pSD.b clear of it. w: the cell width (None: the right edge is not checked)."""
    clear = t.PSD_S + t.PSD_EDGE_OVER
    if 0 < x0 < clear:
        x0 = -t.PSD_EDGE_OVER
    if w is not None and w - clear < x1 < w:
        x1 = w + t.PSD_EDGE_OVER
    return x0, x1


def rail(c: gf.Component, w: float, y: float, tie: str | None, x0: float = 0.0,
         left: bool = True, right: bool = True) -> None:
    """Metal1 rail centred on y from x0 to w; tie='p' (substrate) or 'n' (NWell) under it.

    At an open cell edge (left/right True) the tie runs to the edge as sg13g2_stdcell ties do,
    with pSD PSD_EDGE_OVER past it, so an abutted kit cell or cell of ours continues the same
    strip (no Act.b / pSD.b gap). Where the tie ends inside a cell (a bipolar section beside
    it) it stays inset: pSD.c for substrate ties, NW.e for NWell ties.
    """
    r = t.RAIL_W / 2
    rect(c, t.METAL1, x0, y - r, w, y + r)
    if tie is None:
        return
    a = t.TIE_ACT_W / 2
    inset = t.PSD_ENC if tie == "p" else t.NW_INSET_NTAP
    ax0, ax1 = x0 + (0 if left else inset), w - (0 if right else inset)
    rect(c, t.ACTIV, ax0, y - a, ax1, y + a)
    if tie == "p":
        ov = t.PSD_EDGE_OVER
        # pSD.c1: 0.03 across the rail
        rect(c, t.PSD, x0 - (ov if left else 0), y - a - 0.03, w + (ov if right else 0), y + a + 0.03)
    tie_contacts(c, ax0, ax1, y)


def row_frame(c: gf.Component, w: float, nwell: bool = True) -> None:
    """Rails and ties every row cell carries: VSS (substrate tie) at y=0 and y=ROW_PITCH,
    VDD (NWell tie) at mid-height inside the NWell band that spans the full cell width.
    Ties, pSD and NWell follow the sg13g2_stdcell edge convention (see rail, nwell_band)."""
    rail(c, w, 0.0, "p")
    rail(c, w, t.ROW_PITCH, "p")
    if nwell:
        nwell_band(c, 0, w, t.NWELL_LO, t.NWELL_HI)
    rail(c, w, t.VDD_Y, "n" if nwell else None)
    boundary(c, w, t.ROW_PITCH)
    # both VSS rails are labelled so each is a pin shape in the LEF (a block's PDN may strap either)
    label(c, "VSS", 1, w / 2, 0.0)
    label(c, "VSS", 1, w / 2, t.ROW_PITCH)
    label(c, "VDD", 1, w / 2, t.VDD_Y)


def half_frame(c: gf.Component, w: float) -> None:
    """Rails and ties of a half-row cell (one CoreSite row, HALF_ROW tall): VSS (substrate tie)
    at y=0, VDD (NWell tie) on the top edge, and the NWell band of row_frame, which runs past the
    top edge into the mirrored cell above. A cell in R0 with the same cell in MX above it makes
    exactly the rails, ties and NWell band of row_frame."""
    rail(c, w, 0.0, "p")
    nwell_band(c, 0, w, t.NWELL_LO, t.NWELL_HI)
    rail(c, w, t.HALF_ROW, "n")
    boundary(c, w, t.HALF_ROW)
    label(c, "VSS", 1, w / 2, 0.0)
    label(c, "VDD", 1, w / 2, t.HALF_ROW)


def via_stack(c: gf.Component, lo: int, hi: int, x: float, y: float, pad: tuple[float, float] = (0.56, 0.26)) -> None:
    """Vias from Metal lo up to Metal hi at (x, y), with landing pads on the metals between
    (pad: width, height; 0.56 x 0.26 meets Mn.d and the Vn.c1 end cap)."""
    for n in range(lo, hi):
        via(c, n, x, y)
    for m in range(lo + 1, hi):
        rect(c, t.METALS[m][0], x - pad[0] / 2, y - pad[1] / 2, x + pad[0] / 2, y + pad[1] / 2)


def write_gds(c: gf.Component, path) -> None:
    """Write c and the cells it calls to path, the same bytes for the same layout whatever the
    process drew before: gdsfactory writes cells (and so their bytes) in the order the process
    made them, so results kept by the digest of a GDS (an extraction) were made again per test
    worker. Here cells go out by name, layers by number, shapes and instances sorted, no
    timestamp and no context record."""
    import klayout.db as kdb

    src, top = c.kdb_cell.layout(), c.kdb_cell
    cells = [src.cell(i) for i in top.called_cells()] + [top]
    names = [x.name for x in cells]
    twice = sorted({n for n in names if names.count(n) > 1})
    if twice:
        raise ValueError(f"{c.name}: cells named alike ({', '.join(twice)}): no one order to write them in")
    dst = kdb.Layout()
    dst.dbu = src.dbu
    new = {n: dst.create_cell(n) for n in sorted(names)}
    index = {x.cell_index(): new[x.name].cell_index() for x in cells}
    infos = sorted((src.get_info(i).layer, src.get_info(i).datatype, src.get_info(i).name, i) for i in src.layer_indexes())
    layers = {i: dst.layer(src.get_info(i)) for *_, i in infos}

    def props(pid: int) -> int:
        return dst.properties_id(src.properties(pid)) if pid else 0

    for x in cells:
        y = new[x.name]
        for li, lo in layers.items():
            objs = []
            for s in x.shapes(li).each():
                if s.is_box():
                    o = s.box
                elif s.is_polygon() or s.is_simple_polygon():
                    o = s.polygon
                elif s.is_path():
                    o = s.path
                elif s.is_text():
                    o = s.text
                else:
                    raise ValueError(f"{c.name}/{x.name}: a shape GDS cannot hold ({s})")
                objs.append((str(o), props(s.prop_id), o))
            objs.sort(key=lambda e: e[:2])
            shapes = y.shapes(lo)
            for _, pid, o in objs:
                shapes.insert(o, pid) if pid else shapes.insert(o)
        insts = []
        for inst in x.each_inst():
            a = inst.cell_inst.dup()
            a.cell_index = index[inst.cell_index]
            insts.append((str(a), props(inst.prop_id), a))
        insts.sort(key=lambda e: e[:2])
        for _, pid, a in insts:
            y.insert(a, pid) if pid else y.insert(a)
    opt = kdb.SaveLayoutOptions()
    opt.format = "GDS2"
    opt.gds2_write_timestamps = False
    opt.write_context_info = False
    dst.write(str(path), opt)
