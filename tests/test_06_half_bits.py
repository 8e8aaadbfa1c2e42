"""Half-row bit cells (two wordlines per decoder row): gd_rombit2_via / _blank, gd_tap2 and
gd_edge_row2. Each cell is kit DRC clean, the device cells match their CDL alone, the two bit
variants differ by one Via1, an R0 cell with its mirror above makes the ROW_PITCH row frame, and
the tiled patches of guidedot.signoff.abutment (gd_abut_half: precharge row, 4 pairs of half rows
x 8 bit columns split by gd_tap2; gd_abut_half_mix: half rows between ROW_PITCH cells) are DRC
clean and match the netlist written from the same intent; on the kpex column of 16 half rows one
selected programmed bit discharges its bitline at typ. Each check catches a damaged copy."""
from pathlib import Path

import klayout.db as db
import pytest

from guidedot import tech as t
from guidedot.cells import rombit
from guidedot.signoff import abutment as ab
from guidedot.signoff.kit import lvs

from conftest import CDL
from damage import HALF_MIX_SHIFTED, HALF_TIE_GAP_IN_PATCH, TAP2_STRAPS_CLOSE, TAP2_TIE_GAP, Damaged
from drc_batch import batch_drc  # noqa: F401  (a fixture: the tests' layouts in one kit run)

HALF_CELLS = ["gd_rombit2_via", "gd_rombit2_blank", "gd_tap2", "gd_edge_row2"]
DEVICE_CELLS = ["gd_rombit2_via", "gd_rombit2_blank"]


@pytest.fixture(scope="module")
def patches(tmp_path_factory):
    out = tmp_path_factory.mktemp("half")
    ab.build_half(out)
    return out


@pytest.mark.parametrize("cell", HALF_CELLS)
def test_cell_drc_clean(leaf_drc, cell):
    r = leaf_drc[cell]
    assert r.clean, f"{cell}: {r.violations} ({r.report})"


@pytest.mark.parametrize("cell", DEVICE_CELLS)
def test_cell_lvs_matches(gds, cell, tmp_path):
    r = lvs(gds / f"{cell}.gds", CDL / f"{cell}.cdl", cell, tmp_path)
    assert r.matched, r.log.read_text()[-2000:]


def test_damaged_bit_without_its_via_fails_lvs(gds, tmp_path):
    """Deliberate test bug: the programming Via1 removed from a copy of gd_rombit2_via; the kit LVS
    must not match."""
    bad = Damaged(gds / "gd_rombit2_via.gds").remove(t.VIA1, t.BL_X, rombit.DRN_Y).write(tmp_path / "d.gds")
    assert not lvs(bad, CDL / "gd_rombit2_via.cdl", "gd_rombit2_via", tmp_path / "lvs").matched


def test_damaged_tap_with_straps_too_close_fails_drc(batch_drc):
    """Deliberate test bug: gd_tap2's VSS strap widened by 0.1 to the right in a copy
    (TAP2_STRAPS_CLOSE): 0.18 from the VDD strap (M4.b 0.21). Kit DRC in the shared gallery of
    tests/drc_batch.py."""
    assert "M4.b" in batch_drc[TAP2_STRAPS_CLOSE].violations


# --- via / blank --------------------------------------------------------------------------------
def _regions(path: Path, top: str | None = None) -> dict[tuple[int, int], db.Region]:
    """Merged shapes of every layer of the (top) cell, through its hierarchy."""
    ly = db.Layout()
    ly.read(str(path))
    cell = ly.cell(top) if top else ly.top_cell()
    out = {}
    for li in ly.layer_indexes():
        info = ly.get_info(li)
        r = db.Region(cell.begin_shapes_rec(li)).merged()
        if not r.is_empty():
            out[(info.layer, info.datatype)] = r
    return out


