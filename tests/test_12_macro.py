"""The ROM macro (guidedot.rom.macro) from the test cases: kit DRC clean (--no_density), kit LVS
(deep, through the pin order wrapper: the CDL's top line in the order of the black-box stub)
against the CDL written from the circuit, the content read back from the GDS; damaged copies of
the 64x16 macro each fail LVS against the untouched CDL, and the deliberate faults of
tests/faults/lvs.py (two pins swapped in rom4x1's top line, a device 5 nm off in a leaf CDL it
includes) each fail the sign-off of `make macro-signoff`. Build and sign-off times are reported
(docs/macro.md), not tested."""
from __future__ import annotations

import re
import subprocess
from pathlib import Path

import pytest

from guidedot import tech as t
from guidedot.cells import clamp, menand
from guidedot.rom import macro
from guidedot.rom.plan import REF_BITS, plan
from guidedot.rom.config import read_config
from guidedot.rom.readback import ReadbackError, bit_positions, mismatches, read_words, via_positions
from guidedot.signoff.kit import lvs_in_order, subckt_ports, view_pin_order

from conftest import ROOT
from damage import Damaged
from drc_batch import gallery_drc
from faults.lvs import MACRO_FAULTS

CASES = ROOT / "tests" / "cases"
SIGNED = ["rom64x16_checker", "rom16x4", "rom4x1", "rom44x7"]   # the largest, a small, the smallest, an odd size
READ = [*SIGNED, "rom64x16_address", "rom64x16_random"]
SRAM_64X16_UM2 = 15240               # RM_IHPSG13_1P_64x16 (libs.ref/sg13g2_sram)
_built: dict = {}


@pytest.fixture
def built(tmp_path_factory):
    """Build a case once per test process: (gds, cdl, floorplan, geometry)."""
    def get(case):
        if case not in _built:
            _built[case] = macro.build(CASES / f"{case}.yaml", tmp_path_factory.mktemp("macro"), log=lambda m: None)
        return _built[case]
    return get


@pytest.mark.parametrize("case", SIGNED)
def test_macro_drc_clean(built, case):
    """Every signed macro in one kit DRC gallery (tests/drc_batch.gallery_drc: 0.1 mm2, each
    GALLERY_GAP from the next), kept by their digest: one run per CI run, not one per macro."""
    layouts = {c: (built(c)[0], built(c)[2].p.name) for c in SIGNED}
    r = gallery_drc(layouts)[case]
    assert r.clean, f"{case}: {r.violations} ({r.report})"


@pytest.mark.parametrize("case", SIGNED)
def test_macro_lvs_matches(built, case, tmp_path):
    gds, cdl, fp, _ = built(case)
    r = lvs_in_order(gds, cdl, fp.p.name, macro.stub_path(gds), tmp_path, deep=True)
    assert r.matched, r.log.read_text()[-2000:]


@pytest.mark.parametrize("case", READ)
def test_readback_equals_content(built, case):
    gds, _, fp, _ = built(case)
    assert read_words(gds, fp.p) == list(fp.p.cfg.content.words)


def test_readback_refuses_a_layout_without_via1(built, tmp_path):
    """Deliberate test bug: the programming layer (Via1) deleted from a copy of the all-zeros image;
    the read-back refuses it, not read as its content."""
    gds, _, fp, _ = built("rom64x16_zeros")
    assert read_words(gds, fp.p) == [0] * fp.p.cfg.words
    bad = Damaged(gds).drop_layer(t.VIA1).write(tmp_path / "novia1.gds")
    with pytest.raises(ReadbackError, match="no Via1 layer"):
        read_words(bad, fp.p)


