"""Kit DRC (run_drc.py --no_density) is clean on every cell and on the abutment arrays."""
from pathlib import Path

import pytest

from guidedot import tech as t
from guidedot.signoff import kit
from guidedot.signoff.kit import ToolDidNotRun, drc

from conftest import CELLS, GDS, drc_arrays
from damage import Damaged


@pytest.mark.parametrize("cell", CELLS)
def test_cell_drc_clean(leaf_drc, cell):
    r = leaf_drc[cell]
    assert r.clean, f"{cell}: {r.violations} ({r.report})"


@pytest.mark.parametrize("array", drc_arrays())
def test_abutment_array_drc_clean(leaf_drc, array):
    r = leaf_drc[array]
    assert r.clean, f"{array}: {r.violations} ({r.report})"


def test_stdcell_abutment_array_drc_clean(abut, tmp_path):
    """gd_abut_std: our row cells among sg13g2_stdcell cells (a library cell abuts its neighbours)."""
    r = drc(abut / "gd_abut_std.gds", "gd_abut_std", tmp_path)
    assert r.clean, f"gd_abut_std: {r.violations} ({r.report})"


def test_drc_that_did_not_run_is_an_error(gds, tmp_path):
    with pytest.raises(ToolDidNotRun):
        drc(gds / "gd_tap.gds", "no_such_cell", tmp_path)


def test_a_second_run_into_the_same_folder_gives_its_own_verdict(gds, tmp_path):
    """Deliberate test bug: a copy of gd_tap with a Metal1 sliver. The kit DRC (the uncached runner,
    as `make drc` reruns it) into one folder twice: first the copy has violations, then the cell as
    drawn is clean: the folder's earlier report neither stops the run nor leaks into it."""
    bad = Damaged(gds / "gd_tap.gds").add(t.METAL1, 0.3, 1.0, 0.35, 1.5).write(tmp_path / "bad" / "gd_tap.gds")
    run = tmp_path / "run"
    assert kit._run_drc(bad, "gd_tap", run).violations
    assert kit._run_drc(gds / "gd_tap.gds", "gd_tap", run).violations == {}


def test_empty_layout_is_refused(tmp_path):
    """Deliberate test bugs: a top cell without shapes, and a file that is no layout; each is
    refused before the kit runs: the deck would find nothing wrong with it."""
    import klayout.db as db

    ly = db.Layout()
    ly.create_cell("gd_empty")
    ly.write(str(tmp_path / "empty.gds"))
    (tmp_path / "junk.gds").write_text("not a layout\n")
    for gds in ("empty.gds", "junk.gds"):
        with pytest.raises(ToolDidNotRun):
            drc(tmp_path / gds, "gd_empty", tmp_path / "run")
    assert not list((tmp_path / "run").glob("*.lyrdb")) if (tmp_path / "run").exists() else True


@pytest.fixture(scope="module")
def drc_run(tmp_path_factory):
    """Deliberate test bug: a copy of gd_nand4_cmos with a Metal1 notch (markers), run by the real
    kit DRC beside the cell as drawn (clean)."""
    d = tmp_path_factory.mktemp("drc_run")
    clean = kit._run_drc(GDS / "gd_nand4_cmos.gds", "gd_nand4_cmos", d / "clean")     # runs, not a kept verdict
    bad_gds = Damaged(GDS / "gd_nand4_cmos.gds").add(t.METAL1, 0.0, 1.0, 0.05, 1.05).write(d / "bad.gds")   # M1.a
    bad = kit._run_drc(bad_gds, "gd_nand4_cmos", d / "bad")
    assert clean.clean and not bad.clean
    return clean, bad


def _copy_run(result, dst: Path) -> Path:
    """The report and the log of a DRC run, copied into dst (the run may be another worker's)."""
    dst.mkdir(parents=True)
    (dst / result.report.name).write_bytes(result.report.read_bytes())
    (dst / "run_drc.out").write_bytes((result.report.parent / "run_drc.out").read_bytes())
    return dst


