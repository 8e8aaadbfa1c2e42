"""The macro datasheet (guidedot.views.datasheet): its figures, read back from the Markdown, equal
the report rows they cite, the built geometry and the configuration; a macro the report has no
run of says "not measured"; the layout picture renders headless; damaged copies of the report are
caught (a changed number by the read-back comparison, a garbled row by read_figures); the kit
SRAM comparison's area is the kit LEF's SIZE. No ngspice run."""
from __future__ import annotations

import re
import struct
from pathlib import Path

import pytest

from guidedot import tech as t
from guidedot.rom import macro
from guidedot.views.datasheet import READBACK, SRAM_DIR, ReportError, datasheet, read_figures, render_picture

from conftest import ROOT

CASES = ROOT / "tests" / "cases"
MEASURED = ["rom64x16_checker", "rom16x4"]
UNMEASURED = "rom64x16_ones"            # no run of it in reports/readback.md (rom44x7 has its period since 9bb5074)
CORNERS = ("typ", "slow", "fast")
FIGURE_SECTIONS = ("## Read from the pins on the CDL", "## Read from the pins after flat extraction")
KIT_SECTION = "## Against the kit's SRAM macros"

# Datasheet label -> the report column it must equal: (column index, that column's head, part of
# a cell that holds two figures split on the separator or None). Written here from the report's
# heads, not taken from the datasheet's code, so a wrong column there is caught.
CORNER_COLUMNS = {
    "clock-to-DOUT rise (ps)": (8, "clock-to-DOUT rise ps"), "clock-to-DOUT fall (ps)": (9, "fall ps"),
    "margin at SAE (mV)": (7, "margin at SAE mV"),
    "energy per read, VDD (pJ)": (11, "energy / read VDD pJ"), "energy per read, VCC (pJ)": (12, "VCC pJ"),
    "current while reading, VDD (uA)": (13, "reading VDD uA"), "current while reading, VCC (uA)": (14, "VCC uA"),
    "idle (CS low, CLK running), VDD (uA)": (15, "idle VDD uA"), "idle (CS low, CLK running), VCC (uA)": (16, "VCC uA"),
}
EXTRACTED_COLUMNS = {
    "clock-to-DOUT rise (ps)": (6, " / ", 0), "clock-to-DOUT fall (ps)": (6, " / ", 1),
    "energy per read, VDD (pJ)": (7, " + ", 0), "energy per read, VCC (pJ)": (7, " + ", 1),
}
LIMIT_LABELS = {"A setup (ps)": "setup", "A hold (ps)": "hold", "CS setup (ps)": "cs-setup",
                "CS hold (ps)": "cs-hold", "minimum period (ps)": "period"}
LIMIT_LINE = re.compile(r"(\w+) at (\w+) \(VDD [\d.]+ V, VCC ([\d.]+) V, [^)]*\): ([\w-]+) (-?\d+) ps reads every word")


# --- reading the page back ------------------------------------------------------------------------
def sections(md: str) -> dict[str, list[list[str]]]:
    """'## heading' -> the rows (cells) of the table under it, head and rule included."""
    out: dict[str, list[list[str]]] = {}
    head = None
    for ln in md.splitlines():
        if ln.startswith("## "):
            head = ln
        elif ln.startswith("|") and head:
            out.setdefault(head, []).append([c.strip() for c in ln.strip().strip("|").split("|")])
    return out


def section(md: str, prefix: str) -> list[list[str]]:
    found = [rows for head, rows in sections(md).items() if head.startswith(prefix)]
    assert len(found) == 1, f"one section {prefix!r}, found {len(found)}"
    return found[0]


def footnotes(md: str) -> dict[str, str]:
    return dict(re.findall(r"^\[\^(\d+)\]: (.*)$", md, re.M))


def figure(cell: str) -> tuple[str, str]:
    """'1442..1445 [^6]' -> ('1442..1445', '6')."""
    m = re.fullmatch(r"(.+?) \[\^(\d+)\]", cell)
    assert m, f"a figure without its footnote: {cell!r}"
    return m[1], m[2]


def _report_cells(line: str) -> list[str]:
    return [c.strip() for c in line.strip().strip("|").split("|")]