def layer_xor(a: dict, b: dict) -> dict[tuple[int, int], db.Region]:
    """Non-empty XOR of two layer -> region maps, per layer."""
    diff = {}
    for key in sorted(set(a) | set(b)):
        x = a.get(key, db.Region()) ^ b.get(key, db.Region())
        if not x.is_empty():
            diff[key] = x
    return diff


def rom_via_problems(via: Path, blank: Path) -> list[str]:
    """The variants must differ by exactly one Via1, of the Via1 size, on the bitline over the drain."""
    diff = layer_xor(_regions(via), _regions(blank))
    v1 = (t.VIA1.layer, t.VIA1.datatype)
    bad = [f"layer {k} differs" for k in diff if k != v1]
    shapes = list(diff.get(v1, db.Region()).each())
    if len(shapes) != 1:
        return [*bad, f"{len(shapes)} Via1 shapes differ"]
    box = shapes[0].bbox().to_dtype(0.001)
    want = db.DBox(t.BL_X - t.VIA_W / 2, rombit.DRN_Y - t.VIA_W / 2, t.BL_X + t.VIA_W / 2, rombit.DRN_Y + t.VIA_W / 2)
    if box != want:
        bad.append(f"Via1 {box}, want {want}")
    return bad


def test_via_and_blank_differ_by_one_via1(gds):
    assert rom_via_problems(gds / "gd_rombit2_via.gds", gds / "gd_rombit2_blank.gds") == []


def test_damaged_blank_with_a_second_difference_is_caught(gds, tmp_path):
    """Deliberate test bug: a copy of gd_rombit2_blank that also lost its source contact; it differs
    on Cont too, and rom_via_problems must say so."""
    bad = Damaged(gds / "gd_rombit2_blank.gds").remove(t.CONT, rombit.CNT_X, rombit.SRC_Y).write(tmp_path / "b.gds")
    problems = rom_via_problems(gds / "gd_rombit2_via.gds", bad)
    assert problems == [f"layer {(t.CONT.layer, t.CONT.datatype)} differs"], problems


# --- an R0 cell with its mirror above makes the ROW_PITCH row frame ------------------------------
def pair(path: Path, cell: str, out: Path) -> Path:
    """The cell in R0 and mirrored (MX) on its top edge, as two half rows of a pair."""
    ly = db.Layout()
    ly.read(str(path))
    top = ly.create_cell(f"{cell}_pair")
    ci = ly.cell(cell).cell_index()
    top.insert(db.DCellInstArray(ci, db.DTrans(0, 0)))
    top.insert(db.DCellInstArray(ci, db.DTrans(0, True, 0, 2 * t.HALF_ROW)))
    ly.write(str(out), db.SaveLayoutOptions())
    return out


def _drawn(regions: dict) -> dict:
    """Drawn layers only (labels sit elsewhere in the pair and the ROW_PITCH cell)."""
    texts = {(m[2].layer, m[2].datatype) for m in t.METALS.values()}
    return {k: r for k, r in regions.items() if k not in texts}


def frame_diff(path: Path, cell: str, gds: Path, tmp_path: Path) -> dict:
    """Layers on which the cell's R0 + MX pair differs from its ROW_PITCH counterpart:
    gd_edge_row2 from gd_edge_row; gd_tap2 from gd_tap with the upper row's wordline added."""
    full = {"gd_edge_row2": "gd_edge_row", "gd_tap2": "gd_tap"}[cell]
    want = _drawn(_regions(gds / f"{full}.gds"))
    if cell == "gd_tap2":
        m3, y = (t.METAL3.layer, t.METAL3.datatype), 2 * t.HALF_ROW - t.WL_Y
        want[m3] = (want[m3] + db.Region(db.DBox(0, y - 0.15, t.COL_PITCH, y + 0.15).to_itype(0.001))).merged()
    return layer_xor(_drawn(_regions(pair(path, cell, tmp_path / f"{cell}_pair.gds"))), want)


