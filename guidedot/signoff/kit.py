"""Thin wrappers over the kit's own sign-off scripts (run_drc.py, run_lvs.py).

Each returns a result that says whether the tool really ran: a missing report, an empty
layout or a tool crash is an error, never a pass."""
from __future__ import annotations

import argparse
import math
import os
import re
import subprocess
import sys
import xml.etree.ElementTree as ET
from dataclasses import dataclass
from pathlib import Path

from guidedot.cache import memo

KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech"
KIT_PYTHON = os.environ.get("PYTHON_EXE", "/opt/eda/bin/python3")


class ToolDidNotRun(RuntimeError):
    """The kit script failed before it judged the layout."""


@dataclass
class DrcResult:
    violations: dict[str, int]
    report: Path

    @property
    def clean(self) -> bool:
        return not self.violations


@dataclass
class LvsResult:
    matched: bool
    log: Path


CRASH = "Crash log written"  # KLayout's own crash report (SIGSEGV seen at exit, in its destructors)
# a klayout child killed by SIGSEGV mid-run, as the kit's run_drc.py reports it (seen once in CI)
SEGV = "returned non-zero exit status 11."


def _run(cmd: list[str], log: Path, tries: int = 3) -> int:
    """Run a kit script; a KLayout crash (not a verdict) is run again, at most `tries` runs in all.
    A run that hangs is left to the caller's own limit (CI's): no clock decides a verdict here."""
    log.parent.mkdir(parents=True, exist_ok=True)
    for _ in range(tries):
        with open(log, "w") as fh:
            rc = subprocess.run(cmd, stdout=fh, stderr=subprocess.STDOUT).returncode
        text = log.read_text(errors="replace")
        if CRASH not in text and SEGV not in text:
            return rc
    raise ToolDidNotRun(f"{cmd[1] if len(cmd) > 1 else cmd[0]} crashed {tries} times; see {log}")


def layout_with_shapes(gds: Path, top: str) -> None:
    """Refuse a layout whose top cell is missing or empty: the kit would find it clean."""
    import klayout.db as db

    ly = db.Layout()
    try:
        ly.read(str(gds))
    except RuntimeError as e:
        raise ToolDidNotRun(f"{gds}: not a layout the kit can read ({e})") from None
    cell = ly.cell(top)
    if cell is None or cell.dbbox().empty():
        raise ToolDidNotRun(f"{gds}: no cell {top} with shapes")


def _run_drc(gds: Path, top: str, run_dir: Path, mp: int = 1, mode: str = "flat") -> DrcResult:
    """One run of the kit's run_drc.py (--no_density) into run_dir, and its markers."""
    layout_with_shapes(gds, top)
    run_dir.mkdir(parents=True, exist_ok=True)
    for old in [*run_dir.glob("*.lyrdb"), *run_dir.glob("*.log"), run_dir / "run_drc.out"]:
        old.unlink(missing_ok=True)            # an earlier run's results are not this run's
    cmd = [KIT_PYTHON, str(KIT / "drc" / "run_drc.py"), f"--path={gds}", f"--topcell={top}",
           "--no_density", f"--run_dir={run_dir}", f"--mp={mp}", f"--run_mode={mode}",
           f"--density_thr={len(os.sched_getaffinity(0))}"]   # KLayout's threads: the cores we may use
    return drc_report(run_dir, top, _run(cmd, run_dir / "run_drc.out"))


def drc(gds: Path, top: str, run_dir: Path, mp: int = 1, mode: str = "flat") -> DrcResult:
    """Kit DRC, --no_density. The kit's flat run mode is the default: the same rule deck as deep
    mode, and on layouts of cell and macro size 1.5x (a cell) to 3.5x (the stdcell abutment
    array) faster; deep mode is for the hierarchy of a chip."""
    run_dir = Path(run_dir)

    def run() -> dict:
        r = _run_drc(gds, top, run_dir, mp, mode)
        return {"violations": r.violations, "report": str(r.report)}

    kept = _once(["drc", Path(gds), top, mode], run)
    return DrcResult(kept["violations"], Path(kept["report"]))


# Cells of a DRC gallery stand this far apart: past the longest rule distance of the deck
# (tech.DRC_REACH, 150 um), so no rule sees two of them at once and each cell's markers are
# those of a run on it alone (tests/test_02_drc.py shows both).
GALLERY_GAP = 200.0
GALLERY_TOP = "gd_drc_gallery"
_POINT = re.compile(r"(-?\d+(?:\.\d*)?(?:e[-+]?\d+)?),(-?\d+(?:\.\d*)?(?:e[-+]?\d+)?)")