def report_figure(lines: list[str], n: int, label: str) -> tuple[str, str, str, str | None]:
    """(the report's text for datasheet label `label` on line n, the row's macro, corner, VCC)."""
    line = lines[n - 1]
    if not line.startswith("|"):
        m = LIMIT_LINE.match(line)
        assert m and label in LIMIT_LABELS and m[4] == LIMIT_LABELS[label], f"line {n} is no {label} search: {line[:80]!r}"
        return m[5], m[1], m[2], m[3]
    top = n - 1
    while top > 0 and lines[top - 1].startswith("|"):
        top -= 1
    head, cells = _report_cells(lines[top]), _report_cells(line)
    if len(head) == 20:
        col, name = CORNER_COLUMNS[label]
        assert head[col] == name, f"line {n}: column {col} is {head[col]!r}, not {name!r}"
        return cells[col], cells[0], cells[1], cells[3]
    if head[0] == "macro, reads":
        col, sep, part = EXTRACTED_COLUMNS[label]
        return cells[col].split(sep)[part], cells[0].split(", ")[0], cells[1], None
    assert head[:3] == ["macro", "corner", "reads every word"] and label == "minimum period (ps)", f"line {n}: {head}"
    return cells[2].removesuffix(" ps"), cells[0], cells[1], None


def compare_to_report(md: str, readback: Path, name: str, vcc: float) -> tuple[list[str], int]:
    """Every figure of the page's CDL and extraction tables against the report line its footnote
    cites, read from `readback`: (the differences, the number of figures compared). A cited line
    must be of this macro, corner and nominal VCC, and above the report's "## Before" history. A
    "not measured" cell must give a reason; one for a missing CS-low edge, a '-' in the cited row."""
    notes, lines = footnotes(md), Path(readback).read_text().splitlines()
    history = next((k for k, ln in enumerate(lines, 1) if ln.startswith("## Before")), len(lines) + 1)
    problems, compared = [], 0
    for prefix in FIGURE_SECTIONS:
        rows = section(md, prefix)
        assert rows[0] == ["figure", *CORNERS]
        cited = {}                       # corner -> a report line cited in this table
        for row in rows[2:]:
            for corner, cell in zip(CORNERS, row[1:]):
                value, ref = figure(cell)
                note = notes[ref]
                if value == "not measured":
                    if not note.startswith("not measured: "):
                        problems.append(f"{row[0]}, {corner}: not measured without a reason ({note!r})")
                    continue
                m = re.match(r"(\S+) line (\d+), ", note)
                if not m or m[1] != "reports/readback.md":
                    problems.append(f"{row[0]}, {corner}: cites no line of reports/readback.md ({note!r})")
                    continue
                n = int(m[2])
                if row[0] in CORNER_COLUMNS and prefix == FIGURE_SECTIONS[0]:
                    cited.setdefault(corner, n)
                want, macro_, corner_, vcc_ = report_figure(lines, n, row[0])
                compared += 1
                if n >= history:
                    problems.append(f"{row[0]}, {corner}: line {n} is of the earlier design (line {history} on)")
                if (macro_, corner_) != (name, corner):
                    problems.append(f"{row[0]}, {corner}: line {n} is {macro_} at {corner_}")
                if vcc_ is not None and abs(float(vcc_) - vcc) > 1e-9:
                    problems.append(f"{row[0]}, {corner}: line {n} has VCC {vcc_} V, not the nominal {vcc} V")
                if value != want:
                    problems.append(f"{row[0]}, {corner}: the page says {value}, line {n} says {want}")
        for row in rows[2:]:
            for corner, cell in zip(CORNERS, row[1:]):
                value, ref = figure(cell)
                if value == "not measured" and "no CS-low edge" in notes[ref]:
                    n = cited[corner]
                    col = CORNER_COLUMNS[row[0]][0]
                    if _report_cells(lines[n - 1])[col] != "-":
                        problems.append(f"{row[0]}, {corner}: not measured, but line {n} holds a figure")
    return problems, compared


def table_value(rows: list[list[str]], label: str) -> str:
    (row,) = [r for r in rows if r[0] == label]
    return row[1]


def number(text: str) -> float:
    return float(re.match(r"[\d,.]+", text)[0].replace(",", ""))


# --- the macros, built once per module --------------------------------------------------------------
@pytest.fixture(scope="module")
def built(tmp_path_factory):
    out = tmp_path_factory.mktemp("datasheet")
    return {case: macro.build(CASES / f"{case}.yaml", out, log=lambda m: None) for case in [*MEASURED, UNMEASURED]}


@pytest.fixture(scope="module")
def pages(built):
    """case -> its datasheet, from the report as it stands."""
    return {case: datasheet(fp.p, g, read_figures(fp.p.name), f"{case}.png") for case, (_, _, fp, g) in built.items()}


@pytest.mark.parametrize("case", MEASURED)
def test_figures_read_back_equal_the_report(built, pages, case):
    """Each figure of the CDL and extraction tables is the text of the report row its footnote
    cites (that macro, that corner, VCC at the configuration's nominal)."""
    fp = built[case][2]
    problems, compared = compare_to_report(pages[case], READBACK, case, fp.p.cfg.vcc_rp_nominal)
    assert problems == []
    assert compared >= 25, f"only {compared} figures cited a report row"


