"""gd_colmux4p: the PMOS column mux with DL precharge.

(a) kit DRC and LVS of the cell alone are in tests 02/03 (they pick every cell up); here the
    stack gd_abut_colsa_p (outlatch | senseamp | gd_colmux4p | precharge | column end | bits |
    column end, guidedot.signoff.abutment.build_colsa_p): kit DRC clean, kit LVS (deep) matched;
(b) the routed pins (DL, SELB0..3, PCHB) lie on tech-LEF tracks: a min-width wire on the track
    through the pin label lies inside the drawn pin metal (Metal3 tracks every TRACK_H from y = 0);
(c) damaged copies: SELB0 / SELB1 swapped, and the DL riser cut between the pass gates and the
    DL precharge, must fail LVS; a pin moved off its track must fail (b).
"""
from __future__ import annotations

import klayout.db as db
import pytest

from guidedot import tech as t
from guidedot.signoff.abutment import build_colsa_p
from guidedot.cells import colmux_p as mp
from guidedot.signoff.kit import drc, lvs

from conftest import ABUT, CDL
from damage import Damaged

CELL = "gd_colmux4p"
TOP = "gd_abut_colsa_p"
ROUTED = ("DL", "SELB0", "SELB1", "SELB2", "SELB3", "PCHB")


@pytest.fixture(scope="module")
def stack():
    return build_colsa_p(ABUT)


def test_stack_drc(stack, tmp_path):
    r = drc(stack[0], TOP, tmp_path)
    assert r.clean, r.violations


def test_stack_lvs(stack, tmp_path):
    r = lvs(stack[0], stack[1], TOP, tmp_path, deep=True)
    assert r.matched, r.log.read_text()[-2000:]


def off_track_pins(gds) -> list[str]:
    """Routed pins whose label is not on a Metal3 track, or whose track wire (min width, 0.42
    long around the label) is not inside the labelled Metal3."""
    ly = db.Layout()
    ly.read(str(gds))
    top = ly.top_cell()
    m3 = db.Region(top.begin_shapes_rec(ly.find_layer(t.METAL3.layer, t.METAL3.datatype))).merged()
    txt = ly.find_layer(t.METAL3_TEXT.layer, t.METAL3_TEXT.datatype)
    seen, bad = set(), []
    for s in top.shapes(txt).each():
        if not s.is_text() or s.text_string not in ROUTED:
            continue
        seen.add(s.text_string)
        x, y = s.text.x * ly.dbu, s.text.y * ly.dbu
        k = round(y / t.TRACK_H)
        if abs(y - k * t.TRACK_H) > 1e-6:
            bad.append(f"{s.text_string}: y = {y} not on a track")
            continue
        wire = db.Region(db.DBox(x - 0.21, y - t.MN_W / 2, x + 0.21, y + t.MN_W / 2).to_itype(ly.dbu))
        if not (wire - m3).is_empty():
            bad.append(f"{s.text_string}: a track wire at y = {y} leaves the pin metal")
    bad += [f"{p}: no Metal3 label" for p in ROUTED if p not in seen]
    return bad


def test_routed_pins_on_tracks(gds):
    assert off_track_pins(gds / f"{CELL}.gds") == []


def test_pin_off_track_is_caught(gds, tmp_path):
    """Deliberate test bug: the DL pad of a copy of gd_colmux4p moved up by 0.10 um (label and
    metal); off_track_pins must say it is no longer on a track."""
    bad = Damaged(gds / f"{CELL}.gds").cut(t.METAL3, mp.DL_X - 0.5, mp.DL_PIN_Y - 0.2, mp.DL_X + 0.5,
                                            mp.DL_PIN_Y + 0.2)
    ly, cell = bad.ly, bad.cell
    li = ly.layer(t.METAL3.layer, t.METAL3.datatype)
    y = mp.DL_PIN_Y + 0.10
    cell.shapes(li).insert(db.DBox(mp.DL_X - 0.36, y - 0.1, mp.DL_X + 0.36, y + 0.1))
    ti = ly.layer(t.METAL3_TEXT.layer, t.METAL3_TEXT.datatype)
    for s in list(cell.shapes(ti).each()):
        if s.is_text() and s.text_string == "DL":
            s.text = db.Text("DL", db.Trans(round(mp.DL_X / ly.dbu), round(y / ly.dbu)))
    assert any(p.startswith("DL") for p in off_track_pins(bad.write(tmp_path / "d.gds")))


def test_selb0_selb1_swapped_fails_lvs(gds, tmp_path):
    """Deliberate test bug: labels SELB0 and SELB1 swapped in a copy of gd_colmux4p; the kit LVS
    must not match."""
    bad = Damaged(gds / f"{CELL}.gds").swap_labels("SELB0", "SELB1").write(tmp_path / "d.gds")
    assert not lvs(bad, CDL / f"{CELL}.cdl", CELL, tmp_path / "lvs").matched


def test_dl_riser_cut_fails_lvs(gds, tmp_path):
    """Deliberate test bug: the Metal2 DL riser cut over the VDD rail in a copy of gd_colmux4p: pass
    gates and DL precharge on two nets."""
    bad = Damaged(gds / f"{CELL}.gds").cut(t.METAL2, mp.DL_X - 0.15, t.VDD_Y - 0.1, mp.DL_X + 0.15,
                                            t.VDD_Y + 0.1).write(tmp_path / "d.gds")
    assert not lvs(bad, CDL / f"{CELL}.cdl", CELL, tmp_path / "lvs").matched