GalleryLayout = Path | tuple[Path, str]    # a GDS whose top cell is the layout's name, or (GDS, its top cell)


def _source(name: str, layout: GalleryLayout) -> tuple[Path, str]:
    return (Path(layout[0]), layout[1]) if isinstance(layout, tuple) else (Path(layout), name)


def gallery(layouts: dict[str, GalleryLayout], out: Path, gap: float = GALLERY_GAP) -> dict[str, tuple[float, ...]]:
    """One GDS (top GALLERY_TOP) with the top cell of every layout side by side, `gap` apart;
    returns each one's box (x0, y0, x1, y1) in um. A layout is a GDS whose top cell is its name,
    or (GDS, top cell): a damaged copy beside the cell it was made from (their cells are copied
    apart, under names made unique). Its extent may not pass the area above which
    the deck turns on tiled rules (filler, seal ring) that a lone layout never meets (the deck:
    en_tiles = chip_area > 1_000_000.um2; at the area itself it does not tile)."""
    import klayout.db as db

    from guidedot import tech as t

    ly = db.Layout()
    ly.dbu = 0.001
    top = ly.create_cell(GALLERY_TOP)
    boxes, x = {}, 0.0
    for name, layout in layouts.items():
        path, cell_name = _source(name, layout)
        src = db.Layout()
        src.read(str(path))
        cell = src.cell(cell_name)
        if cell is None:
            raise ToolDidNotRun(f"{path} has no cell {cell_name}")
        copy = ly.create_cell(cell_name)
        copy.copy_tree(cell)
        bb = copy.dbbox()
        if bb.empty():
            raise ToolDidNotRun(f"{path}: cell {cell_name} is empty")
        top.insert(db.DCellInstArray(copy.cell_index(), db.DTrans(x - bb.left, -bb.bottom)))
        boxes[name] = (x, 0.0, x + bb.width(), bb.height())
        x = math.ceil((x + bb.width() + gap) / t.GRID - 1e-6) * t.GRID    # next cell on the drawing grid
    bb = top.bbox()                          # the deck's extent, in database units (exact)
    area = bb.width() * bb.height()
    if area > round(t.DRC_TILING_AREA / ly.dbu ** 2):
        raise ValueError(f"a DRC gallery of {len(boxes)} layouts spans {area * ly.dbu ** 2:.7g} um2, above the "
                         f"{t.DRC_TILING_AREA:.7g} um2 over which the kit deck tiles: check fewer at once")
    ly.write(str(out))
    return boxes


def drc_cells(layouts: dict[str, GalleryLayout], run_dir: Path) -> dict[str, DrcResult]:
    """Kit DRC of many layouts (name -> GDS whose top cell is `name`, or name -> (GDS, top cell))
    in one run: a gallery of them GALLERY_GAP apart, each marker given to the layout nearest to
    it. The deck's own start-up (about 10 s, most of a small cell's run) is paid once instead of
    once per layout."""
    run_dir = Path(run_dir)

    def run() -> dict:
        run_dir.mkdir(parents=True, exist_ok=True)
        gds = run_dir / f"{GALLERY_TOP}.gds"
        boxes = gallery(layouts, gds)
        whole = _run_drc(gds, GALLERY_TOP, run_dir)
        counts = {name: {} for name in layouts}
        for cat, points in markers(whole.report):
            name = nearest(boxes, points)
            counts[name][cat] = counts[name].get(cat, 0) + 1
        if sum(sum(c.values()) for c in counts.values()) != sum(whole.violations.values()):
            raise ToolDidNotRun(f"DRC gallery: markers lost on the way to their cells ({whole.report})")
        return {"counts": counts, "report": str(whole.report)}

    kept = _once(["drc_cells", *(x for name, lay in layouts.items()
                                 for x in ((name, *_source(name, lay)) if isinstance(lay, tuple) else (name, Path(lay)))),
                  GALLERY_GAP], run)
    return {name: DrcResult(kept["counts"][name], Path(kept["report"])) for name in layouts}


