"""Kit DRC (run_drc.py --no_density) is clean on every cell and on the abutment arrays; a DRC
run that did not judge the layout is never a verdict; a gallery (many layouts in one run) gives
each layout the markers of its lone run."""
import shutil
from pathlib import Path

import pytest

from guidedot.cache import BUILD, digest, memo
from guidedot.signoff import kit
from guidedot.signoff.kit import ToolDidNotRun, drc

from conftest import CELLS, drc_arrays
from damage import NAND4_PAD_A_GROWN, PAIR_TOO_CLOSE
from drc_batch import batch_drc  # noqa: F401  (a fixture: the tests' layouts in one kit run)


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


def _copy_results(src: Path, dst: Path) -> Path:
    """A kit DRC run's results (reports, logs) copied from src into dst, as that run left them."""
    dst.mkdir(parents=True)
    for f in [*src.glob("*.lyrdb"), *src.glob("*.log"), src / "run_drc.out"]:
        shutil.copy2(f, dst / f.name)
    return dst


@pytest.fixture(scope="module")
def lone(leaf_drc, batch_drc):
    """The kit DRC of NAND4_PAD_A_GROWN's copy (the gallery's, byte for byte) alone, by the
    uncached runner (as `make drc` reruns it), into a folder holding a real earlier run: a copy of
    the leaf gallery's (clean, other layouts). Kept once per CI run by their digests; returns
    the earlier run's copy (`earlier`), the run's folder and verdict, and the files left in it."""
    gds, top = batch_drc.layout(NAND4_PAD_A_GROWN)
    inputs = [gds, top, leaf_drc["gd_tap"].report]
    earlier = leaf_drc["gd_tap"].report.parent

    def run() -> dict:
        d = BUILD / "drc_batch" / f"lone_{digest(inputs)[:16]}"
        shutil.rmtree(d, ignore_errors=True)
        kept = _copy_results(earlier, d / "earlier")
        r = kit._run_drc(gds, top, _copy_results(earlier, d / "run"))
        return {"earlier": str(kept), "run": str(d / "run"), "violations": r.violations, "report": str(r.report),
                "files": sorted(f.name for f in (d / "run").iterdir())}

    return memo("drc_lone", inputs, run)


def test_a_second_run_into_the_same_folder_gives_its_own_verdict(lone):
    """Deliberate test bug: NAND4_PAD_A_GROWN, a copy of gd_nand4_cmos with a Metal1 pad grown (M1.b),
    checked by the uncached runner into a folder that holds a real earlier run on other layouts
    (the leaf gallery's, clean): the earlier report neither stops the run nor leaks into it. The
    verdict is the copy's own and its report the only one left."""
    earlier = kit.drc_report(lone["earlier"], kit.GALLERY_TOP)
    assert earlier.clean                     # what a leak would have read
    assert "M1.b" in lone["violations"]
    assert [f for f in lone["files"] if f.endswith(".lyrdb")] == [Path(lone["report"]).name] != [earlier.report.name]
    assert not (set(lone["files"]) - {"run_drc.out"}) & {f.name for f in Path(lone["earlier"]).iterdir()}
    assert kit.drc_report(lone["run"], NAND4_PAD_A_GROWN.top).violations == lone["violations"]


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
def drc_run(lone):
    """Two real kit DRC runs made anyway, no run of their own: the leaf gallery's (clean; its copy)
    and the lone run of NAND4_PAD_A_GROWN (M1.b markers): (folder, top cell) of each."""
    return (Path(lone["earlier"]), kit.GALLERY_TOP), (Path(lone["run"]), NAND4_PAD_A_GROWN.top)


def _copy_run(src: Path, top: str, dst: Path) -> tuple[Path, Path, kit.DrcResult]:
    """The report and the log of a DRC run copied into dst: (report, log, the run's result)."""
    result = kit.drc_report(src, top)
    dst.mkdir(parents=True)
    (dst / result.report.name).write_bytes(result.report.read_bytes())
    (dst / "run_drc.out").write_bytes((src / "run_drc.out").read_bytes())
    return dst / result.report.name, dst / "run_drc.out", result


@pytest.mark.parametrize("garble", ["no report", "no log", "not xml", "other top cell", "no rule categories",
                                    "log without verdict", "log passes with markers", "log fails without markers",
                                    "exit 1 without markers", "exit 2"])
def test_garbled_drc_run_is_not_a_verdict(drc_run, tmp_path, garble):
    """Deliberate test bugs: a real DRC run's report or log garbled (each garble in turn: a file
    gone, not XML, another top cell, no rule categories, the verdict gone or contradicting the
    markers, a failing exit code); drc_report must refuse it, never give a verdict. The runs are
    the leaf gallery's and the lone run of test_02 (drc_run): none is made for this test."""
    clean, bad = drc_run
    src, top = bad if garble in ("log passes with markers",) else clean
    d = tmp_path / "run"
    rep, log, was = _copy_run(src, top, d)
    assert was.clean == (src == clean[0])                      # the run as the garble needs it
    assert kit.drc_report(d, top).violations == was.violations       # the copy as it is: read the same
    rc = None
    if garble == "no report":
        rep.unlink()
    elif garble == "no log":
        log.unlink()
    elif garble == "not xml":
        rep.write_text(rep.read_text()[: len(rep.read_text()) // 2])
    elif garble == "other top cell":
        text = rep.read_text()
        assert f"<top-cell>{top}</top-cell>" in text
        rep.write_text(text.replace(f"<top-cell>{top}</top-cell>", "<top-cell>gd_other</top-cell>"))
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
        kit.drc_report(d, top, rc)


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


def test_gallery_fault_found_as_alone(lone, batch_drc):
    """Deliberate test bug: NAND4_PAD_A_GROWN, a copy of gd_nand4_cmos with input A's Metal1 pad
    grown (M1.b), among the tests' layouts in the shared gallery (tests/drc_batch.py): the gallery
    gives it exactly the markers of its own lone run, and the clean layouts beside it none."""
    assert "M1.b" in lone["violations"]
    assert batch_drc[NAND4_PAD_A_GROWN].violations == lone["violations"]
    beside = batch_drc.neighbours(NAND4_PAD_A_GROWN)
    assert len(beside) == 2 and all(batch_drc[n].clean for n in beside), {n: batch_drc[n].violations for n in beside}


def test_gallery_too_close_sees_across_cells(batch_drc, leaf_drc):
    """Deliberate test bug: PAIR_TOO_CLOSE, gd_tap and gd_rombit_via in a gallery built with a 0.1 um
    gap (under the Metal1 space), checked in the shared gallery: the deck sees them as one layout
    and flags what neither has alone; 200 um apart (the leaf gallery) both are clean. The gallery's
    gap is what keeps them apart."""
    assert not batch_drc[PAIR_TOO_CLOSE].clean
    assert leaf_drc["gd_tap"].clean and leaf_drc["gd_rombit_via"].clean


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
