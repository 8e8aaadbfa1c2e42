"""The macro's block LEF (guidedot.views.lef.block_extract / block_lef_text, written by `make macro`
beside the GDS) for rom4x1, rom16x4, rom44x7 and rom64x16_checker:

- OpenROAD reads every one with the kit's tech LEF, without an error or a warning;
- the SIZE box (with ORIGIN) holds every shape of the GDS;
- every pin shape is the GDS's: the drawn polygon under each of the pin's labels, nothing more;
- the signal pins reach the block's bottom edge, centred on a routing track of their layer
  (the kit tech LEF's pitch and offset, counted from the box's lower left);
- OBS leaves every pin free by the layer's spacing and covers every other shape of the layer;
- the committed copies under views/macro/ are what `make macro` writes now.
Deliberate test bugs on copies of the LEF text: a pin one track over (off its shape), half a
track over (off the grid), the SIZE cut short, an OBS over a pin: each caught by its check."""
from __future__ import annotations

import re
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db
import pytest

from guidedot.rom import macro
from guidedot.views import lef as L

from conftest import ROOT

CASES = ROOT / "tests" / "cases"
MACROS = ["rom4x1", "rom16x4", "rom44x7", "rom64x16_checker"]
VIEWS = ROOT / "views" / "macro"
DBU = 0.001
_built: dict = {}


@pytest.fixture
def built(tmp_path_factory):
    """(gds, cdl, lef text) of a test macro, built once per test process."""
    def get(case):
        if case not in _built:
            gds, cdl, _, _ = macro.build(CASES / f"{case}.yaml", tmp_path_factory.mktemp("macro"), log=lambda m: None)
            _built[case] = (gds, cdl, macro.lef_path(gds).read_text())
        return _built[case]
    return get


@dataclass
class Block:
    name: str
    origin: tuple[int, int]
    size: tuple[int, int]
    pins: dict[str, dict[str, db.Region]] = field(default_factory=dict)
    use: dict[str, str] = field(default_factory=dict)
    obs: dict[str, db.Region] = field(default_factory=dict)

    @property
    def box(self) -> db.Box:
        """The SIZE box in the GDS's coordinates (database units)."""
        return db.Box(-self.origin[0], -self.origin[1], self.size[0] - self.origin[0], self.size[1] - self.origin[1])


def _dbu(v: str) -> int:
    return round(float(v) / DBU)


def read_block(text: str) -> Block:
    """The LEF text's one MACRO: every line read or refused."""
    b, pin, layer, where = None, None, None, None
    for n, ln in enumerate(text.splitlines(), 1):
        w = ln.replace(";", " ").split()
        if not w or w[0].startswith("#") or w[0] in ("VERSION", "BUSBITCHARS", "DIVIDERCHAR", "CLASS", "FOREIGN",
                                                        "SYMMETRY", "DIRECTION", "PORT", "END"):
            if w[:1] == ["END"] and len(w) > 1 and pin and w[1] == pin:
                pin = None
            continue
        if w[0] == "MACRO":
            b = Block(w[1], (0, 0), (0, 0))
        elif w[0] == "ORIGIN":
            b.origin = (_dbu(w[1]), _dbu(w[2]))
        elif w[0] == "SIZE":
            b.size = (_dbu(w[1]), _dbu(w[3]))
        elif w[0] == "PIN":
            pin, where = w[1], "pin"
            b.pins[pin] = {}
        elif w[0] == "USE":
            b.use[pin] = w[1]
        elif w[0] == "OBS":
            pin, where = None, "obs"
        elif w[0] == "LAYER":
            layer = w[1]
        elif w[0] == "RECT":
            r = db.Region(db.Box(*(_dbu(x) for x in w[1:5])))
            target = b.pins[pin] if where == "pin" else b.obs
            target[layer] = target.get(layer, db.Region()) + r
        else:
            raise ValueError(f"LEF line {n} not read: {ln}")
    for regions in [*b.pins.values(), b.obs]:
        for k in regions:
            regions[k].merge()
    return b


def gds_pins(gds: Path, top: str) -> dict[str, dict[str, db.Region]]:
    """Pin -> layer -> the merged drawn polygons under the pin's labels."""
    ly = db.Layout()
    ly.read(str(gds))
    cell = ly.cell(top)
    out: dict[str, dict[str, db.Region]] = {}
    for lname, (drawing, text) in L.LEF_METALS.items():
        ti, di = ly.find_layer(text.layer, text.datatype), ly.find_layer(drawing.layer, drawing.datatype)
        if ti is None or di is None:
            continue
        metal = db.Region(cell.begin_shapes_rec(di)).merged()
        for s in cell.shapes(ti).each():
            if s.is_text():
                p = db.Point(s.text.x, s.text.y)
                hit = db.Region([q for q in metal.each() if q.inside(p)])
                out.setdefault(s.text_string, {}).setdefault(lname, db.Region())
                out[s.text_string][lname] = (out[s.text_string][lname] + hit).merged()
    return out