@pytest.mark.parametrize("case", MEASURED)
def test_geometry_and_supplies_read_back(built, pages, case):
    """Size, area and area per bit are the built geometry's; the VDD and VCC ranges and the margin
    to BVceo are tech.py's and the configuration's."""
    _, _, fp, g = built[case]
    cfg, md = fp.p.cfg, pages[case]
    size = section(md, "## Size")
    w, h = map(float, re.fullmatch(r"([\d.]+) x ([\d.]+) um", table_value(size, "size W x H")).groups())
    assert (w, h) == (pytest.approx(g.width, abs=0.005), pytest.approx(g.height, abs=0.005))
    assert number(table_value(size, "area")) == pytest.approx(g.width * g.height, abs=0.5)
    assert number(table_value(size, "area per bit")) == pytest.approx(g.width * g.height / (cfg.words * cfg.bits), abs=0.005)
    assert f"| column mux | {cfg.column_mux}:1 |" in md
    supplies = {r[0].split(" (")[0]: [float(v) for v in r[1:4]] for r in section(md, "## Supplies")[2:]}
    nom, tol = cfg.vcc_rp_nominal, cfg.vcc_rp_tolerance
    assert supplies["VCC"] == [pytest.approx(v, abs=0.005) for v in (nom * (1 - tol), nom, nom * (1 + tol))]
    assert supplies["VDD"] == [pytest.approx(v, abs=0.005) for v in (t.VDD_NOM * (1 - t.VDD_TOL), t.VDD_NOM, t.VDD_NOM * (1 + t.VDD_TOL))]
    assert supplies["VSS"] == [0, 0, 0]
    m = re.search(r"VCC max ([\d.]+) V is (\d+) mV below npn13G2 BVceo ([\d.]+) V", md)
    assert m and float(m[1]) == pytest.approx(cfg.vcc_rp_max, abs=0.005) and float(m[3]) == t.BVCEO_MIN
    assert int(m[2]) == round((t.BVCEO_MIN - cfg.vcc_rp_max) * 1000)
    assert f"![layout]({case}.png)" in md
    assert len(md.splitlines()) <= 100


def test_unmeasured_macro_says_not_measured(built, pages):
    """rom64x16_ones has no run in the report: every per-corner figure is "not measured" with a reason
    naming the macro, and no footnote cites a report line (nothing carried from another macro)."""
    md, notes = pages[UNMEASURED], footnotes(pages[UNMEASURED])
    figs = read_figures(UNMEASURED)
    assert not (figs.corners or figs.extracted or figs.periods or figs.limits)
    cells = [c for prefix in FIGURE_SECTIONS for r in section(md, prefix)[2:] for c in r[1:]]
    assert len(cells) >= 30
    for cell in cells:
        value, ref = figure(cell)
        assert value == "not measured"
        assert notes[ref].startswith(f"not measured: {UNMEASURED} has no ") and "reports/readback.md" in notes[ref]
    assert not [s for s in notes.values() if "readback.md line" in s]


def test_picture_renders_headless(built, tmp_path):
    """render_picture writes a PNG of the asked width, the height from the layout's extent, with
    more than a few colours (the layers drawn, not a blank)."""
    import klayout.db as kdb
    import klayout.lay as klay

    gds, _, fp, _ = built["rom16x4"]
    png = render_picture(gds, fp.p.name, tmp_path / "rom16x4.png", width=640)
    data = png.read_bytes()
    assert data[:8] == b"\x89PNG\r\n\x1a\n" and data[12:16] == b"IHDR"
    width, height = struct.unpack(">II", data[16:24])
    ly = kdb.Layout()
    ly.read(str(gds))
    box = ly.cell(fp.p.name).dbbox()
    assert width == 640 and abs(height - 640 * box.height() / box.width()) <= 1
    img = klay.PixelBuffer.read_png(str(png))
    colours = {img.pixel(x, y) for x in range(0, img.width(), 5) for y in range(0, img.height(), 5)}
    assert len(colours) > 8


def test_changed_report_number_is_caught(built, pages, tmp_path):
    """Deliberate test bug: a copy of reports/readback.md with one number of a cited row changed
    (the 64x16's clock-to-DOUT rise at typ); the read-back comparison names that figure alone,
    and passes on the report as it stands."""
    case = "rom64x16_checker"
    md, vcc = pages[case], built[case][2].p.cfg.vcc_rp_nominal
    rows = section(md, FIGURE_SECTIONS[0])
    _, ref = figure(table_value(rows, "clock-to-DOUT rise (ps)"))
    n = int(re.match(r"\S+ line (\d+), ", footnotes(md)[ref])[1])
    lines = READBACK.read_text().splitlines(keepends=True)
    cells = lines[n - 1].split("|")
    col = CORNER_COLUMNS["clock-to-DOUT rise (ps)"][0] + 1          # the split keeps the empty cell before the first |
    lo, hi = cells[col].strip().split("..")
    cells[col] = f" {lo}..{int(hi) + 7} "
    lines[n - 1] = "|".join(cells)
    copy = tmp_path / "readback.md"
    copy.write_text("".join(lines))
    problems, _ = compare_to_report(md, copy, case, vcc)
    assert problems == [f"clock-to-DOUT rise (ps), typ: the page says {lo}..{hi}, line {n} says {lo}..{int(hi) + 7}"]
    assert compare_to_report(md, READBACK, case, vcc)[0] == []