def markers(report: Path) -> list[tuple[str, list[tuple[float, float]]]]:
    """(category, the points of its shape) of every marker of a KLayout report database."""
    out = []
    for item in ET.parse(report).getroot().iter("item"):
        cat = item.findtext("category", "?").strip("'")
        points = [(float(a), float(b)) for v in item.iter("value") for a, b in _POINT.findall(v.text or "")]
        out.append((cat, points))
    return out


def nearest(boxes: dict[str, tuple[float, ...]], points: list[tuple[float, float]]) -> str:
    """The layout whose box is nearest to the points (a marker inside a box: that box)."""
    if not points:
        raise ToolDidNotRun("a DRC marker without a shape cannot be given to a cell")

    def gap_to(box) -> float:
        x0, y0, x1, y1 = box
        return max(max(x0 - x, 0.0, x - x1) + max(y0 - y, 0.0, y - y1) for x, y in points)

    return min(boxes, key=lambda n: gap_to(boxes[n]))


DRC_PASSED = "KLayout DRC Check Passed"
DRC_FAILED = "KLayout DRC Check Failed"


def drc_report(run_dir: Path, top: str, rc: int | None = None) -> DrcResult:
    """The result of a kit DRC run already made in run_dir (rc: its exit code, if known). The
    run's log must give the kit's verdict and the report must be the deck's, on `top`, with its
    rule categories; the markers, the verdict and the exit code must agree. Anything else is
    a run that did not judge the layout (ToolDidNotRun), never a clean one."""
    run_dir = Path(run_dir)
    reports = sorted(run_dir.glob("*_full.lyrdb"))
    log = run_dir / "run_drc.out"
    if len(reports) != 1 or not log.is_file():
        raise ToolDidNotRun(f"DRC of {top}: {len(reports)} reports, log {'there' if log.is_file() else 'missing'} "
                            f"(exit {rc}); see {run_dir}")
    try:
        root = ET.parse(reports[0]).getroot()
    except ET.ParseError as e:
        raise ToolDidNotRun(f"DRC of {top}: {reports[0]} is not a report database ({e})") from None
    rules = root.findall("./categories/category")
    if root.findtext("top-cell") != top or "drc" not in (root.findtext("generator") or "") or not rules:
        raise ToolDidNotRun(f"DRC of {top}: {reports[0]} is not the deck's report on {top} "
                            f"(top cell {root.findtext('top-cell')!r}, {len(rules)} rule categories)")
    counts: dict[str, int] = {}
    for item in root.iter("item"):
        cat = item.findtext("category", "?").strip("'")
        counts[cat] = counts.get(cat, 0) + 1
    text = log.read_text(errors="replace")
    passed, failed = DRC_PASSED in text, DRC_FAILED in text
    if passed == failed or passed == bool(counts):
        raise ToolDidNotRun(f"DRC of {top}: the log's verdict ({'passed' if passed else 'failed' if failed else 'none'}) "
                            f"disagrees with {sum(counts.values())} markers; see {log}")
    if rc is not None and (rc not in (0, 1) or (rc == 1) != bool(counts)):
        raise ToolDidNotRun(f"DRC of {top}: exit {rc} disagrees with {sum(counts.values())} markers")
    return DrcResult(counts, reports[0])


def _run_lvs(gds: Path, cdl: Path, top: str, run_dir: Path, deep: bool = False) -> LvsResult:
    """One run of the kit's run_lvs.py into run_dir, and its verdict."""
    run_dir = Path(run_dir)
    layout_with_shapes(gds, top)
    if not Path(cdl).is_file():
        raise ToolDidNotRun(f"LVS of {top}: no netlist {cdl}")
    run_dir.mkdir(parents=True, exist_ok=True)
    # run_lvs.py reads every *.log of its run folder as its own: an earlier run's would decide this one
    for old in [*run_dir.glob("*_extracted.cir"), *run_dir.glob("*.lvsdb"), *run_dir.glob("*.log"), run_dir / "run_lvs.out"]:
        old.unlink(missing_ok=True)
    cmd = [KIT_PYTHON, str(KIT / "lvs" / "run_lvs.py"), f"--layout={gds}", f"--netlist={cdl}",
           f"--topcell={top}", f"--run_dir={run_dir}", f"--run_mode={'deep' if deep else 'flat'}"]
    return lvs_report(run_dir, top, _run(cmd, run_dir / "run_lvs.out"))