@pytest.mark.parametrize("garble", ["no report", "no log", "not xml", "other top cell", "no rule categories",
                                    "log without verdict", "log passes with markers", "log fails without markers",
                                    "exit 1 without markers", "exit 2"])
def test_garbled_drc_run_is_not_a_verdict(drc_run, tmp_path, garble):
    """Deliberate test bugs: a real DRC run's report or log garbled (each garble in turn: a file
    gone, not XML, another top cell, no rule categories, the verdict gone or contradicting the
    markers, a failing exit code); drc_report must refuse it, never give a verdict."""
    clean, bad = drc_run
    src = bad if garble in ("log passes with markers",) else clean
    d = _copy_run(src, tmp_path / "run")
    rep, log = d / src.report.name, d / "run_drc.out"
    assert kit.drc_report(d, "gd_nand4_cmos").violations == src.violations       # the copy as it is: read the same
    rc = None
    if garble == "no report":
        rep.unlink()
    elif garble == "no log":
        log.unlink()
    elif garble == "not xml":
        rep.write_text(rep.read_text()[: len(rep.read_text()) // 2])
    elif garble == "other top cell":
        rep.write_text(rep.read_text().replace("<top-cell>gd_nand4_cmos</top-cell>", "<top-cell>gd_other</top-cell>"))
    elif garble == "no rule categories":
        text = rep.read_text()
        rep.write_text(text[: text.index("<categories>")] + "<categories>\n </categories>" +
                       text[text.index("</categories>\n <cells>") + len("</categories>"):])
    elif garble == "log without verdict":
        log.write_text(log.read_text().replace(kit.DRC_PASSED, "KLayout DRC Check"))
    elif garble == "log passes with markers":
        log.write_text(log.read_text().replace(kit.DRC_FAILED, kit.DRC_PASSED))
    elif garble == "log fails without markers":
        log.write_text(log.read_text().replace(kit.DRC_PASSED, kit.DRC_FAILED))
    elif garble == "exit 1 without markers":
        rc = 1
    else:
        rc = 2
    with pytest.raises(ToolDidNotRun):
        kit.drc_report(d, "gd_nand4_cmos", rc)


def test_crashed_tool_is_run_again_then_not_a_verdict(tmp_path):
    """Deliberate test bug: stand-in tools (sh scripts) that print KLayout's crash lines. A KLayout
    crash is run again, counted: two crashes then a verdict give the verdict; a crash on every run
    is a tool failure, never a pass."""
    from guidedot.signoff import kit

    count = tmp_path / "runs"
    flaky = ["sh", "-c", f'echo x >> {count}; [ $(wc -l < {count}) -ge 3 ] || echo "{kit.CRASH}"; exit 1']
    assert kit._run(flaky, tmp_path / "run.log", tries=3) == 1
    assert len(count.read_text().splitlines()) == 3
    count.unlink()
    with pytest.raises(ToolDidNotRun, match="crashed 2 times"):
        kit._run(flaky, tmp_path / "run.log", tries=2)
    assert len(count.read_text().splitlines()) == 2
    segv = ["sh", "-c", f'echo "{kit.SEGV}"']
    with pytest.raises(ToolDidNotRun, match="crashed 3 times"):
        kit._run(segv, tmp_path / "run.log")
    assert kit._run(["true"], tmp_path / "run.log") == 0


# --- the gallery: many layouts in one kit run, each marker given to its layout ----------------------
def test_gallery_gap_past_the_deck_reach():
    from guidedot import tech as t

    assert kit.GALLERY_GAP > t.DRC_REACH


def test_gallery_fault_found_as_alone(gds, tmp_path):
    """Deliberate test bug: a copy of gd_nand4_cmos with input A's Metal1 pad grown (M1.b) among
    clean cells: the gallery gives it the markers of its own lone run, and its neighbours none."""
    from guidedot import tech as t
    from guidedot.cells import nand4_cmos as nand4

    x, y = nand4._gate(4) + t.GAT_L / 2 - 0.15, nand4.PAD_Y     # input A's gate pad (test_05)
    bad = Damaged(gds / "gd_nand4_cmos.gds").grow_right(t.METAL1, x, y, 0.06).write(tmp_path / "d.gds")
    alone = drc(bad, "gd_nand4_cmos", tmp_path / "alone").violations
    assert "M1.b" in alone
    got = kit.drc_cells({"gd_tap": gds / "gd_tap.gds", "gd_nand4_cmos": bad,
                         "gd_rombit_via": gds / "gd_rombit_via.gds"}, tmp_path / "gallery")
    assert got["gd_nand4_cmos"].violations == alone
    assert got["gd_tap"].clean and got["gd_rombit_via"].clean


def test_gallery_too_close_sees_across_cells(gds, tmp_path):
    """Deliberate test bug: a gallery of two clean cells built 0.1 um apart (under the Metal1
    space): the deck sees them as one layout and flags what neither has alone. The gallery's gap is
    what keeps them apart."""
    layouts = {"gd_tap": gds / "gd_tap.gds", "gd_rombit_via": gds / "gd_rombit_via.gds"}
    kit.gallery(layouts, tmp_path / "close.gds", gap=0.1)
    r = drc(tmp_path / "close.gds", kit.GALLERY_TOP, tmp_path / "close")
    assert not r.clean
    assert all(x.clean for x in kit.drc_cells(layouts, tmp_path / "apart").values())


def _bar(path: Path, name: str, w: float, h: float) -> Path:
    import klayout.db as db

    from guidedot import tech as t

    ly = db.Layout()
    ly.dbu = 0.001
    c = ly.create_cell(name)
    c.shapes(ly.layer(t.METAL1.layer, t.METAL1.datatype)).insert(db.DBox(0, 0, w, h))
    ly.write(str(path))
    return path


def test_gallery_stays_under_the_tiling_area(tmp_path):
    """Bars 10 x 1000 um: five span 0.85 mm2 (under the deck's 1 mm2 tiling area), six 1.06 mm2,
    which is refused before any run."""
    bars = {f"bar{i}": _bar(tmp_path / f"bar{i}.gds", f"bar{i}", 10.0, 1000.0) for i in range(6)}
    five = dict(list(bars.items())[:5])
    assert len(kit.gallery(five, tmp_path / "five.gds")) == 5
    with pytest.raises(ValueError, match="tiles"):
        kit.gallery(bars, tmp_path / "six.gds")


def test_gallery_area_edge(tmp_path):
    """Two bars 400 x 1000 um, 200 um apart: exactly the deck's 1 mm2, accepted (it tiles only above);
    the second bar one grid step wider: past it, refused."""
    a = _bar(tmp_path / "a.gds", "a", 400.0, 1000.0)
    at = {"a": a, "b": _bar(tmp_path / "b.gds", "b", 400.0, 1000.0)}
    past = {"a": a, "c": _bar(tmp_path / "c.gds", "c", 400.005, 1000.0)}
    assert len(kit.gallery(at, tmp_path / "at.gds")) == 2
    with pytest.raises(ValueError, match="tiles"):
        kit.gallery(past, tmp_path / "past.gds")


def test_gallery_marker_goes_to_the_nearest_layout():
    boxes = {"a": (0.0, 0.0, 10.0, 5.0), "b": (210.0, 0.0, 220.0, 5.0)}
    assert kit.nearest(boxes, [(5.0, 2.0)]) == "a"
    assert kit.nearest(boxes, [(209.0, 6.0), (215.0, 4.0)]) == "b"
    assert kit.nearest(boxes, [(11.0, 2.0), (12.0, 2.0)]) == "a"
    with pytest.raises(ToolDidNotRun):
        kit.nearest(boxes, [])