GARBLES = {
    "a cell dropped": ("| rom64x16_checker | typ | 1.2 | 1.2 | 4 |", "| rom64x16_checker | typ | 1.2 | 4 |"),
    "a range that is no number": ("| 1442..1445 |", "| 1442..l445 |"),
    "an unknown corner": ("| rom64x16_checker | slow | 5000 ps |", "| rom64x16_checker | slowest | 5000 ps |"),
    "an extracted energy without its VCC part": ("| 4.74..5.78 + 2.48..3.69 |", "| 4.74..5.78 |"),
    "a limit line with its value cut": ("period 1856 ps reads every word", "period ps reads every word"),
    "a limit line of the extraction among the CDL's": ("VCC 1.2 V, cdl, period 4 ns): period", "VCC 1.2 V, pex, period 4 ns): period"),
}


@pytest.mark.parametrize("garble", GARBLES, ids=list(GARBLES))
def test_garbled_report_row_is_refused(garble, tmp_path):
    """Deliberate test bug: one row of a copy of reports/readback.md garbled (six garbles, in
    rows of other macros too); read_figures refuses it, naming the copy and the line."""
    old, new = GARBLES[garble]
    lines = READBACK.read_text().splitlines(keepends=True)
    (n,) = [k for k, ln in enumerate(lines, 1) if old in ln][:1]
    lines[n - 1] = lines[n - 1].replace(old, new, 1)
    copy = tmp_path / "readback.md"
    copy.write_text("".join(lines))
    with pytest.raises(ReportError, match=re.escape(f"{copy}:{n}: ")):
        read_figures("rom16x4", copy)


def test_report_as_it_stands_reads():
    """The control of the garbles: the report itself reads, and rom16x4's rows (read-back runs and
    searches) carry the commit their table or line names."""
    figs = read_figures("rom16x4")
    assert figs.corners and figs.extracted and figs.periods and figs.limits
    assert all(r.source.commit for r in figs.corners + figs.periods + figs.limits)
    assert {r.source.commit for r in figs.corners if r.source.current} == {"9bb5074", "c8962d0", "5019c0f"}


@pytest.mark.parametrize("case", MEASURED)
def test_kit_sram_comparison_reads_the_kit(built, pages, case):
    """Each kit macro's size and area are its LEF's SIZE, its area per bit and the ratio follow,
    and its clock-to-DOUT rise is the Liberty's A_DOUT cell_rise at the first CLK transition and
    the load nearest 10 fF."""
    _, _, fp, g = built[case]
    md, notes = pages[case], footnotes(pages[case])
    rows = section(md, KIT_SECTION)[2:]
    assert len(rows) == 3
    for row in rows:
        name, ref = figure(row[0])
        lef = SRAM_DIR / "lef" / f"{name}.lef"
        n, w, h = next((k, float(m[1]), float(m[2])) for k, ln in enumerate(lef.read_text().splitlines(), 1)
                       if (m := re.match(r"\s*SIZE\s+([\d.]+)\s+BY\s+([\d.]+)\s*;", ln)))
        assert f"{name}.lef line {n} (SIZE)" in notes[ref]
        words, bits = map(int, re.fullmatch(r"(\d+) x (\d+)", row[1]).groups())
        assert re.match(rf"RM_IHPSG13_1P_{words}x{bits}_", name)
        assert row[2] == f"{w:g} x {h:g}"
        assert number(row[3]) == pytest.approx(w * h, abs=0.5)
        assert number(row[4]) == pytest.approx(w * h / (words * bits), abs=0.005)
        assert number(row[5]) == pytest.approx(g.width * g.height / (w * h), abs=0.005)
        lib = next((SRAM_DIR / "lib").glob(f"{name}_typ_*.lib")).read_text()
        dout = lib[lib.index("bus(A_DOUT)"):]
        rise = dout[dout.index("cell_rise"):]
        loads = [float(v) for v in re.search(r'index_2\("([^"]*)"\)', rise)[1].split(",")]
        first = [float(v) for v in re.search(r'values \("([^"]*)"', rise)[1].split(",")]
        j = min(range(len(loads)), key=lambda k: abs(loads[k] - 0.010))
        assert number(row[6].split(" / ")[0]) == pytest.approx(first[j], abs=0.0005)
