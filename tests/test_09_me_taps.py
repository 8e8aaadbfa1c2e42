"""The ME slices in the macro's decoder column: the address lines and bias straps run on Metal4
over the CMOS sections on the tracks menand.py reserves, each input is tapped by one Via3 to
the true or complement line of its bit, VCL is shared by abutment and the VCC rails hold a
TopVia1. Checked on gd_abut_dec_<slice> (gd_clamp, gd_vgref, four slices, gd_edge_dec) by the
kit DRC and deep LVS, and on each leaf cell by its geometry."""
import klayout.db as db
import pytest

from guidedot import tech as t
from guidedot.cells import menand
from guidedot.signoff.abutment import DEC_SLICE0, DEC_SLICES, DEC_VGREF, ME_SLICES, build_dec, dec_row_y
from guidedot.signoff.kit import lvs
from guidedot.tile import cell_size

from damage import DEC_VCC_NARROW, Damaged
from drc_batch import batch_drc  # noqa: F401  (a fixture: the tests' layouts in one kit run)

COLUMN_CELLS = (*ME_SLICES, "gd_clamp", "gd_vgref", "gd_fill_dec", "gd_edge_dec", "gd_corner")
COL = "gd_abut_dec_menand3"          # the damaged copies are made of this column
DBU = 0.001                          # gdsfactory's database unit


@pytest.fixture(scope="session")
def dec(tmp_path_factory):
    out = tmp_path_factory.mktemp("dec")
    build_dec(out)
    return out


def _metal(path, cell: str, layer) -> db.Region:
    ly = db.Layout()
    ly.read(str(path))
    li = ly.find_layer(layer.layer, layer.datatype)
    return db.Region() if li is None else db.Region(ly.cell(cell).begin_shapes_rec(li)).merged()


def track_intrusions(path, cell: str) -> list[str]:
    """Metal4 of the cell on or within Mn.b of a minimum-width line on a reserved track, at any
    y. A cell as wide as the CMOS section keeps menand.RESERVED_X free; a column-end or filler
    slice (one column) can stand under any track, so it keeps all of its own free."""
    m4 = _metal(path, cell, t.METAL4)
    w, h = cell_size(cell)
    xs = menand.RESERVED_X if w >= menand.CMOS_W else [k * t.TRACK_V for k in range(round(w / t.TRACK_V) + 1)]
    keep = t.MN_W / 2 + t.MN_S
    bad = []
    for x in xs:
        hit = m4 & db.Region(db.DBox(x - keep, -1, x + keep, h + 1).to_itype(DBU))
        bad += [f"{cell}: Metal4 {p.bbox().to_dtype(DBU)} on the track x = {x}" for p in hit.each()]
    return bad


def vcc_rail_problems(path, cell: str) -> list[str]:
    """The VCC Metal5 rail (under the VCC label) holds a TopVia1 with its Metal5 enclosure
    everywhere along the cell."""
    ly = db.Layout()
    ly.read(str(path))
    txt = ly.find_layer(t.METAL5_TEXT.layer, t.METAL5_TEXT.datatype)
    (cy,) = {s.text.y * ly.dbu for s in ly.cell(cell).shapes(txt).each() if s.is_text() and s.text_string == "VCC"}
    w = cell_size(cell)[0]
    need = db.Region(db.DBox(0, cy - menand.VCC_W / 2, w, cy + menand.VCC_W / 2).to_itype(DBU))
    short = need - _metal(path, cell, t.METAL5)
    return [f"{cell}: VCC rail misses {p.bbox().to_dtype(DBU)}" for p in short.each()]


def _collector():
    from guidedot.devices import npn13g2_ports

    p = npn13g2_ports(1)
    return p.collector[1], p.collector[3]


# --- the track plan ---------------------------------------------------------------------------
def plan_problems(addr_x, vb_x: float, vg_x: float, vcl_x: float, tap_y) -> list[str]:
    """The track plan: 2n + 2 distinct tracks and the VCL spine on the Metal4 grid, inside the CMOS
    section with their Mn.b margin; one stub per input, Mn.b apart, above the dot bar."""
    xs = [*(x for pair in addr_x for x in pair), vb_x, vg_x, vcl_x]
    bad = [] if len(set(xs)) == len(xs) else [f"tracks repeat: {xs}"]
    for x in xs:
        if abs(x / t.TRACK_V - round(x / t.TRACK_V)) > 1e-9:
            bad.append(f"x = {x} is off the Metal4 grid")
        if not (0 < x - t.MN_W / 2 - t.MN_S and x + t.MN_W / 2 + t.MN_S < menand.CMOS_W):
            bad.append(f"x = {x} is not inside the CMOS section")
    ys = sorted(tap_y)
    if len(ys) != len(addr_x):
        bad.append("not one stub per input")
    bad += [f"stubs at {a} and {b} too close" for a, b in zip(ys, ys[1:]) if b - a < menand.STUB_H + t.MN_S - 1e-9]
    if ys[0] - menand.STUB_H / 2 < menand.DOT_Y + 0.2 + t.MN_S - 1e-9:
        bad.append("first stub too close to the dot bar")
    return bad


PLAN = (menand.ADDR_X, menand.VB_X, menand.VG_X, menand.VCL_X, menand.TAP_Y)


def test_track_plan_on_the_metal4_grid_inside_the_cmos_section():
    assert plan_problems(*PLAN) == []


