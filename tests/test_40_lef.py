"""LEF views: committed = regenerated, pins and directions from the CDL, geometry on the
GDS's drawn metal, signal pins on the tech LEF's routing tracks, OpenROAD reads them, and damaged
copies are caught. The checks read the LEF text and the GDS themselves, not through guidedot.views.lef."""
from __future__ import annotations

import re
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db
import pytest

from guidedot.views import lef as L
from guidedot import tech as t
from guidedot.cells import CELLS

from conftest import CDL, ROOT

LEF_DIR = ROOT / "views" / "lef"
STDCELL_LEF = L.TECH_LEF.with_name("sg13g2_stdcell.lef")  # CoreSite is defined here, not in the tech LEF
SUPPLY_USE = {"VDD": "POWER", "VCC": "POWER", "VSS": "GROUND"}


# --- a small LEF reader (only what guidedot.views.lef writes) --------------------------------------
@dataclass
class Pin:
    direction: str = ""
    use: str = ""
    rects: list[tuple[str, db.DBox]] = field(default_factory=list)


@dataclass
class Macro:
    name: str
    size: tuple[float, float] = (0.0, 0.0)
    site: str = ""
    pins: dict[str, Pin] = field(default_factory=dict)
    obs: list[tuple[str, db.DBox]] = field(default_factory=list)


def read_lef(text: str) -> Macro:
    m = None
    pin = None
    in_obs = False
    layer = ""
    for ln in text.splitlines():
        w = ln.replace(";", " ").split()
        if not w:
            continue
        if w[0] == "MACRO":
            m = Macro(w[1])
        elif m is None:
            continue
        elif w[0] == "SIZE":
            m.size = (float(w[1]), float(w[3]))
        elif w[0] == "SITE":
            m.site = w[1]
        elif w[0] == "PIN":
            pin = m.pins.setdefault(w[1], Pin())
        elif w[0] == "DIRECTION" and pin:
            pin.direction = w[1]
        elif w[0] == "USE" and pin:
            pin.use = w[1]
        elif w[0] == "OBS":
            in_obs, pin = True, None
        elif w[0] == "LAYER":
            layer = w[1]
        elif w[0] == "RECT":
            box = db.DBox(*(float(v) for v in w[1:5]))
            (m.obs if in_obs else pin.rects).append((layer, box))
        elif w[0] == "END" and len(w) == 1 and in_obs:
            in_obs = False
        elif w[0] == "END" and len(w) > 1 and w[1] in m.pins:
            pin = None
    assert m is not None, "no MACRO"
    return m


# --- the GDS side, read independently ---------------------------------------------------------
# cut layer -> (drawing layer, metal below, metal above), from tech.py, not from guidedot.views.lef
CUTS = {f"Via{n}": (v, f"Metal{n}", f"Metal{n + 1}") for n, v in t.VIAS.items()}
CUTS["TopVia1"] = (t.LAYER.TopVia1drawing, "Metal5", "TopMetal1")


@dataclass
class Drawn:
    dbu: float
    metal: dict[str, db.Region]                            # LEF layer -> merged drawn metal
    labels: dict[str, list[tuple[str, db.Point]]]          # net -> [(LEF layer, point)]
    cuts: dict[str, db.Region] = field(default_factory=dict)  # cut layer -> drawn cuts

    def net(self, name: str) -> dict[str, db.Region]:
        """The metal of a labelled net: the polygons under its labels and every polygon a via
        cut joins to them (layer -> region)."""
        got = {l: db.Region([poly for poly in self.metal[l].each() if any(ll == l and poly.inside(p)
                                                                          for ll, p in self.labels.get(name, []))])
               for l in self.metal}
        size = -1
        while size != sum(r.count() for r in got.values()):
            size = sum(r.count() for r in got.values())
            for cut, (_layer, lo, hi) in CUTS.items():
                for a, b in ((lo, hi), (hi, lo)):
                    got[b] = (got[b] + self.metal[b].interacting(self.cuts[cut].interacting(got[a]))).merged()
        return got