@pytest.mark.parametrize("cell", ["gd_edge_row2", "gd_tap2"])
def test_pair_is_the_row_frame(gds, cell, tmp_path):
    """The cell with its mirror above equals its ROW_PITCH counterpart on every drawn layer (rails,
    ties, pSD, NWell band, boundary; the tap's straps and via stacks), but for the upper wordline."""
    assert frame_diff(gds / f"{cell}.gds", cell, gds, tmp_path) == {}


@pytest.mark.parametrize("cell", ["gd_edge_row2", "gd_tap2"])
def test_damaged_cell_with_a_tie_gap_is_not_the_row_frame(gds, cell, tmp_path):
    """Deliberate test bug: the NWell tie stopped 0.09 short of the left edge in a copy of the cell:
    alone the cell is clean (see the patch test below), in the pair the frame differs on Activ."""
    bad = Damaged(gds / f"{cell}.gds").cut(t.ACTIV, 0.0, t.HALF_ROW - 0.2, 0.09, t.HALF_ROW + 0.2) \
        .write(tmp_path / "d" / f"{cell}.gds")
    assert list(frame_diff(bad, cell, gds, tmp_path)) == [(t.ACTIV.layer, t.ACTIV.datatype)]


# --- tiled patches --------------------------------------------------------------------------------
def grid_problems(g: list[list[str]]) -> list[str]:
    """gd_abut_half as intended: precharge row, 8 half rows (R0 / MX alternating) of 8 bit columns
    in a via / blank checkerboard split by gd_tap2 between gd_edge_row2, column ends on top."""
    bad = []
    if len(g) != 10 or g[0].count("gd_precharge") != 8 or g[-1].count("gd_edge_col") != 8:
        bad.append("not a precharge row, 8 half rows and the column ends")
    for k, row in enumerate(g[1:-1]):
        if not all(e.endswith(":MX") == (k % 2 == 1) for e in row):
            bad.append(f"half row {k}: not all {'MX' if k % 2 else 'R0'}")
        names = [e.split(":")[0] for e in row]
        if not (names[0] == names[-1] == "gd_edge_row2" and names[5] == "gd_tap2"):
            bad.append(f"half row {k}: edges or tap misplaced")
        if [b == "gd_rombit2_via" for b in names[1:5] + names[6:10]] != [(k + i) % 2 == 0 for i in range(8)]:
            bad.append(f"half row {k}: not the checkerboard")
    return bad


def test_patch_grid_is_the_intent():
    """Deliberate test bug: a copy of the patch grid with an upper half row left unmirrored, which
    grid_problems must name; the grid as built has no problem."""
    g = ab.half_grid()
    assert grid_problems(g) == []
    g[4] = [e.split(":")[0] for e in g[4]]   # an upper half row left unmirrored
    assert grid_problems(g) == ["half row 3: not all MX"]


@pytest.mark.parametrize("patch", ["gd_abut_half", "gd_abut_half_mix"])
def test_patch_drc_clean(batch_drc, patch):
    """The patches as ab.build_half draws them, in the shared gallery of tests/drc_batch.py."""
    r = batch_drc[patch]
    assert r.clean, f"{patch}: {r.violations} ({r.report})"


def test_patch_lvs_matches(patches, tmp_path):
    r = lvs(patches / "gd_abut_half.gds", patches / "gd_abut_half.cdl", "gd_abut_half", tmp_path, deep=True)
    assert r.matched, r.log.read_text()[-2000:]


def _via_bit(grid: list[list[str]], mirrored: bool) -> tuple[float, float]:
    """Centre of the programming Via1 of the first gd_rombit2_via in an R0 (or MX) half row."""
    for k, row in enumerate(grid[1:-1]):
        if (k % 2 == 1) != mirrored:
            continue
        col = row.index("gd_rombit2_via" + (":MX" if mirrored else ""))
        y0 = t.ROW_PITCH + k * t.HALF_ROW
        return col * t.COL_PITCH + t.BL_X, y0 + (t.HALF_ROW - rombit.DRN_Y if mirrored else rombit.DRN_Y)
    raise AssertionError("no via bit")