def gds_metal(gds: Path, top: str) -> dict[str, db.Region]:
    ly = db.Layout()
    ly.read(str(gds))
    cell = ly.cell(top)
    out = {}
    for lname, (drawing, _text) in L.LEF_METALS.items():
        li = ly.find_layer(drawing.layer, drawing.datatype)
        if li is not None:
            out[lname] = db.Region(cell.begin_shapes_rec(li)).merged()
    return out


# --- the checks, on the LEF text and the GDS ---------------------------------------------------------
def shape_problems(b: Block, gds: Path) -> list[str]:
    """Pins whose LEF shape is not the GDS's polygon under their labels, on each layer."""
    want = gds_pins(gds, b.name)
    bad = [f"{p}: no pin in the LEF" for p in want if p not in b.pins]
    for p, layers in b.pins.items():
        for lname in sorted({*layers, *want.get(p, {})}):
            a, g = layers.get(lname, db.Region()), want.get(p, {}).get(lname, db.Region())
            if not (a ^ g).is_empty():
                bad.append(f"{p} {lname}: LEF {a.bbox().to_dtype(DBU)} is not the GDS shape {g.bbox().to_dtype(DBU)}")
    return bad


def box_problems(b: Block, gds: Path) -> list[str]:
    ly = db.Layout()
    ly.read(str(gds))
    every = ly.cell(b.name).bbox()
    return [] if b.box.contains(every.p1) and b.box.contains(every.p2) else \
        [f"shapes {every.to_dtype(DBU)} outside the SIZE box {b.box.to_dtype(DBU)}"]


def track_problems(b: Block, tracks: dict[str, L.Track]) -> list[str]:
    """Signal pins that do not reach the box's bottom edge, or whose shape at the edge is not
    centred on a track of its layer (counted from the box's lower left)."""
    bad = []
    for p, layers in b.pins.items():
        if b.use.get(p) != "SIGNAL":
            continue
        for lname, region in layers.items():
            tr = tracks[lname]
            edge = region & db.Region(db.Box(b.box.left, b.box.bottom, b.box.right, b.box.bottom + 1))
            if edge.is_empty():
                bad.append(f"{p} {lname}: does not reach the bottom edge")
                continue
            e = edge.bbox()
            centre = (e.left + e.right) / 2 - b.box.left if tr.direction == "VERTICAL" else None
            if centre is None:
                bad.append(f"{p} {lname}: a {tr.direction} layer at the bottom edge")
            elif (centre - _dbu(str(tr.offset))) % _dbu(str(tr.pitch)):
                bad.append(f"{p} {lname}: centre {centre * DBU:.3f} um from the edge is off the {tr.pitch} um tracks")
    return bad


def obs_problems(b: Block, gds: Path) -> list[str]:
    """OBS within a layer's spacing of a pin, or a drawn shape (not a pin) that no OBS covers."""
    bad = []
    metal = gds_metal(gds, b.name)
    for lname in L.LEF_METALS:
        pins = db.Region()
        for layers in b.pins.values():
            pins += layers.get(lname, db.Region())
        obs = b.obs.get(lname, db.Region())
        near = obs & pins.sized(round(L.SPACING[lname] / DBU) - 1)
        if not near.is_empty():
            bad.append(f"{lname}: OBS within spacing of a pin at {near.bbox().to_dtype(DBU)}")
        loose = metal.get(lname, db.Region()) - pins - obs
        if not loose.is_empty():
            bad.append(f"{lname}: drawn shapes in no OBS and no pin at {loose.bbox().to_dtype(DBU)}")
    return bad


# --- the macros as built ------------------------------------------------------------------------------
@pytest.mark.parametrize("case", MACROS)
def test_block_lef_is_the_layout(built, case):
    gds, _, text = built(case)
    b = read_block(text)
    assert list(b.pins) == list(L.pininfo(gds.with_suffix(".cdl")))
    assert box_problems(b, gds) == []
    assert shape_problems(b, gds) == []
    assert track_problems(b, L.tech_tracks()) == []
    assert obs_problems(b, gds) == []
    assert {b.use[p] for p in ("VDD", "VCC")} == {"POWER"} and b.use["VSS"] == "GROUND"