def test_readback_refuses_a_lost_replica_via(built, tmp_path):
    """Deliberate test bug: one replica-column via of the all-zeros image turned blank in a copy:
    the layer is there but a via that every layout holds is not, so the read is refused."""
    gds, _, fp, _ = built("rom64x16_zeros")
    x, y = via_positions(fp.p)[1][5]
    bad = Damaged(gds).replace_at(x, y, "gd_rombit2_via", "gd_rombit2_blank").write(tmp_path / "d.gds")
    with pytest.raises(ReadbackError, match=f"replica column.s Via1 is missing on 1 of {fp.p.rows} wordlines .first: wordline 5"):
        read_words(bad, fp.p)


def test_cdl_follows_the_content(built):
    """One programmed bit per stored 1, the reference bit, and one replica bit on every data
    wordline (the dummy group's fourth column, the timer's TBL); every word on its wordline."""
    _, cdl, fp, _ = built("rom64x16_random")
    ones = sum(bin(w).count("1") for w in fp.p.cfg.content.words)
    text = cdl.read_text()
    assert text.count(" gd_rombit2_via\n") == ones + sum(REF_BITS) + 2 * fp.p.pairs
    replica = [ln.split()[2] for ln in text.splitlines() if ln.startswith("X") and ln.split()[1:2] == ["RBL3"]
               and ln.endswith(" gd_rombit2_via")]
    assert sorted(replica) == sorted(f"WL{r}" for r in range(2 * fp.p.pairs))
    assert all(f" WL{r} " in text for r in range(fp.p.rows))


def test_64x16_within_the_sram_area(built):
    """At most the area of IHP's single-port SRAM of the same size (the goal, 7,500 um2, is a row
    of reports/unmet.md)."""
    _, _, _, g = built("rom64x16_checker")
    assert g.width * g.height <= SRAM_64X16_UM2


# --- damaged copies of the 64x16 macro: each fails LVS against the untouched CDL --------------------
def _programmed(fp):
    """Position of the first stored 1 (its via) and the word it belongs to."""
    for (r, col), (x, y) in sorted(bit_positions(fp.p).items()):
        if fp.p.bit(r, col):
            return r * 4 + col % 4, col, x, y
    raise AssertionError("no programmed bit")


def _lvs_fails(bad, cdl, fp, tmp_path) -> bool:
    stub = macro.stub_path(cdl.with_suffix(".gds"))
    return not lvs_in_order(bad, cdl, fp.p.name, stub, tmp_path / "lvs", deep=True).matched