def drawn(cell: str) -> Drawn:
    ly = db.Layout()
    ly.read(str(ROOT / "build" / "gds" / f"{cell}.gds"))
    top = ly.cell(cell)
    metal, labels, cuts = {}, {}, {}
    for lname, (dr, txt) in L.LEF_METALS.items():
        li = ly.find_layer(dr.layer, dr.datatype)
        metal[lname] = db.Region() if li is None else db.Region(top.begin_shapes_rec(li)).merged()
        ti = ly.find_layer(txt.layer, txt.datatype)
        for s in ([] if ti is None else top.shapes(ti).each()):
            if s.is_text():
                labels.setdefault(s.text_string, []).append((lname, db.Point(s.text.x, s.text.y)))
    for cname, (layer, _lo, _hi) in CUTS.items():
        li = ly.find_layer(layer.layer, layer.datatype)
        cuts[cname] = db.Region() if li is None else db.Region(top.begin_shapes_rec(li)).merged()
    return Drawn(ly.dbu, metal, labels, cuts)


def _region(rects: list[tuple[str, db.DBox]], layer: str, dbu: float) -> db.Region:
    return db.Region([b.to_itype(dbu) for l, b in rects if l == layer]).merged()


def geometry_problems(m: Macro, g: Drawn) -> list[str]:
    """Every pin rect lies on the drawn metal of its net (the shapes its labels mark and all metal
    joined to them through via cuts), all that metal is in the pin, every label point is covered,
    pins + OBS cover all drawn metal, and the OBS on each cut layer is exactly the drawn cuts."""
    bad = []
    for net, pin in m.pins.items():
        for lname, p in g.labels.get(net, []):
            pts = [b for l, b in pin.rects if l == lname and b.to_itype(g.dbu).contains(p)]
            if not pts:
                bad.append(f"{net}: label at {p.to_dtype(g.dbu)} on {lname} not inside a pin rect")
        mine = g.net(net)
        for lname in {l for l, _ in pin.rects} | {l for l, r in mine.items() if not r.is_empty()}:
            for l, b in pin.rects:
                if l == lname and not (db.Region(b.to_itype(g.dbu)) - mine[lname]).is_empty():
                    bad.append(f"{net}: {lname} rect {b} is not on the drawn metal of net {net}")
            if not (mine[lname] - _region(pin.rects, lname, g.dbu)).is_empty():
                bad.append(f"{net}: {lname} metal of net {net} not all in the pin")
    for lname, metal in g.metal.items():
        cover = _region(m.obs, lname, g.dbu)
        for pin in m.pins.values():
            cover += _region(pin.rects, lname, g.dbu)
        if not (metal ^ cover.merged()).is_empty():
            bad.append(f"{lname}: pins + OBS differ from the drawn metal")
    for cname, cuts in g.cuts.items():
        if not (cuts ^ _region(m.obs, cname, g.dbu)).is_empty():
            bad.append(f"{cname}: OBS differs from the drawn cuts")
    return bad


def pin_problems(m: Macro, cell: str) -> list[str]:
    """Every CDL pin, with its direction; supplies with their USE; nothing else."""
    want = L.pininfo(CDL / f"{cell}.cdl")
    bad = [f"{p}: missing" for p in want if p not in m.pins]
    bad += [f"{p}: not a CDL pin" for p in m.pins if p not in want]
    for name, pin in m.pins.items():
        if name in want and pin.direction != want[name]:
            bad.append(f"{name}: DIRECTION {pin.direction}, CDL says {want[name]}")
        if name in SUPPLY_USE and pin.use != SUPPLY_USE[name]:
            bad.append(f"{name}: USE {pin.use}, want {SUPPLY_USE[name]}")
        if name not in SUPPLY_USE and pin.use not in ("SIGNAL", "ANALOG"):
            bad.append(f"{name}: USE {pin.use} would join it to a supply net")
        if not pin.rects:
            bad.append(f"{name}: no PORT geometry")
    return bad


Labels = dict[str, list[tuple[str, db.Point]]]  # net -> [(LEF layer, label point in dbu)], Drawn.labels


