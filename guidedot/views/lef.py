"""Abstract (LEF 5.8) views of the leaf cells: views/lef/<cell>.lef from build/gds/<cell>.gds.

A pin's PORT is the merged drawn metal under its label (draw.label puts labels on the metal's text
layer) and all metal joined to it through Via1..Via4 / TopVia1 in the cell (the same net: a router
may reach the pin on any of it, and metal of the pin's own net left as OBS would block the pin,
e.g. the Metal2 over gd_febias EN's Metal1 pad). Every other shape on Metal1..Metal5 / TopMetal1
becomes OBS, device PCell metal included (read through the hierarchy), and every via cut of the
cell is OBS on its cut layer (a routed via dropped on or beside a cell's cut would merge into an
odd-sized cut or break cut spacing: V4.a, M5.c1 in the block). Directions come from the CDL's *.PININFO. Output is byte-stable:
integer database units, sorted shapes, pins in PININFO order.
"""
from __future__ import annotations

import argparse
import re
import sys
import time
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from guidedot import tech as t

ROOT = Path(__file__).resolve().parents[2]
TECH_LEF = t.PDK_ROOT / "libs.ref" / "sg13g2_stdcell" / "lef" / "sg13g2_tech.lef"
SITE = "CoreSite"

# LEF layer name -> (drawing, text) layer of the kit; the text layer is where draw.label puts pins.
# TopMetal1 is not in tech.METALS (no cell draws it yet) but is read so that a future strap is
# never left out of OBS. tech.LAYER is ihp-gdsfactory's map, so no layer number is written here.
LEF_METALS: dict[str, tuple] = {f"Metal{n}": (d, txt) for n, (d, _pin, txt) in t.METALS.items()}
LEF_METALS["TopMetal1"] = (t.LAYER.TopMetal1drawing, t.LAYER.TopMetal1text)
# LEF cut layer -> (drawing layer, metal below, metal above)
LEF_CUTS: dict[str, tuple] = {f"Via{n}": (v, f"Metal{n}", f"Metal{n + 1}") for n, v in t.VIAS.items()}
LEF_CUTS["TopVia1"] = (t.LAYER.TopVia1drawing, "Metal5", "TopMetal1")
# kit (tech LEF) layer order for writing geometry: Metal1 Via1 Metal2 ... Metal5 TopVia1 TopMetal1
LEF_ORDER = [name for pair in zip(LEF_METALS, [*LEF_CUTS, None]) for name in pair if name]

DIRECTION = {"I": "INPUT", "O": "OUTPUT", "B": "INOUT"}
# VCC is the read path's collector supply: a supply net of its own, kept apart from VDD.
POWER, GROUND = {"VDD", "VCC"}, {"VSS"}
# Bias and clamp levels of the read path (and the bias generator's reference current) are analog
# nodes: USE ANALOG keeps them as ordinary pins with their own nets in OpenROAD (odb sigType
# ANALOG is not a supply, so global_connect and the PDN leave them alone and the router treats
# them like signals), where POWER/GROUND would make them supply nets to be tied to a grid.
ANALOG = {"VB", "VG", "VCL", "IREF"}


def pin_use(name: str) -> str:
    if name in POWER:
        return "POWER"
    if name in GROUND:
        return "GROUND"
    return "ANALOG" if name in ANALOG else "SIGNAL"


def pininfo(cdl: Path) -> dict[str, str]:
    """Pin name -> LEF direction, in the CDL's *.PININFO order."""
    pins: dict[str, str] = {}
    for ln in cdl.read_text().splitlines():
        if ln.upper().startswith("*.PININFO"):
            for tok in ln.split()[1:]:
                name, _, d = tok.rpartition(":")
                if d.upper() not in DIRECTION:
                    raise ValueError(f"{cdl}: pin {tok}: direction not one of I/O/B")
                pins[name] = DIRECTION[d.upper()]
    if not pins:
        raise ValueError(f"{cdl}: no *.PININFO line")
    return pins


@dataclass
class Track:
    direction: str  # HORIZONTAL or VERTICAL
    pitch: float
    offset: float


def tech_tracks(tech_lef: Path = TECH_LEF) -> dict[str, Track]:
    """Preferred direction, PITCH and OFFSET of each routing layer of the kit tech LEF."""
    tracks = {}
    for m in re.finditer(r"^LAYER\s+(\S+)\s*\n(.*?)^END\s+\1", tech_lef.read_text(), re.M | re.S):
        body = m.group(2)
        if not re.search(r"^\s*TYPE\s+ROUTING\s*;", body, re.M):
            continue
        get = lambda key: re.search(rf"^\s*{key}\s+(\S+)\s*;", body, re.M).group(1)  # noqa: E731
        tracks[m.group(1)] = Track(get("DIRECTION"), float(get("PITCH")), float(get("OFFSET")))
    return tracks