def test_openroad_reads_every_block_lef(built, tmp_path):
    lefs = []
    for case in MACROS:
        lefs.append(tmp_path / f"{case}.lef")
        lefs[-1].write_text(built(case)[2])
    script = tmp_path / "read.tcl"
    script.write_text(f"read_lef {L.TECH_LEF}\n" + "".join(f"read_lef {p}\n" for p in lefs)
                      + "puts \"masters [llength [[lindex [[ord::get_db] getLibs] 1] getMasters]]\"\n")
    r = subprocess.run(["openroad", "-exit", "-no_init", str(script)], capture_output=True, text=True)
    log = r.stdout + r.stderr
    assert r.returncode == 0 and not re.search(r"ERROR|WARNING", log), log
    assert log.count("created 1 library cells") == len(MACROS), log


@pytest.mark.parametrize("case", MACROS)
def test_committed_views_are_what_make_macro_writes(built, case):
    """views/macro/<name>/: `make macro-views` copies the small views of the test macros there
    (block LEF, stub, model, datasheet), each what `make macro` writes now."""
    gds, _, text = built(case)
    assert (VIEWS / case / f"{case}.lef").read_text() == text
    for made in (macro.stub_path(gds), macro.model_path(gds), macro.datasheet_path(gds)):
        assert (VIEWS / case / made.name).read_text() == made.read_text(), f"views/macro/{case}/{made.name}"
    assert sorted(p.name for p in (VIEWS / case).iterdir()) == \
        sorted([f"{case}.lef", f"{case}_stub.v", f"{case}.v", f"{case}_datasheet.md"])


# --- deliberate test bugs on copies of the LEF text ------------------------------------------------------
def _moved(text: str, pin: str, dx: float) -> str:
    """Deliberate test bug: every RECT of the pin moved dx um across."""
    seg = text[text.index(f"  PIN {pin}\n"):text.index(f"  END {pin}\n")]
    moved = re.sub(r"RECT (\S+) (\S+) (\S+) (\S+) ;",
                   lambda r: f"RECT {float(r[1]) + dx:g} {r[2]} {float(r[3]) + dx:g} {r[4]} ;", seg)
    return text.replace(seg, moved)


@pytest.mark.parametrize("dx, caught_by", [(0.48, "shape"), (0.24, "track")])
def test_a_moved_pin_is_caught(built, dx, caught_by):
    """Deliberate test bug: rom16x4's A0 pin one track over (0.48 um: still on the grid, off its
    shape) or half a track over (0.24 um: off the grid too); the shape check names A0 alone in
    both, the track check the half-track move alone."""
    gds, _, text = built("rom16x4")
    bad = read_block(_moved(text, "A0", dx))
    shapes = shape_problems(bad, gds)
    assert shapes and all(s.startswith("A0 ") for s in shapes), shapes
    tracks = track_problems(bad, L.tech_tracks())
    if caught_by == "track":
        assert len(tracks) == 1 and tracks[0].startswith("A0 Metal4: centre"), tracks
    else:
        assert tracks == []


def test_a_size_cut_short_is_caught(built):
    """Deliberate test bug: the 64x16's SIZE 0.42 um shorter with ORIGIN at the footprint's
    bottom: the shapes below y = 0 fall outside it."""
    gds, _, text = built("rom64x16_checker")
    b = read_block(text)
    bad = re.sub(r"ORIGIN (\S+) \S+ ;", r"ORIGIN \1 0 ;", text)
    bad = re.sub(r"SIZE (\S+) BY (\S+) ;", lambda m: f"SIZE {m[1]} BY {float(m[2]) - 0.42:g} ;", bad)
    cut = read_block(bad)
    assert cut.box.bottom == b.box.bottom + 420 and cut.box.top == b.box.top
    assert box_problems(b, gds) == [] and box_problems(cut, gds)


def test_obs_over_a_pin_is_caught(built):
    """Deliberate test bug: an OBS rectangle of Metal2 laid over rom16x4's DOUT0 pin."""
    gds, _, text = built("rom16x4")
    b = read_block(text)
    r = b.pins["DOUT0"]["Metal2"].bbox().to_dtype(DBU)
    bad = text.replace("  OBS\n", f"  OBS\n    LAYER Metal2 ;\n      RECT {r.left:g} {r.bottom:g} {r.right:g} {r.top:g} ;\n", 1)
    problems = obs_problems(read_block(bad), gds)
    assert len(problems) == 1 and problems[0].startswith("Metal2: OBS within spacing of a pin"), problems