def lvs(gds: Path, cdl: Path, top: str, run_dir: Path, deep: bool = False) -> LvsResult:
    """Kit LVS; deep=True keeps the hierarchy (arrays: ports named by top-level labels only)."""
    if not Path(cdl).is_file():
        raise ToolDidNotRun(f"LVS of {top}: no netlist {cdl}")

    def run() -> dict:
        r = _run_lvs(gds, cdl, top, run_dir, deep)
        return {"matched": r.matched, "log": str(r.log)}

    kept = _once(["lvs", Path(gds), Path(cdl), *_includes(Path(cdl)), top, deep], run)
    return LvsResult(kept["matched"], Path(kept["log"]))


class PinOrderError(ValueError):
    """A view's pins are not the netlist's: no order can be compared."""


def subckt_ports(cdl: Path, top: str) -> list[str]:
    """The ports of `.SUBCKT top` in a CDL, in their order (continuation lines joined)."""
    text = re.sub(r"\n\+", " ", Path(cdl).read_text())
    m = re.search(rf"^\.SUBCKT\s+{re.escape(top)}\s+(.*)$", text, re.M | re.I)
    if not m:
        raise PinOrderError(f"{cdl}: no .SUBCKT {top}")
    return m.group(1).split()


def view_pin_order(view: Path, top: str) -> list[str]:
    """The pin order of `top` as a view other than the CDL states it: a LEF's PIN list (in its
    MACRO), or a Verilog module's port list with the ports under USE_POWER_PINS."""
    view = Path(view)
    text = view.read_text()
    if view.suffix == ".lef":
        m = re.search(rf"^MACRO\s+{re.escape(top)}\s*$(.*?)^END\s+{re.escape(top)}\s*$", text, re.M | re.S)
        pins = re.findall(r"^\s*PIN\s+(\S+)", m.group(1), re.M) if m else []
    elif view.suffix == ".v":
        text = re.sub(r"//[^\n]*|/\*.*?\*/", "", text, flags=re.S)
        text = re.sub(r"`ifdef\s+USE_POWER_PINS(.*?)`endif", r"\1", text, flags=re.S)
        m = re.search(rf"\bmodule\s+{re.escape(top)}\s*\((.*?)\)\s*;", text, re.S)
        pins = [q.strip() for q in m.group(1).split(",")] if m else []
    else:
        raise PinOrderError(f"{view}: a pin order is read from a .lef or a .v file")
    if not pins or not all(re.fullmatch(r"[\w\[\]<>]+", q) for q in pins):
        raise PinOrderError(f"{view}: no pin list of {top} ({pins})")
    return pins


def order_wrapper(gds: Path, cdl: Path, top: str, order: list[str], out: Path) -> tuple[Path, Path, str]:
    """A layout and a netlist that hold `top` one level down, for a LVS that sees the port order.
    Layout: a top cell placing `top` once, with a copy of each of its labels (the pins where the
    layout has them). Netlist: a top subcircuit instantiating the CDL by position in `order`.
    A CDL whose .SUBCKT line lists its ports in another order wires them to other pins there,
    and the compare fails; pins that are the same circuit either way still match (flat mode)."""
    import klayout.db as db

    ports = subckt_ports(cdl, top)
    if sorted(ports) != sorted(order) or len(set(order)) != len(order):
        raise PinOrderError(f"{cdl}: the ports of {top} {ports} are not the pins {order} of its other view")
    name = f"{top}_pinorder"
    ly = db.Layout()
    ly.read(str(gds))
    cell = ly.cell(top)
    if cell is None or cell.dbbox().empty():
        raise ToolDidNotRun(f"{gds} has no cell {top} with shapes")
    wrap = ly.create_cell(name)
    wrap.insert(db.CellInstArray(cell.cell_index(), db.Trans()))
    for li in ly.layer_indexes():
        for s in cell.shapes(li).each(db.Shapes.STexts):
            wrap.shapes(li).insert(s.text)
    out.mkdir(parents=True, exist_ok=True)
    opt = db.SaveLayoutOptions()
    opt.gds2_write_timestamps = False     # the same wrapper, byte for byte, every run
    ly.write(str(out / f"{name}.gds"), opt)
    (out / f"{name}.cdl").write_text(
        f"* {name}: {top} instantiated by position in the pin order of its other view\n"
        f'.INCLUDE "{Path(cdl).resolve()}"\n'
        f".SUBCKT {name} {' '.join(order)}\nX0 {' '.join(order)} {top}\n.ENDS\n")
    return out / f"{name}.gds", out / f"{name}.cdl", name