@dataclass
class Abstract:
    """What the LEF says about one cell, in database units."""
    name: str
    dbu: float
    size: db.Box
    pins: dict[str, str]                                   # name -> direction
    ports: dict[str, dict[str, db.Region]] = field(default_factory=dict)   # pin -> layer -> region
    labels: dict[str, list[tuple[str, db.Point]]] = field(default_factory=dict)  # pin -> (layer, point)
    obs: dict[str, db.Region] = field(default_factory=dict)


def _region(ly: db.Layout, cell: db.Cell, layer) -> db.Region:
    li = ly.find_layer(layer.layer, layer.datatype)
    return db.Region() if li is None else db.Region(cell.begin_shapes_rec(li)).merged()


def _join_through_vias(port: dict[str, db.Region], metal: dict[str, db.Region],
                       cuts: dict[str, db.Region]) -> None:
    """Grow the pin's metal (layer -> merged region, changed in place) by every metal polygon a
    via cut joins to it, until nothing more is added."""
    grown = True
    while grown:
        grown = False
        for cut, (_layer, lo, hi) in LEF_CUTS.items():
            for a, b in ((lo, hi), (hi, lo)):
                if a not in port:
                    continue
                joined = cuts[cut].interacting(port[a])
                more = metal[b].interacting(joined) - port.get(b, db.Region())
                if not more.is_empty():
                    port[b] = (port.get(b, db.Region()) + metal[b].interacting(joined)).merged()
                    grown = True
    for lname in port:
        port[lname].merge()


def _grid_multiple(v: int, unit: float, dbu: float) -> bool:
    u = round(unit / dbu)
    return v % u == 0


def _ports_under_labels(ab: Abstract, ly: db.Layout, cell: db.Cell, metal: dict[str, db.Region]) -> None:
    """Each label on a metal's text layer of the cell: the drawn polygon under it joins the pin's
    port on that layer; a label that names no pin, or has no metal under it, is an error."""
    for lname, (_drawing, text) in LEF_METALS.items():
        ti = ly.find_layer(text.layer, text.datatype)
        for sh in ([] if ti is None else cell.shapes(ti).each()):
            if not sh.is_text():
                continue
            name, p = sh.text_string, db.Point(sh.text.x, sh.text.y)
            if name not in ab.pins:
                raise ValueError(f"{ab.name}: label {name} on {lname} is not a *.PININFO pin")
            hit = [poly for poly in metal[lname].each() if poly.inside(p)]
            if not hit:
                raise ValueError(f"{ab.name}: label {name} at {p.to_dtype(ly.dbu)} has no {lname} under it")
            ab.ports.setdefault(name, {}).setdefault(lname, db.Region()).insert(hit)
            ab.labels.setdefault(name, []).append((lname, p))


def extract(cell: str, gds: Path, cdl: Path) -> Abstract:
    """Read the cell's GDS and CDL into an Abstract; any inconsistency raises ValueError."""
    ly = db.Layout()
    ly.read(str(gds))
    top = ly.cell(cell)
    if top is None:
        raise ValueError(f"{gds}: no cell {cell}")
    size = _region(ly, top, t.PR_BOUNDARY).bbox()
    if size.empty() or size.left != 0 or size.bottom != 0:
        raise ValueError(f"{cell}: PR boundary {size} must start at the origin")
    if not (_grid_multiple(size.width(), t.CORESITE_W, ly.dbu) and _grid_multiple(size.height(), t.CORESITE_H, ly.dbu)):
        raise ValueError(f"{cell}: size {size.width() * ly.dbu} x {size.height() * ly.dbu} is not on the "
                         f"{SITE} grid {t.CORESITE_W} x {t.CORESITE_H}")
    ab = Abstract(cell, ly.dbu, size, pininfo(cdl))
    metal = {lname: _region(ly, top, drawing) for lname, (drawing, _text) in LEF_METALS.items()}
    cuts = {cname: _region(ly, top, layer) for cname, (layer, _lo, _hi) in LEF_CUTS.items()}
    _ports_under_labels(ab, ly, top, metal)
    for name, port in ab.ports.items():
        _join_through_vias(port, metal, cuts)
    # one piece of metal in two pins is a short the LEF must not hide
    for lname in LEF_METALS:
        for a in ab.ports:
            for b in ab.ports:
                if a < b and lname in ab.ports[a] and lname in ab.ports[b] and not (ab.ports[a][lname] & ab.ports[b][lname]).is_empty():
                    raise ValueError(f"{cell}: pins {a} and {b} share {lname} metal")
    for lname in LEF_METALS:
        used = db.Region()
        for port in ab.ports.values():
            used += port.get(lname, db.Region())
        obs = metal[lname] - used.merged()
        if not obs.is_empty():
            ab.obs[lname] = obs
    for cname, region in cuts.items():
        if not region.is_empty():
            ab.obs[cname] = region
    missing = [p for p in ab.pins if p not in ab.ports]
    if missing:
        raise ValueError(f"{cell}: *.PININFO pins without a label on drawn metal: {missing}")
    return ab


