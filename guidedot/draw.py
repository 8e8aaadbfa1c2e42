"""Small drawing helpers shared by the leaf-cell generators (rectangles, contacts, rails)."""
from __future__ import annotations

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
    """Contacts on a tie strip at 0.48 pitch (so abutted cells keep the pitch)."""
    x = x0 + t.CNT_ACT_ENC + t.CNT / 2
    while x + t.CNT / 2 + t.CNT_ACT_ENC <= x1 + 1e-9:
        cont(c, x, y)
        x += t.TRACK_V


def rail(c: gf.Component, w: float, y: float, tie: str | None, x0: float = 0.0) -> None:
    """Metal1 rail centred on y from x0 to w; tie='p' (substrate) or 'n' (NWell) under it.

    Tie Activ is inset from the cell edge so that a lone cell is clean (pSD.c, NW.e) and
    abutted cells keep Act.b between their ties.
    """
    r = t.RAIL_W / 2
    rect(c, t.METAL1, x0, y - r, w, y + r)
    if tie is None:
        return
    a = t.TIE_ACT_W / 2
    inset = t.PSD_ENC if tie == "p" else t.NW_INSET_NTAP
    rect(c, t.ACTIV, x0 + inset, y - a, w - inset, y + a)
    if tie == "p":
        rect(c, t.PSD, x0, y - a - 0.03, w, y + a + 0.03)  # pSD.c1: 0.03 across the rail
    tie_contacts(c, x0 + inset, w - inset, y)


def row_frame(c: gf.Component, w: float, nwell: bool = True) -> None:
    """Rails and ties every row cell carries: VSS (substrate tie) at y=0 and y=ROW_PITCH,
    VDD (NWell tie) at mid-height inside the NWell band that spans the full cell width."""
    rail(c, w, 0.0, "p")
    rail(c, w, t.ROW_PITCH, "p")
    if nwell:
        rect(c, t.NWELL, 0, t.NWELL_LO, w, t.NWELL_HI)
    rail(c, w, t.VDD_Y, "n" if nwell else None)
    boundary(c, w, t.ROW_PITCH)
    label(c, "VSS", 1, w / 2, 0.0)
    label(c, "VDD", 1, w / 2, t.VDD_Y)


def via_stack(c: gf.Component, lo: int, hi: int, x: float, y: float, pad: tuple[float, float] = (0.56, 0.26)) -> None:
    """Vias from Metal lo up to Metal hi at (x, y), with landing pads on the metals between
    (pad: width, height; 0.56 x 0.26 meets Mn.d and the Vn.c1 end cap)."""
    for n in range(lo, hi):
        via(c, n, x, y)
    for m in range(lo + 1, hi):
        rect(c, t.METALS[m][0], x - pad[0] / 2, y - pad[1] / 2, x + pad[0] / 2, y + pad[1] / 2)