def lvs_in_order(gds: Path, cdl: Path, top: str, order_view: Path, run_dir: Path, deep: bool = False) -> LvsResult:
    """Kit LVS of `top` through its order wrapper (order_wrapper), the order read from
    order_view (view_pin_order): the kit's verdict fails a CDL with two ports swapped in its
    .SUBCKT line as well as every mismatch the plain LVS finds. Flat mode for a leaf cell;
    deep for a macro (there pins that are the same circuit either way count as swapped too)."""
    run_dir = Path(run_dir)
    wgds, wcdl, name = order_wrapper(Path(gds), Path(cdl), top, view_pin_order(order_view, top),
                                     run_dir / "wrapper")
    return lvs(wgds, wcdl, name, run_dir, deep)


def _includes(cdl: Path, seen: set[Path] | None = None) -> list[Path]:
    """Every file a CDL includes, and theirs."""
    seen = set() if seen is None else seen
    out = []
    for m in re.findall(r'^\.INCLUDE\s+"?([^"\s]+)"?', Path(cdl).read_text(), re.M | re.I):
        inc = Path(m)
        if inc not in seen:
            seen.add(inc)
            out += [inc, *_includes(inc, seen)]
    return out


def _once(inputs: list, run) -> dict:
    """A verdict of the kit tools once per layout, netlist and options (tests that check the
    same file share it); a run that raised leaves nothing behind."""
    return memo("signoff", inputs, run)


LVS_MATCH = "Congratulations! Netlists match"
LVS_DIFFER = "Netlists don't match"


def lvs_report(run_dir: Path, top: str, rc: int | None = None) -> LvsResult:
    """The result of a kit LVS run already made in run_dir (rc: its exit code, if known). A
    result is a compare that ran on `top`: its log names it as the top cell and gives exactly one
    of the kit's verdicts, and the extracted netlist is there; anything else raises
    ToolDidNotRun. So `matched` False always means a compare that found a difference."""
    log = Path(run_dir) / "run_lvs.out"
    if not log.is_file():
        raise ToolDidNotRun(f"LVS of {top} left no log (exit {rc}); see {run_dir}")
    text = log.read_text(errors="replace")
    extracted = [f for f in Path(run_dir).glob("*_extracted.cir") if f.stat().st_size]
    match, differ = LVS_MATCH in text, LVS_DIFFER in text
    cell = re.search(r"\|\s*Top Cell\s*\|\s*(\S+)", text)
    if not extracted or "KLayout run failed" in text or match == differ or not cell or cell.group(1) != top:
        raise ToolDidNotRun(f"LVS of {top} did not compare (exit {rc}, verdict "
                            f"{'both' if match and differ else 'match' if match else 'differ' if differ else 'none'}, "
                            f"top cell {cell.group(1) if cell else None}); see {log}")
    if rc not in (None, 0):
        raise ToolDidNotRun(f"LVS of {top}: exit {rc} beside a verdict; see {log}")
    return LvsResult(match, log)


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(description=__doc__)
    ap.add_argument("check", choices=["drc", "lvs"])
    ap.add_argument("cell")
    ap.add_argument("--gds", type=Path)
    ap.add_argument("--cdl", type=Path)
    ap.add_argument("--run-dir", type=Path)
    ap.add_argument("--deep", action="store_true", help="hierarchical LVS (arrays)")
    ap.add_argument("--order", type=Path, help="LVS through the order wrapper: the pin order of this "
                    "LEF or Verilog view (lvs_in_order)")
    a = ap.parse_args(argv)
    gds = a.gds or Path("build/gds") / f"{a.cell}.gds"
    run_dir = a.run_dir or Path("build") / a.check / a.cell
    if a.check == "drc":
        r = drc(gds, a.cell, run_dir)
        print(f"DRC {a.cell}: {'clean' if r.clean else r.violations}")
        return 0 if r.clean else 1
    cdl = a.cdl or Path("views/cdl") / f"{a.cell}.cdl"
    if a.order:
        r = lvs_in_order(gds, cdl, a.cell, a.order, run_dir, a.deep)
    else:
        r = lvs(gds, cdl, a.cell, run_dir, a.deep)
    print(f"LVS {a.cell}: {'match' if r.matched else 'MISMATCH'} ({r.log})")
    return 0 if r.matched else 1


if __name__ == "__main__":
    sys.exit(main())