def _num(v: int, dbu: float) -> str:
    s = f"{v * dbu:.4f}".rstrip("0").rstrip(".")
    return "0" if s in ("-0", "") else s


def rects(region: db.Region, lname: str, tracks: dict[str, Track]) -> list[db.Box]:
    """Deterministic rectangle decomposition: slabs along the layer's preferred direction
    (long strips a router can use), sorted."""
    mode = db.Polygon.TD_vtrapezoids if tracks.get(lname, Track("HORIZONTAL", 0, 0)).direction == "VERTICAL" \
        else db.Polygon.TD_htrapezoids
    out = []
    for poly in region.merged().each():
        if poly.is_box():
            out.append(poly.bbox())
            continue
        if not poly.is_rectilinear():
            raise ValueError(f"{lname}: non-Manhattan polygon {poly}")
        out.extend(p.bbox() for p in poly.decompose_trapezoids(mode))
    return sorted(out, key=lambda b: (b.left, b.bottom, b.right, b.top))


def _geometry(lines: list[str], layers: dict[str, db.Region], dbu: float, tracks: dict[str, Track], indent: str) -> None:
    for lname in LEF_ORDER:  # kit layer order
        if lname not in layers:
            continue
        lines.append(f"{indent}LAYER {lname} ;")
        for b in rects(layers[lname], lname, tracks):
            lines.append(f"{indent}  RECT {_num(b.left, dbu)} {_num(b.bottom, dbu)} {_num(b.right, dbu)} {_num(b.top, dbu)} ;")


def lef_text(ab: Abstract, tracks: dict[str, Track] | None = None) -> str:
    tracks = tech_tracks() if tracks is None else tracks
    d = ab.dbu
    # LEF has no per-pin comment that every reader keeps, so abutment-only pins are named up top
    abut = sorted(t.ABUTMENT_PINS.get(ab.name, ()))
    head = [f"# Abutment-only pins (joined by abutting the next cell on the column grid, never routed;",
            f"# not on routing tracks): {' '.join(abut)}"] if abut else []
    lines = [*head, "VERSION 5.8 ;", 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;', "",
             f"MACRO {ab.name}", "  CLASS CORE ;", "  ORIGIN 0 0 ;", f"  FOREIGN {ab.name} 0 0 ;",
             f"  SIZE {_num(ab.size.width(), d)} BY {_num(ab.size.height(), d)} ;", "  SYMMETRY X ;",
             f"  SITE {SITE} ;"]
    for name, direction in ab.pins.items():
        lines += [f"  PIN {name}", f"    DIRECTION {direction} ;", f"    USE {pin_use(name)} ;", "    PORT"]
        _geometry(lines, ab.ports[name], d, tracks, "      ")
        lines += ["    END", f"  END {name}"]
    if ab.obs:
        lines.append("  OBS")
        _geometry(lines, ab.obs, d, tracks, "    ")
        lines.append("  END")
    lines += [f"END {ab.name}", "", "END LIBRARY", ""]
    return "\n".join(lines)


def write_lef(cell: str, out_dir: Path, gds_dir: Path = ROOT / "build" / "gds",
              cdl_dir: Path = ROOT / "views" / "cdl") -> Path:
    text = lef_text(extract(cell, gds_dir / f"{cell}.gds", cdl_dir / f"{cell}.cdl"))
    out_dir.mkdir(parents=True, exist_ok=True)
    path = out_dir / f"{cell}.lef"
    path.write_text(text)
    return path


# --- the macro as a block ---------------------------------------------------------------------------
# Layers the macro's cells and wiring fill: blocked over the whole block but for the pins (a
# router crosses above on Metal5 where the macro draws nothing, on TopMetal1 beside the VCC strap,
# and on TopMetal2).
BLOCK_FULL_OBS = ("Metal1", "Metal2", "Metal3", "Metal4")
SPACING = {"Metal1": t.M1_S, **{f"Metal{n}": t.MN_S for n in (2, 3, 4, 5)}, "TopMetal1": t.TM1_W}