def test_removed_rom_via_is_caught(built, tmp_path):
    """Deliberate test bug: the first stored 1's via turned blank in a copy of the 64x16
    checkerboard; the read-back must show that word's bit lost, and LVS against the untouched CDL
    must not match."""
    gds, cdl, fp, _ = built("rom64x16_checker")
    word, col, x, y = _programmed(fp)
    bad = Damaged(gds).replace_at(x, y, "gd_rombit2_via", "gd_rombit2_blank").write(tmp_path / "d.gds")
    words = fp.p.cfg.content.words
    assert mismatches(words, read_words(bad, fp.p)) == [(word, words[word], words[word] & ~(1 << (col // 4)))]
    assert _lvs_fails(bad, cdl, fp, tmp_path)


def test_dotted_emitter_contact_removed_is_caught(built, tmp_path):
    """Deliberate test bug: the Via2 that joins one follower's emitter plate to the dot bar (its
    only contact) removed in a copy of the 64x16; LVS must not match."""
    gds, cdl, fp, g = built("rom64x16_checker")
    me = next(pl for pl in fp.cells if pl.inst == "me0")
    y = me.y + menand.DOT_Y
    d = Damaged(gds).flatten_at(me.x + menand.CMOS_W + 3.0, y)
    vias = sorted(s.bbox().center().x * d.ly.dbu for s in d.cell.shapes(d._li(t.VIA2)).each()
                  if abs(s.bbox().center().y * d.ly.dbu - y) < 1e-3 and s.bbox().center().x * d.ly.dbu > me.x + menand.CMOS_W)
    assert len(vias) == 3, vias            # one per follower of gd_menand3
    bad = d.remove(t.VIA2, vias[0], y).write(tmp_path / "d.gds")
    assert _lvs_fails(bad, cdl, fp, tmp_path)


def test_swapped_address_bits_are_caught(built, tmp_path):
    """Deliberate test bug: A0 (column select) and A3 (decoder) exchanged at the pins of a copy of
    the 64x16; LVS must not match."""
    gds, cdl, fp, _ = built("rom64x16_checker")
    bad = Damaged(gds).swap_labels("A0", "A3").write(tmp_path / "d.gds")
    assert _lvs_fails(bad, cdl, fp, tmp_path)


def test_cut_clamp_diode_is_caught(built, tmp_path):
    """Deliberate test bug: the Via2 from the Schottky's anode plate up to the VCL rail removed in a
    copy of the 64x16; LVS must not match."""
    gds, cdl, fp, _ = built("rom64x16_checker")
    cl = next(pl for pl in fp.cells if pl.cell == "gd_clamp")
    x, y = cl.x + clamp.anode_x(), cl.y + clamp.DIODE_Y - 1.2
    bad = Damaged(gds).flatten_at(x, y).remove(t.VIA2, x, y).write(tmp_path / "d.gds")
    assert _lvs_fails(bad, cdl, fp, tmp_path)


def test_untouched_copy_passes(built, tmp_path):
    """Control of the deliberate test bugs above: the same read and write of the GDS through
    Damaged, no edit; LVS matches."""
    gds, cdl, fp, _ = built("rom64x16_checker")
    same = Damaged(gds).write(tmp_path / "same.gds")
    assert not _lvs_fails(same, cdl, fp, tmp_path)


# --- the deliberate faults of tests/faults/lvs.py through the sign-off of `make macro-signoff` ---
def _signoff(gds, cdl, tmp_path) -> tuple[bool, str]:
    """macro.signoff on copies of the GDS and stub beside `cdl` (so its runs go under tmp_path):
    the verdict, and the log of the LVS compare it reports."""
    lines = []
    for f in (gds, macro.stub_path(gds)):
        (tmp_path / f.name).write_bytes(f.read_bytes())
    ok = macro.signoff(tmp_path / gds.name, cdl, gds.stem, log=lines.append)
    m = next(re.search(r"^LVS: (?:match|MISMATCH) \(\d+ s, (.+)\)$", ln) for ln in lines if ln.startswith("LVS:"))
    return ok, Path(m.group(1)).read_text()


def test_stub_lists_the_cdl_ports_in_order(built, tmp_path):
    """The black box has the CDL's ports in order, and Icarus reads it with and without the
    supply pins."""
    gds, cdl, fp, _ = built("rom4x1")
    stub = macro.stub_path(gds)
    assert view_pin_order(stub, "rom4x1") == \
        ["CLK", "CS", "A0", "A1", "DOUT0", "VDD", "VSS", "VCC"] == subckt_ports(cdl, "rom4x1")
    for defines in ([], ["-DUSE_POWER_PINS"]):
        subprocess.run(["iverilog", "-g2012", *defines, "-o", str(tmp_path / "stub.vvp"), str(stub)], check=True)


@pytest.mark.parametrize("fault", MACRO_FAULTS, ids=lambda f: f.name)
def test_macro_fault_fails_the_signoff(built, fault, tmp_path):
    """Deliberate test bug: each MACRO_FAULTS edit (two ports swapped in rom4x1's top line, a device
    5 nm off in a leaf CDL it includes) in a copy of the CDL; the sign-off of `make macro-signoff`
    must fail, with a compare that ran and differed."""
    gds, cdl, fp, _ = built("rom4x1")
    if fault.cell == "rom4x1":
        bad = fault.apply(cdl, tmp_path / "cdl")
    else:
        bad = fault.apply_inside(cdl, tmp_path / "cdl")
    ok, log = _signoff(gds, bad, tmp_path)
    assert not ok
    assert "Netlists don't match" in log and "Congratulations" not in log, log[-2000:]


def test_undamaged_macro_passes_the_signoff(built, tmp_path):
    gds, cdl, fp, _ = built("rom4x1")
    (tmp_path / "cdl").mkdir()
    same = tmp_path / "cdl" / cdl.name
    same.write_text(cdl.read_text())
    ok, log = _signoff(gds, same, tmp_path)
    assert ok and "Congratulations" in log, log[-2000:]


# --- one extraction per layout: the key results are kept under -----------------------------------
KEY_SCRIPT = """
import sys
from pathlib import Path
from guidedot.bench.macro_read import pex_key
from guidedot.rom.config import read_config
print(pex_key(read_config(Path(sys.argv[1])), Path(sys.argv[2]))[2])
"""


def test_same_layout_same_extraction_key(tmp_path):
    """The key of a macro's extraction (macro_read.pex_key) is the same for the same layout
    whatever the process built before: rom16x4 built, then rom4x1, then rom16x4 again in this
    process, and rom16x4 in a fresh process (its leaf cells made in another order) give one key."""
    from guidedot.bench.macro_read import pex_key

    cfg = read_config(CASES / "rom16x4.yaml")
    first = pex_key(cfg, tmp_path / "a")[2]
    pex_key(read_config(CASES / "rom4x1.yaml"), tmp_path / "b")
    again = pex_key(cfg, tmp_path / "c")[2]
    fresh = subprocess.run([str(ROOT / ".venv/bin/python"), "-c", KEY_SCRIPT, str(cfg.path), str(tmp_path / "d")],
                           cwd=ROOT, capture_output=True, text=True, check=True).stdout.strip()
    assert first == again == fresh, (first, again, fresh)


ELSEWHERE_SCRIPT = """
import sys
from pathlib import Path
from guidedot.bench.macro_read import pex_key
from guidedot.rom import netlist
from guidedot.rom.config import read_config
netlist.CDL_DIR = Path(sys.argv[3])
gds, cdl, key = pex_key(read_config(Path(sys.argv[1])), Path(sys.argv[2]))
assert sys.argv[3] in cdl.read_text(), "the CDL does not name the copy"
print(key)
"""


def test_extraction_key_is_the_same_in_another_checkout(tmp_path):
    """The key holds the leaf CDLs by content, not by the absolute path the macro's CDL names them
    by: the leaf CDLs read from a copy elsewhere (a fresh process) give the same key, so a clean
    clone in CI finds the digest that reports/read_proof.md states."""
    import shutil

    from guidedot.bench.macro_read import pex_key

    cfg = read_config(CASES / "rom16x4.yaml")
    here = pex_key(cfg, tmp_path / "here")[2]
    copy = tmp_path / "elsewhere" / "views" / "cdl"
    shutil.copytree(ROOT / "views" / "cdl", copy)
    there = subprocess.run([str(ROOT / ".venv/bin/python"), "-c", ELSEWHERE_SCRIPT, str(cfg.path), str(tmp_path / "there"),
                            str(copy)], cwd=ROOT, capture_output=True, text=True)
    assert there.returncode == 0, there.stderr[-2000:]
    assert here == there.stdout.strip()


def test_one_shape_more_gives_another_key(tmp_path, monkeypatch):
    """Deliberate test bug: one Metal1 square more in a copy of rom16x4's layout (the drawing
    function wrapped in this test). The extraction key differs, so the copy is extracted anew and
    never reads the design's extraction."""
    from guidedot.bench import macro_read as M
    from guidedot.draw import rect

    cfg = read_config(CASES / "rom16x4.yaml")
    good = M.pex_key(cfg, tmp_path / "good")[2]
    realize = macro.realize

    def one_more(*a, **k):
        c = realize(*a, **k)
        rect(c, t.METAL1, 1.0, 1.0, 1.2, 1.2)
        return c
    monkeypatch.setattr(macro, "realize", one_more)
    bad = M.pex_key(cfg, tmp_path / "bad")[2]
    assert bad != good