@pytest.mark.parametrize("mirrored", [False, True])
def test_damaged_patch_with_one_rom_via_removed_fails_lvs(patches, mirrored, tmp_path):
    """Deliberate test bug: one programmed bit (in an R0 or an MX row) of a copy of gd_abut_half
    loses its Via1: it becomes a gd_rombit2_blank, which is the same cell without that via
    (test_via_and_blank_differ_by_one_via1)."""
    x, y = _via_bit(ab.half_grid(), mirrored)
    bad = Damaged(patches / "gd_abut_half.gds").replace_at(x, y, "gd_rombit2_via", "gd_rombit2_blank").write(tmp_path / "bad.gds")
    assert not lvs(bad, patches / "gd_abut_half.cdl", "gd_abut_half", tmp_path / "bad", deep=True).matched


def test_damaged_patch_with_a_tie_gap_fails_drc(batch_drc):
    """Deliberate test bug: gd_tap2's NWell tie stopped 0.09 short of its left edge, alone
    (TAP2_TIE_GAP) and in a copy of gd_abut_half (HALF_TIE_GAP_IN_PATCH): clean alone, Act.b beside
    the bit. Kit DRC in the shared gallery of tests/drc_batch.py."""
    assert batch_drc[TAP2_TIE_GAP].clean, batch_drc[TAP2_TIE_GAP].violations
    assert "Act.b" in batch_drc[HALF_TIE_GAP_IN_PATCH].violations


def test_damaged_mix_with_half_rows_off_by_one_fails_drc(batch_drc):
    """Deliberate test bug: the half-row block of a copy of gd_abut_half_mix moved up one half row
    (HALF_MIX_SHIFTED): its VDD rails meet the ROW_PITCH cells' VSS rails, and NWell bands and ties
    no longer line up. Kit DRC in the shared gallery of tests/drc_batch.py."""
    v = batch_drc[HALF_MIX_SHIFTED].violations
    assert {"NW.d", "pSD.c"} <= set(v), v


# --- the extracted column: one selected programmed bit discharges its bitline at typ -------------
def read_problems(v: dict[str, float], vdd: float) -> list[str]:
    """A selected programmed bit (16 half rows on gd_precharge, guidedot.bench.half_column): the
    bitline, precharged, falls below VDD / 2 within 200 ps of the wordline and to 10 % of VDD by
    the end; the neighbour reading 0 beside it stays within 0.1 V of VDD."""
    bad = []
    if v["bl_wl"] < vdd - 0.1:
        bad.append(f"bitline not precharged at WL: {v['bl_wl']:.3f} V")
    if v["bl_200p"] > vdd / 2:
        bad.append(f"bitline at {v['bl_200p']:.3f} V 200 ps after WL")
    if v["bl_end"] > 0.1 * vdd:
        bad.append(f"bitline at {v['bl_end']:.3f} V at the end")
    if v["nb_min"] < vdd - 0.1:
        bad.append(f"neighbour reading 0 fell to {v['nb_min']:.3f} V")
    return bad


def test_selected_bit_discharges_the_extracted_bitline():
    from guidedot.bench import half_column as hc

    v = hc.discharge("half")
    assert read_problems(v, hc.SUPPLY["typ"]) == [], v


def test_damaged_column_with_the_selected_bit_blank_is_caught():
    """Deliberate test bug: the selected bit without its via (the bench's blank_sel): the bitline
    stays up, the read fails the check."""
    from guidedot.bench import half_column as hc

    v = hc.discharge("half", blank_sel=True)
    bad = read_problems(v, hc.SUPPLY["typ"])
    assert len(bad) == 2 and bad[0].startswith("bitline at") and bad[1].startswith("bitline at"), bad