def _round_out(box: db.Box, px: int, py: int) -> db.Box:
    """The box grown to the next multiples of (px, py) database units on every side."""
    return db.Box(box.left // px * px, box.bottom // py * py, -(-box.right // px) * px, -(-box.top // py) * py)


def block_extract(top: str, gds: Path, cdl: Path, tracks: dict[str, Track] | None = None) -> Abstract:
    """A macro's GDS and CDL into an Abstract for a CLASS BLOCK LEF: the size is every shape's
    bounding box rounded out to the routing pitch (Metal2 across, Metal3 up); each pin is the
    drawn polygon under each of its labels; OBS covers BLOCK_FULL_OBS whole but for the pins
    (grown by the layer's spacing), and the macro's own shapes on the layers above."""
    tracks = tech_tracks() if tracks is None else tracks
    ly = db.Layout()
    ly.read(str(gds))
    cell = ly.cell(top)
    if cell is None:
        raise ValueError(f"{gds}: no cell {top}")
    dbu = ly.dbu
    every = cell.bbox()
    if every.empty():
        raise ValueError(f"{gds}: {top} has no shapes")
    size = _round_out(every, round(tracks["Metal2"].pitch / dbu), round(tracks["Metal3"].pitch / dbu))
    ab = Abstract(top, dbu, size, pininfo(cdl))
    metal = {lname: _region(ly, cell, drawing) for lname, (drawing, _text) in LEF_METALS.items()}
    _ports_under_labels(ab, ly, cell, metal)
    missing = [p for p in ab.pins if p not in ab.ports]
    if missing:
        raise ValueError(f"{top}: *.PININFO pins without a label on drawn metal: {missing}")
    for port in ab.ports.values():
        for lname in port:
            port[lname].merge()
    whole = db.Region(size)
    for lname in LEF_METALS:
        pins = db.Region()
        for port in ab.ports.values():
            pins += port.get(lname, db.Region())
        keep = pins.sized(round(SPACING[lname] / dbu))
        obs = (whole if lname in BLOCK_FULL_OBS else metal[lname]) - keep if lname in BLOCK_FULL_OBS \
            else metal[lname] - pins
        if not obs.is_empty():
            ab.obs[lname] = obs.merged()
    for cname, (layer, lo, hi) in LEF_CUTS.items():
        if lo in BLOCK_FULL_OBS and hi in BLOCK_FULL_OBS:
            continue                      # under blocked metal on both sides: no via can land there
        cuts = _region(ly, cell, layer)
        if not cuts.is_empty():
            ab.obs[cname] = cuts
    return ab


def block_lef_text(ab: Abstract, what: str, tracks: dict[str, Track] | None = None) -> str:
    """CLASS BLOCK LEF of a macro: the origin is the GDS's, the size box reaches below and left of
    it (ORIGIN), geometry in the GDS's coordinates."""
    tracks = tech_tracks() if tracks is None else tracks
    d = ab.dbu
    crossing = [m for m in LEF_ORDER if m.startswith(("Metal", "TopMetal")) and m not in BLOCK_FULL_OBS] + ["TopMetal2"]
    lines = [f"# {ab.name}: {what}",
             f"# Blocked over the whole block but for the pins: {', '.join(BLOCK_FULL_OBS)}. A router may "
             f"cross above on {', '.join(crossing)} (the first two where OBS leaves room).",
             "VERSION 5.8 ;", 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;', "",
             f"MACRO {ab.name}", "  CLASS BLOCK ;", f"  ORIGIN {_num(-ab.size.left, d)} {_num(-ab.size.bottom, d)} ;",
             f"  FOREIGN {ab.name} 0 0 ;",
             f"  SIZE {_num(ab.size.width(), d)} BY {_num(ab.size.height(), d)} ;", "  SYMMETRY X Y ;"]
    for name, direction in ab.pins.items():
        lines += [f"  PIN {name}", f"    DIRECTION {direction} ;", f"    USE {pin_use(name)} ;", "    PORT"]
        _geometry(lines, ab.ports[name], d, tracks, "      ")
        lines += ["    END", f"  END {name}"]
    if ab.obs:
        lines.append("  OBS")
        _geometry(lines, ab.obs, d, tracks, "    ")
        lines.append("  END")
    lines += [f"END {ab.name}", "", "END LIBRARY", ""]
    return "\n".join(lines)


def main(argv: list[str] | None = None) -> int:
    from guidedot.cells import CELLS

    ap = argparse.ArgumentParser(description=__doc__)
    ap.add_argument("cells", nargs="*", help="cell names (default: all)")
    ap.add_argument("--out", type=Path, default=ROOT / "views" / "lef")
    ap.add_argument("--gds", type=Path, default=ROOT / "build" / "gds")
    a = ap.parse_args(argv)
    unknown = [n for n in a.cells if n not in CELLS]
    if unknown:
        print(f"unknown cell(s): {' '.join(unknown)}", file=sys.stderr)
        return 2
    t0 = time.monotonic()
    names = a.cells or list(CELLS)
    for name in names:
        try:
            print(write_lef(name, a.out, a.gds))
        except ValueError as e:
            print(f"error: {e}", file=sys.stderr)
            return 1
    print(f"{len(names)} LEF views in {time.monotonic() - t0:.2f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