@pytest.mark.parametrize("damage, found", [
    (lambda p: (p[0], p[1] + 0.24, *p[2:]), "off the Metal4 grid"),          # VB between two tracks
    (lambda p: (p[0], p[2], *p[2:]), "tracks repeat"),                        # VB on VG's track
    (lambda p: (*p[:4], (3.5, 3.9, 4.5, 5.0)), "too close"),                  # stubs 0.40 apart
    (lambda p: (*p[:4], (3.3, 4.0, 4.5, 5.0)), "dot bar")])
def test_damaged_track_plan_is_caught(damage, found):
    """Deliberate test bugs: copies of the track plan with VB between two tracks, VB on VG's track,
    two stubs too close, a stub too near the dot bar; plan_problems must name each."""
    assert any(found in p for p in plan_problems(*damage(PLAN)))


@pytest.mark.parametrize("cell", COLUMN_CELLS)
def test_reserved_tracks_free_of_cell_metal4(gds, cell):
    assert track_intrusions(gds / f"{cell}.gds", cell) == []


def test_damaged_spine_near_a_track_is_caught(gds, tmp_path):
    """Deliberate test bug: the VCL spine of a copy of gd_menand4_n1 widened by 0.1 um: still DRC
    clean alone, but within Mn.b of the A3 true line."""
    bad = Damaged(gds / "gd_menand4_n1.gds").grow_right(t.METAL4, menand.VCL_X, 2.0, 0.1).write(tmp_path / "d.gds")
    assert any("x = 5.28" in p for p in track_intrusions(bad, "gd_menand4_n1"))


@pytest.mark.parametrize("cell", [*ME_SLICES, "gd_vgref"])
def test_vcc_rail_holds_a_topvia1(gds, cell):
    assert vcc_rail_problems(gds / f"{cell}.gds", cell) == []


def test_damaged_narrow_vcc_rail_is_caught(gds, tmp_path):
    """Deliberate test bug: the VCC Metal5 rail of a copy of gd_menand2 narrowed; vcc_rail_problems
    must report it."""
    cy = menand.NPN_Y + sum(_collector()) / 2
    w = cell_size("gd_menand2")[0]
    bad = Damaged(gds / "gd_menand2.gds").cut(t.METAL5, 0, cy + 0.25, w, cy + 0.4).write(tmp_path / "d.gds")
    assert vcc_rail_problems(bad, "gd_menand2")


# --- the decoder column -----------------------------------------------------------------------
@pytest.mark.parametrize("sl", DEC_SLICES)
def test_decoder_column_drc_clean(batch_drc, sl):
    """The column as build_dec draws it, in the shared gallery of tests/drc_batch.py."""
    name = f"gd_abut_dec_{sl[3:]}"
    r = batch_drc[name]
    assert r.clean, f"{name}: {r.violations} ({r.report})"


@pytest.mark.parametrize("sl", DEC_SLICES)
def test_decoder_column_lvs_matches(dec, sl, tmp_path):
    name = f"gd_abut_dec_{sl[3:]}"
    r = lvs(dec / f"{name}.gds", dec / f"{name}.cdl", name, tmp_path, deep=True)
    assert r.matched, r.log.read_text()[-2000:]


def _lvs_fails(dec, bad, tmp_path) -> bool:
    return not lvs(bad, dec / f"{COL}.cdl", COL, tmp_path / "lvs", deep=True).matched


def test_damaged_tap_on_the_wrong_line_fails_lvs(dec, tmp_path):
    """Deliberate test bug: row 0 (address 0) has A0 on the complement line; its Via3 moved onto the
    true line in a copy of the decoder column, whose deep LVS must not match."""
    tr, cp = menand.ADDR_X[0]
    y = dec_row_y(DEC_SLICE0) + menand.TAP_Y[0]
    bad = Damaged(dec / f"{COL}.gds").move_shape(t.VIA3, cp, y, tr - cp, 0).write(tmp_path / "d.gds")
    assert _lvs_fails(dec, bad, tmp_path)


def test_damaged_a0_a2_lines_swapped_fails_lvs(dec, tmp_path):
    """Deliberate test bug: labels A0T / A2T and A0C / A2C swapped in a copy of the decoder column;
    its deep LVS must not match."""
    bad = Damaged(dec / f"{COL}.gds").swap_labels("A0T", "A2T").swap_labels("A0C", "A2C").write(tmp_path / "d.gds")
    assert _lvs_fails(dec, bad, tmp_path)


def test_damaged_vcl_spine_cut_in_vgref_fails_lvs(dec, tmp_path):
    """Deliberate test bug: gd_vgref's VCL spine cut in a copy of the decoder column. VCL reaches
    the slices from gd_clamp only through that spine, so the deep LVS must not match."""
    x = menand.VCL_X
    bad = Damaged(dec / f"{COL}.gds", "gd_vgref").cut(t.METAL4, x - 0.2, 3.0, x + 0.2, 3.5).write(tmp_path / "d.gds")
    assert _lvs_fails(dec, bad, tmp_path)


def test_damaged_narrow_vcc_rail_fails_column_drc(batch_drc):
    """Deliberate test bug: the slices' VCC rail back at 0.50 um in a copy of the decoder column
    (DEC_VCC_NARROW): the TopVia1 of the VCC strap loses its enclosure. Kit DRC in the shared
    gallery of tests/drc_batch.py."""
    assert DEC_VCC_NARROW.top == COL
    assert "TV1.c" in batch_drc[DEC_VCC_NARROW].violations