def _on_track(poly: db.Polygon, tr: L.Track, dbu: float) -> bool:
    """A track of the layer's preferred direction runs through the shape's inside somewhere (its
    centre line, not only along the shape's edge)."""
    pitch, off = round(tr.pitch / dbu), round(tr.offset / dbu)
    b = poly.bbox()
    lo, hi = (b.bottom, b.top) if tr.direction == "HORIZONTAL" else (b.left, b.right)
    k0 = -((off - lo) // pitch)  # first track at or above lo
    for k in range(k0, (hi - off) // pitch + 1):
        c = off + k * pitch
        line = db.Box(b.left, c - 1, b.right, c + 1) if tr.direction == "HORIZONTAL" \
            else db.Box(c - 1, b.bottom, c + 1, b.top)
        if any(min(q.bbox().width(), q.bbox().height()) == 2 for q in (db.Region(poly) & db.Region(line)).each()):
            return True
    return False


def off_track(m: Macro, dbu: float, tracks: dict[str, L.Track], labels: Labels,
              abutment: frozenset[str] = frozenset()) -> list[str]:
    """Labelled signal pin shapes (the pin polygon under each of the net's labels) that no track
    crosses, and labels with no pin polygon under them. The metal a pin gains through vias is
    not judged: it is the cell's wiring, the labelled shape is the pin's guaranteed access.
    Pins named in `abutment` are joined by abutment, not routed: abutment_problems judges them."""
    bad = []
    for name, pin in m.pins.items():
        if pin.use in ("POWER", "GROUND") or name in abutment:
            continue
        if not labels.get(name):
            bad.append(f"{name}: no label in the layout, so no pin shape of it is judged")
            continue
        for lname, p in sorted(labels[name], key=lambda lp: (lp[0], lp[1].x, lp[1].y)):
            under = [poly for poly in _region(pin.rects, lname, dbu).each() if poly.inside(p)]
            if not under:
                bad.append(f"{name} {lname} no pin shape at label {p.to_dtype(dbu)}")
            bad += [f"{name} {lname} {poly.bbox().to_dtype(dbu)}" for poly in under
                    if not _on_track(poly, tracks[lname], dbu)]
    return bad


def abutment_problems(m: Macro, cell: str, dbu: float, labels: Labels) -> list[str]:
    """Abutment-only pins (tech.ABUTMENT_PINS): each a pin of the macro, and every shape of it on
    its labelled layer holds a Metal wire of minimum width (Mn.a) centred on the column grid
    (x = k * COL_PITCH + BL_X) from the bottom edge to the top edge, which the same wire of the
    cell above and below meets (the pads it reaches through vias on other layers are wiring)."""
    bad = []
    grid, bl_x, hw = round(t.COL_PITCH / dbu), round(t.BL_X / dbu), round(t.MN_W / dbu) // 2
    top = round(m.size[1] / dbu)
    for name in sorted(t.ABUTMENT_PINS.get(cell, ())):
        if name not in m.pins:
            bad.append(f"{name}: listed in tech.ABUTMENT_PINS but not a pin")
            continue
        if not labels.get(name):
            bad.append(f"{name}: no label in the layout, so no pin shape of it is judged")
            continue
        for lname in sorted({l for l, _ in labels[name]}):
            for poly in _region(m.pins[name].rects, lname, dbu).each():
                b = poly.bbox()
                k0 = -((bl_x - b.left) // grid)  # first grid line at or right of the shape's left edge
                spines = [db.Box(x - hw, 0, x + hw, top) for x in range(bl_x + k0 * grid, b.right + 1, grid)]
                if not any((db.Region(s) - db.Region(poly)).is_empty() for s in spines):
                    bad.append(f"{name} {lname} {b.to_dtype(dbu)}: no edge-to-edge wire on the column grid")
    return bad


# --- tests ------------------------------------------------------------------------------------
@pytest.fixture(scope="session")
def regenerated(gds, tmp_path_factory):
    out = tmp_path_factory.mktemp("lef")
    subprocess.run([str(ROOT / ".venv" / "bin" / "python"), "-m", "guidedot.views.lef", "--out", str(out),
                    "--gds", str(gds)], cwd=ROOT, check=True, capture_output=True)
    return out


@pytest.fixture(scope="session")
def tracks():
    return L.tech_tracks()


def _macro(cell: str) -> Macro:
    return read_lef((LEF_DIR / f"{cell}.lef").read_text())


@pytest.mark.parametrize("cell", CELLS)
def test_committed_lef_is_regenerated_byte_for_byte(regenerated, cell):
    assert (LEF_DIR / f"{cell}.lef").read_bytes() == (regenerated / f"{cell}.lef").read_bytes(), \
        f"views/lef/{cell}.lef is stale: run `make lef`"


@pytest.mark.parametrize("cell", CELLS)
def test_pins_directions_and_use_from_cdl(cell):
    assert pin_problems(_macro(cell), cell) == []


def _site() -> tuple[float, float]:
    m = re.search(r"^SITE\s+CoreSite\s*\n.*?SIZE\s+(\S+)\s+BY\s+(\S+)\s*;", STDCELL_LEF.read_text(), re.M | re.S)
    return float(m.group(1)), float(m.group(2))


@pytest.mark.parametrize("cell", CELLS)
def test_size_on_the_site_grid(cell):
    m = _macro(cell)
    sw, sh = _site()
    assert m.site == "CoreSite"
    for v, unit in zip(m.size, (sw, sh)):
        assert v > 0 and abs(v / unit - round(v / unit)) < 1e-6, f"{cell}: SIZE {m.size} not on {sw} x {sh}"


@pytest.mark.parametrize("cell", CELLS)
def test_pin_geometry_on_labelled_metal(gds, cell):
    assert geometry_problems(_macro(cell), drawn(cell)) == []


@pytest.mark.parametrize("cell", CELLS)
def test_signal_pins_on_routing_tracks(gds, tracks, cell):
    g = drawn(cell)
    assert off_track(_macro(cell), g.dbu, tracks, g.labels, t.ABUTMENT_PINS.get(cell, frozenset())) == []


@pytest.mark.parametrize("cell", sorted(t.ABUTMENT_PINS))
def test_abutment_pins_on_the_column_grid_edge_to_edge(gds, cell):
    g = drawn(cell)
    assert abutment_problems(_macro(cell), cell, g.dbu, g.labels) == []


def test_abutment_pins_named_in_the_lef_header():
    for cell, pins in t.ABUTMENT_PINS.items():
        head = (LEF_DIR / f"{cell}.lef").read_text().split("VERSION")[0]
        assert all(p in head.split() for p in pins), f"{cell}: header does not name {sorted(pins)}"


def rail_problems(m: Macro, dbu: float = 0.001) -> list[str]:
    """SITE CoreSite with SYMMETRY X: the cell is placed in CoreSite rows, R0 or flipped, so its
    Metal1 supply rails must be the rows' rails: on a row boundary y = k x site height, a rail
    (the pin's Metal1 covering a RAIL_W band across the cell) is VSS for even k and VDD for odd
    k, and the bottom edge carries VSS (a two-row cell: VSS | VDD | VSS; a one-row cell: VSS |
    VDD, flipped in the row above)."""
    sh = _site()[1]
    w = m.size[0]
    bad = []
    for k in range(round(m.size[1] / sh) + 1):
        y = k * sh
        band = db.Region(db.DBox(0, y - t.RAIL_W / 2, w, y + t.RAIL_W / 2).to_itype(dbu))
        on = [n for n in ("VSS", "VDD") if n in m.pins and (band - _region(m.pins[n].rects, "Metal1", dbu)).is_empty()]
        want = "VSS" if k % 2 == 0 else "VDD"
        if any(n != want for n in on):
            bad.append(f"y = {y:g}: {' '.join(on)} rail where the CoreSite rows put {want}")
        if k == 0 and "VSS" not in on:
            bad.append("no VSS rail on the bottom edge")
    return bad


@pytest.mark.parametrize("cell", CELLS)
def test_supply_rails_on_the_coresite_rows(cell):
    assert rail_problems(_macro(cell)) == []


def openroad_problems(lefs: list[Path], tmp_path: Path) -> list[str]:
    """OpenROAD's complaints about our macros after reading the kit LEFs and ours."""
    script = tmp_path / "read.tcl"
    script.write_text("".join(f"read_lef {p}\n" for p in [L.TECH_LEF, STDCELL_LEF, *lefs]) +
                      "foreach m [[ord::get_db] getLibs] { foreach c [$m getMasters] { puts \"MASTER [$c getName]\" } }\n")
    r = subprocess.run(["openroad", "-exit", "-no_init", str(script)], capture_output=True, text=True)
    log = r.stdout + r.stderr
    # the kit LEFs read without a warning, so every warning is about ours (ODB's messages about a
    # macro's geometry do not always name the macro)
    bad = [ln for ln in log.splitlines() if re.search(r"WARNING|ERROR", ln)]
    if r.returncode != 0:
        bad.append(f"openroad exit {r.returncode}")
    masters = set(re.findall(r"^MASTER (\S+)", log, re.M))
    bad += [f"{lef.stem}: no master read" for lef in lefs if lef.stem not in masters]
    return bad


def test_openroad_reads_every_lef(tmp_path):
    assert openroad_problems([LEF_DIR / f"{c}.lef" for c in CELLS], tmp_path) == []


# --- damaged copies: each fault is caught by the check made for it ----------------------------
def _first_rect(text: str, pin: str, layer: str = "Metal1") -> re.Match:
    """The first RECT of the pin on the layer."""
    start = text.index(f"  PIN {pin}\n")
    start = text.index(f"LAYER {layer} ;", start, text.index(f"  END {pin}\n"))
    return re.compile(r"RECT (\S+) (\S+) (\S+) (\S+) ;").search(text, start)


def _move_first_rect(text: str, pin: str, dx: float, layer: str = "Metal1") -> str:
    """Deliberate test bug: the first RECT of the pin on the layer shifted by dx um."""
    m = _first_rect(text, pin, layer)
    x0, y0, x1, y1 = (float(v) for v in m.groups())
    moved = f"RECT {x0 + dx:g} {y0:g} {x1 + dx:g} {y1:g} ;"
    return text[:m.start()] + moved + text[m.end():]


def _drop_pin(text: str, pin: str) -> str:
    """Deliberate test bug: the pin's PIN block removed from LEF text."""
    out, n = re.subn(rf"  PIN {pin}\n.*?  END {pin}\n", "", text, flags=re.S)
    assert n == 1
    return out


def _set_use(text: str, pin: str, use: str) -> str:
    """Deliberate test bug: the pin's USE set to `use` in LEF text."""
    out, n = re.subn(rf"(  PIN {pin}\n    DIRECTION \S+ ;\n    USE )\S+", rf"\g<1>{use}", text)
    assert n == 1
    return out


def test_damaged_pin_rect_moved_off_its_shape_is_caught(gds):
    """Deliberate test bug: pin A's first Metal1 rect moved 0.5 um in a copy of gd_nand4_cmos's LEF;
    geometry_problems must say it is not on the drawn metal."""
    text = (LEF_DIR / "gd_nand4_cmos.lef").read_text()
    g = drawn("gd_nand4_cmos")
    assert geometry_problems(read_lef(text), g) == []
    bad = geometry_problems(read_lef(_move_first_rect(text, "A", 0.5)), g)
    assert any(p.startswith("A:") and "not on the drawn metal" in p for p in bad), bad


def test_damaged_pin_without_its_joined_metal_is_caught(gds):
    """Deliberate test bug: in a copy of gd_febias's LEF, EN's Metal2 joined by Via1 to the labelled
    Metal1 pad written as OBS (the old writer's fault: the router found no access point to EN)."""
    text = (LEF_DIR / "gd_febias.lef").read_text()
    g = drawn("gd_febias")
    assert geometry_problems(read_lef(text), g) == []
    seg = text[text.index("  PIN EN\n"):text.index("  END EN\n")]
    m2 = re.search(r"      LAYER Metal2 ;\n(        RECT .*\n)+", seg)
    assert m2, seg
    moved = text.replace(seg, seg.replace(m2.group(0), ""))
    rects = "".join("    " + ln.strip() + "\n" for ln in m2.group(0).splitlines()[1:])
    moved = moved.replace("  OBS\n", "  OBS\n    LAYER Metal2 ;\n" + rects.replace("    RECT", "      RECT"), 1)
    bad = geometry_problems(read_lef(moved), g)
    assert any(p.startswith("EN: Metal2 metal of net EN not all in the pin") for p in bad), bad


def test_damaged_missing_cut_obstruction_is_caught(gds):
    """Deliberate test bug: one Via1 OBS rect removed from a copy of gd_febias's LEF;
    geometry_problems must say the OBS differs from the drawn cuts."""
    text = (LEF_DIR / "gd_febias.lef").read_text()
    bad_text = re.sub(r"(    LAYER Via1 ;\n)      RECT [^\n]*\n", r"\1", text, count=1)
    assert bad_text != text
    assert geometry_problems(read_lef(bad_text), drawn("gd_febias")) == ["Via1: OBS differs from the drawn cuts"]


def test_damaged_missing_pin_is_caught():
    """Deliberate test bug: pin VB removed from a copy of gd_menand2's LEF; pin_problems must name
    it missing."""
    bad = pin_problems(read_lef(_drop_pin((LEF_DIR / "gd_menand2.lef").read_text(), "VB")), "gd_menand2")
    assert bad == ["VB: missing"]


@pytest.mark.parametrize("pin, use", [("VCC", "SIGNAL"), ("VSS", "POWER"), ("VB", "POWER")])
def test_damaged_wrong_use_is_caught(pin, use):
    """Deliberate test bug: a pin's USE changed in a copy of gd_menand2's LEF (VCC SIGNAL, VSS
    POWER, VB POWER); pin_problems must name it."""
    bad = pin_problems(read_lef(_set_use((LEF_DIR / "gd_menand2.lef").read_text(), pin, use)), "gd_menand2")
    assert len(bad) == 1 and bad[0].startswith(f"{pin}: USE"), bad


def test_damaged_pin_off_track_is_caught(gds, tracks):
    """Deliberate test bug: a Metal3 wordline pin moved in a copy of gd_rombit_via's LEF by half a
    pitch; it leaves every Metal3 track."""
    text = (LEF_DIR / "gd_rombit_via.lef").read_text()
    labels = drawn("gd_rombit_via").labels
    m = _first_rect(text, "WL", "Metal3")
    x0, y0, x1, y1 = (float(v) for v in m.groups())
    wl = lambda bad: [p for p in bad if p.startswith("WL ")]  # noqa: E731  (BL is judged elsewhere)
    assert wl(off_track(read_lef(text), 0.001, tracks, labels)) == []
    dy = -0.1  # 1.45..1.75 (track 1.68 inside) becomes 1.35..1.65, between tracks 1.26 and 1.68
    bad_text = text[:m.start()] + f"RECT {x0:g} {y0 + dy:g} {x1:g} {y1 + dy:g} ;" + text[m.end():]
    assert wl(off_track(read_lef(bad_text), 0.001, tracks, labels)), "moved WL pin still on a track"


@pytest.mark.parametrize("cell", ["gd_edge_row2", "gd_edge_row"])
def test_damaged_rails_swapped_is_caught(cell):
    """Deliberate test bug: VDD and VSS pins swapped in a copy of the LEF: a one-row cell with VDD
    at the bottom (it would short the rails of the row it is placed in), a two-row cell with VDD on
    both edges."""
    text = (LEF_DIR / f"{cell}.lef").read_text()
    swapped = text.replace("PIN VDD", "PIN TMP").replace("END VDD", "END TMP").replace("PIN VSS", "PIN VDD") \
        .replace("END VSS", "END VDD").replace("PIN TMP", "PIN VSS").replace("END TMP", "END VSS")
    assert rail_problems(read_lef(text)) == []
    bad = rail_problems(read_lef(swapped))
    assert "no VSS rail on the bottom edge" in bad and any(p.startswith("y = 0:") for p in bad), bad


def test_damaged_lef_with_unknown_layer_is_caught_by_openroad(tmp_path):
    """Deliberate test bug: the first Metal1 of a copy of gd_nand4_cmos's LEF renamed Metal9;
    OpenROAD must complain."""
    bad_lef = tmp_path / "gd_nand4_cmos.lef"
    bad_lef.write_text((LEF_DIR / "gd_nand4_cmos.lef").read_text().replace("LAYER Metal1 ;", "LAYER Metal9 ;", 1))
    assert openroad_problems([bad_lef], tmp_path)


def test_damaged_gds_with_a_label_off_metal_stops_the_writer(gds, tmp_path):
    """Deliberate test bug: the Metal1 under label A removed in a copy of gd_nand4_cmos's GDS. The
    writer refuses a label with no metal under it rather than write a pin without a port."""
    from damage import Damaged

    ok = L.extract("gd_nand4_cmos", gds / "gd_nand4_cmos.gds", CDL / "gd_nand4_cmos.cdl")
    (_, p), = ok.labels["A"]
    x, y = p.x * ok.dbu, p.y * ok.dbu
    bad = Damaged(gds / "gd_nand4_cmos.gds").remove(t.METAL1, x, y).write(tmp_path / "gd_nand4_cmos.gds")
    with pytest.raises(ValueError, match="label A .* has no Metal1 under it"):
        L.extract("gd_nand4_cmos", bad, CDL / "gd_nand4_cmos.cdl")


def _set_first_rect(text: str, pin: str, edit, layer: str = "Metal1") -> str:
    """Deliberate test bug: the first RECT of the pin on the layer replaced by edit(x0, y0, x1, y1)."""
    m = _first_rect(text, pin, layer)
    x0, y0, x1, y1 = edit(*(float(v) for v in m.groups()))
    return text[:m.start()] + f"RECT {x0:g} {y0:g} {x1:g} {y1:g} ;" + text[m.end():]


@pytest.mark.parametrize("cell, pin", [("gd_rombit_via", "BL"), ("gd_colmux4", "BL2")])
def test_damaged_abutment_pin_off_the_column_grid_is_caught(gds, tracks, cell, pin):
    """Deliberate test bug: the bitline pin moved by half a track (0.24) in a copy of the LEF: it
    sits on a Metal2 track, which the track check would pass; off the column grid it no longer meets
    its neighbours' bitline."""
    text = (LEF_DIR / f"{cell}.lef").read_text()
    labels = drawn(cell).labels
    assert abutment_problems(read_lef(text), cell, 0.001, labels) == []
    if cell == "gd_rombit_via":
        bad_text = _move_first_rect(text, pin, 0.24, "Metal2")
        # still on a Metal2 track: a track test of the shape alone is blind to it
        moved = _region(read_lef(bad_text).pins[pin].rects, "Metal2", 0.001)
        assert all(_on_track(poly, tracks["Metal2"], 0.001) for poly in moved.each())
    else:  # the mux bitline's spine is not its first rect: move every rect of the pin
        seg = text[text.index(f"  PIN {pin}\n"):text.index(f"  END {pin}\n")]
        moved = re.sub(r"RECT (\S+) (\S+) (\S+) (\S+) ;",
                       lambda r: f"RECT {float(r[1]) + 0.24:g} {r[2]} {float(r[3]) + 0.24:g} {r[4]} ;", seg)
        bad_text = text.replace(seg, moved)
    bad = abutment_problems(read_lef(bad_text), cell, 0.001, labels)
    assert bad and all(p.startswith(f"{pin} ") and "column grid" in p for p in bad), bad


@pytest.mark.parametrize("cell", ["gd_rombit_via", "gd_rombit2_via", "gd_edge_col", "gd_precharge"])
@pytest.mark.parametrize("end", ["bottom", "top"])
def test_damaged_abutment_pin_short_of_the_edge_is_caught(gds, cell, end):
    """Deliberate test bug: the BL pin's first Metal2 rect cut 0.1 um short of the bottom or the top
    edge in a copy of the LEF; abutment_problems must say it has no edge-to-edge wire."""
    text = (LEF_DIR / f"{cell}.lef").read_text()
    cut = (lambda x0, y0, x1, y1: (x0, y0 + 0.1, x1, y1)) if end == "bottom" \
        else (lambda x0, y0, x1, y1: (x0, y0, x1, y1 - 0.1))
    bad = abutment_problems(read_lef(_set_first_rect(text, "BL", cut, "Metal2")), cell, 0.001, drawn(cell).labels)
    assert len(bad) == 1 and bad[0].startswith("BL Metal2 ") and "no edge-to-edge wire" in bad[0], bad


def test_damaged_abutment_list_naming_no_pin_is_caught(gds, monkeypatch):
    """Deliberate test bug: a misspelt entry (BLX) monkeypatched into tech.ABUTMENT_PINS, which
    would silently exempt nothing and check nothing; abutment_problems must name it."""
    monkeypatch.setitem(t.ABUTMENT_PINS, "gd_rombit_via", frozenset({"BLX"}))
    assert abutment_problems(_macro("gd_rombit_via"), "gd_rombit_via", 0.001, drawn("gd_rombit_via").labels) == \
        ["BLX: listed in tech.ABUTMENT_PINS but not a pin"]


@pytest.mark.parametrize("check", ["track", "abutment"])
def test_a_pin_without_its_label_is_caught(gds, tracks, check):
    """Deliberate test bug: gd_rombit_via's labels less WL (a track pin) or BL (an abutment pin);
    the pin is named as not judged, never passed unseen; the other pins stay clean."""
    cell, pin = "gd_rombit_via", {"track": "WL", "abutment": "BL"}[check]
    labels = {n: ls for n, ls in drawn(cell).labels.items() if n != pin}
    if check == "track":
        bad = off_track(_macro(cell), 0.001, tracks, labels, t.ABUTMENT_PINS.get(cell, frozenset()))
    else:
        bad = abutment_problems(_macro(cell), cell, 0.001, labels)
    assert bad == [f"{pin}: no label in the layout, so no pin shape of it is judged"]


@pytest.mark.parametrize("cell, pin", [("gd_menand2", "A0"), ("gd_nand4_cmos", "A"), ("gd_wldrv_cmos", "A"),
                                       ("gd_febias", "EN"), ("gd_senseamp", "DL"), ("gd_senseamp", "REF")])
def test_damaged_input_pad_cut_back_to_the_contact_row_is_caught(gds, tracks, cell, pin):
    """Deliberate test bug: the labelled input pad in a copy of the LEF cut back as the pads were
    before the stretch (Metal1 y 1.36 .. 1.64 around the contact row, between the tracks 1.26 and
    1.68; mirrored in the sense amp's upper half row); it leaves every track."""
    text = (LEF_DIR / f"{cell}.lef").read_text()
    labels = drawn(cell).labels
    mine = lambda bad: [p for p in bad if p.startswith(f"{pin} ")]  # noqa: E731
    assert mine(off_track(read_lef(text), 0.001, tracks, labels)) == []
    lo, hi = (5.92, 6.2) if pin == "REF" else (1.36, 1.64)
    # the labelled pad: the pin's Metal1 rect under its label (the pin may hold more joined metal)
    (lname, p), = labels[pin]
    seg_start = text.index(f"  PIN {pin}\n")
    seg = text[seg_start:text.index(f"  END {pin}\n")]
    lay = seg.index(f"LAYER {lname} ;")
    lay_end = seg.find("LAYER", lay + 1)
    pads = [m for m in re.compile(r"RECT (\S+) (\S+) (\S+) (\S+) ;").finditer(seg, lay, len(seg) if lay_end < 0 else lay_end)
            if db.DBox(*(float(v) for v in m.groups())).to_itype(0.001).contains(p)]
    assert lname == "Metal1" and len(pads) == 1, seg
    a, b = seg_start + pads[0].start(), seg_start + pads[0].end()
    x0, _y0, x1, _y1 = (float(v) for v in pads[0].groups())
    bad_text = text[:a] + f"RECT {x0:g} {lo:g} {x1:g} {hi:g} ;" + text[b:]
    assert mine(off_track(read_lef(bad_text), 0.001, tracks, labels)), f"{cell} {pin}: cut-back pad still on a track"
