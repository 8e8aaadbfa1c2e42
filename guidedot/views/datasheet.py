"""A one-page Markdown datasheet of a ROM macro: its build (plan, geometry), the slice grid and
metal assignment (guidedot.tech), pins, supplies, the figures measured on it (reports/readback.md)
and IHP's installed single-port SRAM macros of the nearest sizes (the kit's LEF and Liberty, read
when the page is written, so nothing of the kit is copied into the repository).

Every figure names its source: a report figure by a footnote giving the report file, line,
section and the commit its row (or its table's commit line) names; the others in a source
column. A figure the report does not hold for this macro reads "not measured" with the reason:
nothing is carried from another macro, nor from the design the report keeps as history (its
sections from the first "## Before" heading on, measured with the earlier timer)."""
from __future__ import annotations

import math
import re
from dataclasses import dataclass, field
from pathlib import Path

from guidedot import tech as t

ROOT = Path(__file__).resolve().parents[2]
READBACK = ROOT / "reports" / "readback.md"
SRAM_DIR = t.PDK_ROOT / "libs.ref" / "sg13g2_sram"
CORNERS = ("typ", "slow", "fast")
HISTORY = re.compile(r"^## Before\b")       # this heading and all below it: the earlier design
KIT_NEAREST = 3
# The kit Liberty's table point read: its sharpest CLK edge, and the read-back bench's DOUT load.
KIT_LOAD_PF = 0.010

# --- the report's rows ------------------------------------------------------------------------------
_NUM = r"[+-]?\d+(?:\.\d+)?"
_R1 = rf"{_NUM}(?:\.\.{_NUM})?"                 # a value or a range lo..hi
_HASH = r"[0-9a-f]{7,40}"
KIND = {
    "name": r"[A-Za-z]\w*",
    "corner": "|".join(CORNERS),
    "num": _NUM,
    "num-": rf"{_NUM}|-",
    "frac": r"\d+ / \d+",
    "range": rf"{_NUM}\.\.{_NUM}",
    "r1-": rf"{_R1}|-",
    "r1": _R1,
    "ps": r"-?\d+ ps",
    "hash": _HASH,
    "text": r"\S.*",
    "margin": rf"[+-]\d.*|not run|\(above\)",
    "name, reads": r"[A-Za-z]\w*, \S.*",
    "rise / fall": rf"{_R1} / {_R1}",
    "vdd + vcc": rf"{_R1} \+ {_R1}",
}

# kind of table -> (its head, the key and kind of each column)
TABLES: dict[str, tuple[tuple[str, ...], tuple[tuple[str, str], ...]]] = {
    "corner": (
        ("macro", "corner", "VDD V", "VCC V", "period ns", "words right", "CS-low kept", "margin at SAE mV",
         "clock-to-DOUT rise ps", "fall ps", "CLK -> SAE ps", "energy / read VDD pJ", "VCC pJ", "reading VDD uA",
         "VCC uA", "idle VDD uA", "VCC uA", "VG V", "VCL V", "ngspice s"),
        (("macro", "name"), ("corner", "corner"), ("vdd", "num"), ("vcc", "num"), ("period", "num"),
         ("words", "frac"), ("cs_kept", "frac"), ("margin", "range"), ("dout_rise", "range"),
         ("dout_fall", "range"), ("clk_sae", "range"), ("e_vdd", "range"), ("e_vcc", "range"),
         ("i_read_vdd", "num"), ("i_read_vcc", "num"), ("i_idle_vdd", "num-"), ("i_idle_vcc", "num-"),
         ("vg", "range"), ("vcl", "range"), ("ngspice", "num"))),
    "extracted": (
        ("macro, reads", "corner", "extracted: least stored 0 / stored 1 mV (sigma)", "CDL: least margin mV (sigma)",
         "sense time, WL -> SAE, extracted ps", "CLK -> SAE extracted ps", "clock-to-DOUT extracted ps (rise / fall)",
         "energy per read extracted, VDD + VCC at 1.2 V pJ"),
        (("macro_reads", "name, reads"), ("corner", "corner"), ("margin", "margin"), ("margin_cdl", "margin"),
         ("sense", "r1-"), ("clk_sae", "r1"), ("dout", "rise / fall"), ("energy", "vdd + vcc"))),
    "period": (
        ("macro", "corner", "reads every word", "does not", "runs", "commit"),
        (("macro", "name"), ("corner", "corner"), ("passes", "ps"), ("fails", "ps"), ("runs", "text"),
         ("commit", "hash"))),
}
LIMIT_KINDS = ("period", "setup", "hold", "cs-setup", "cs-hold")
_LIMIT = re.compile(
    rf"(?P<macro>[A-Za-z]\w*) at (?P<corner>{KIND['corner']}) \(VDD (?P<vdd>{_NUM}) V, VCC (?P<vcc>{_NUM}) V, "
    rf"(?:(?P<netlist>cdl), )?period (?P<period>{_NUM}) ns\): (?P<kind>{'|'.join(LIMIT_KINDS)}) (?P<value>-?\d+) ps reads every word, "
    rf"(?P<fails>-?\d+) ps does not \(\d+ runs: [^)]*\); commit (?P<commit>{_HASH})(?: \((?P<note>.*)\))?")
_LIMIT_LINE = re.compile(r"[A-Za-z]\w* at \w+ \(VDD .*reads every word")     # a line that must match _LIMIT
_HASHES = re.compile(r"\b(?=[0-9a-f]*[a-f])(?=[0-9a-f]*\d)[0-9a-f]{7,40}\b")


class ReportError(ValueError):
    """A report row that cannot be read: names the file and the line."""

    def __init__(self, path: Path, line: int, message: str):
        self.path, self.line = path, line
        super().__init__(f"{path}:{line}: {message}")


def _show(path: Path) -> str:
    path = Path(path)
    for base, shown in ((ROOT, ""), (t.PDK_ROOT.parent, "$PDK_ROOT/")):
        try:
            return shown + str(path.resolve().relative_to(base.resolve()))
        except ValueError:
            pass
    return str(path)


@dataclass(frozen=True)
class Source:
    """Where a figure stands: the row's line, its section, and the commit the row names (its own
    cell, or its table's commit line; None when neither names exactly one)."""
    file: Path
    line: int
    section: str
    commit: str | None
    note: str = ""
    lead_line: int | None = None
    current: bool = True

    def cite(self) -> str:
        if self.commit:
            c = f"commit {self.commit}" + (f" ({self.note})" if self.note else "")
        else:
            c = "the row names no commit" + (f" (the paragraph above its table, line {self.lead_line}, names its "
                                             "runs')" if self.lead_line else "")
        return f'{_show(self.file)} line {self.line}, "{self.section}", {c}'


@dataclass(frozen=True)
class Row:
    """One row of a report table (or one limit-search line): the report's text, column by column."""
    kind: str                   # corner | extracted | period | limit
    source: Source
    macro: str
    corner: str
    cells: dict[str, str]

    def num(self, key: str) -> float:
        return float(self.cells[key])


@dataclass(frozen=True)
class Figures:
    """Every row of reports/readback.md for one macro, in file order."""
    name: str
    readback: Path
    corners: list[Row] = field(default_factory=list)      # the 20-column read-back tables
    extracted: list[Row] = field(default_factory=list)    # "Every read after extraction"
    periods: list[Row] = field(default_factory=list)      # "The shortest period after extraction"
    limits: list[Row] = field(default_factory=list)       # "<macro> at <corner> (...): setup ..." lines
    history: str = ""                                     # the heading the report's history starts at


def _cells(line: str) -> list[str]:
    s = line.strip()
    s = s[1:] if s.startswith("|") else s
    s = s[:-1] if s.endswith("|") else s
    return [c.strip() for c in s.split("|")]


def _lead(lines: list[str], i: int) -> tuple[int | None, str]:
    """The paragraph above the table whose head is lines[i]: (its first line number, its text)."""
    j = i - 1
    while j >= 0 and not lines[j].strip():
        j -= 1
    end = j
    while j >= 0 and lines[j].strip() and not lines[j].startswith(("#", "|")):
        j -= 1
    if end <= j:
        return None, ""
    return j + 2, " ".join(ln.strip() for ln in lines[j + 1:end + 1])


def _lead_commit(lead: str) -> str | None:
    """The one commit a table's lead names as 'commit X' and no other hash beside it."""
    named = set(re.findall(rf"\bcommit ({_HASH})\b", lead))
    return named.pop() if len(named) == 1 and set(_HASHES.findall(lead)) <= named else None


def parse_report(path: Path = READBACK) -> tuple[list[Row], str]:
    """Every row of the known tables and every limit line of the report, and the heading its
    history starts at; a row that does not read raises ReportError (file and line)."""
    path = Path(path)
    lines = path.read_text().splitlines()
    rows: list[Row] = []
    heads = {head: kind for kind, (head, _) in TABLES.items()}
    seen: set[str] = set()
    section, history, history_line = "", "", None
    i = 0
    while i < len(lines):
        ln = lines[i]
        n = i + 1
        if ln.startswith("#"):
            section = ln.lstrip("#").strip()
            if history_line is None and HISTORY.match(ln):
                history, history_line = ln.strip(), n
        current = history_line is None
        if ln.startswith("|"):
            j = i
            while j < len(lines) and lines[j].startswith("|"):
                j += 1
            kind = heads.get(tuple(_cells(ln)))
            if kind:
                seen.add(kind)
                lead_line, lead = _lead(lines, i)
                # the lead's commit line, else (a lead naming no hash) the one its heading names
                table_commit = _lead_commit(lead) or (None if _HASHES.search(lead) else _lead_commit(section))
                _, cols = TABLES[kind]
                if j - i < 2 or not all(set(c) <= set("-: ") and c for c in _cells(lines[i + 1])):
                    raise ReportError(path, n + 1, f"the {kind} table's head has no rule under it")
                for k in range(i + 2, j):
                    rows.append(_table_row(path, k + 1, lines[k], kind, cols, section, table_commit,
                                           lead_line, current))
            i = j
            continue
        if _LIMIT_LINE.match(ln):
            m = _LIMIT.fullmatch(ln.strip())
            if not m:
                raise ReportError(path, n, f"a limit-search line that does not read: {ln.strip()[:80]!r}")
            cells = {k: m[k] for k in ("vdd", "vcc", "period", "kind", "value", "fails")}
            src = Source(path, n, section, m["commit"], m["note"] or "", None, current)
            rows.append(Row("limit", src, m["macro"], m["corner"], cells))
        i += 1
    missing = set(TABLES) - seen
    if missing:
        raise ReportError(path, len(lines), f"no table with the head of {sorted(missing)}: the report's layout changed")
    return rows, history


def _table_row(path: Path, n: int, line: str, kind: str, cols, section: str, table_commit: str | None,
               lead_line: int | None, current: bool) -> Row:
    cells = _cells(line)
    if len(cells) != len(cols):
        raise ReportError(path, n, f"{len(cells)} cells in a row of the {kind} table, need {len(cols)}")
    out: dict[str, str] = {}
    for (key, k), text in zip(cols, cells):
        if not re.fullmatch(KIND[k], text):
            raise ReportError(path, n, f"column '{key}' of the {kind} table: {text!r} is not {k}")
        out[key] = text
    if kind == "extracted":
        out["macro"], out["reads"] = out["macro_reads"].split(", ", 1)
        out["dout_rise"], out["dout_fall"] = out["dout"].split(" / ")
        out["e_vdd"], out["e_vcc"] = out["energy"].split(" + ")
    if kind == "period":
        out["passes"], out["fails"] = out["passes"][:-3], out["fails"][:-3]
    own = out.get("commit") or {h for v in cells for h in _HASHES.findall(v)}
    if isinstance(own, set):
        own = own.pop() if len(own) == 1 else None
    src = Source(path, n, section, own or table_commit, "", lead_line, current)
    return Row(kind, src, out["macro"], out["corner"], out)


def read_figures(name: str, readback: Path = READBACK) -> Figures:
    """Every row of the report for macro `name` (the whole report is read, and any row that does
    not read is refused, whichever macro it is of)."""
    rows, history = parse_report(Path(readback))
    mine = [r for r in rows if r.macro == name]
    return Figures(name, Path(readback), [r for r in mine if r.kind == "corner"],
                   [r for r in mine if r.kind == "extracted"], [r for r in mine if r.kind == "period"],
                   [r for r in mine if r.kind == "limit"], history)


# --- the kit's SRAM macros ---------------------------------------------------------------------------
@dataclass(frozen=True)
class KitSram:
    name: str
    words: int
    bits: int
    lef: Path
    size_line: int
    width: float
    height: float

    @property
    def area(self) -> float:
        return self.width * self.height


@dataclass(frozen=True)
class KitTiming:
    """Figures of one kit Liberty: the CLK -> DOUT arc at (the first CLK transition, the DOUT load
    nearest KIT_LOAD_PF), address setup / hold at the first transitions (the larger of the rise
    and fall constraints), the CLK edge's energy in a read."""
    lib: Path
    line: int                  # A_DOUT's timing group
    slew_ns: float
    load_pf: float
    rise_ns: float
    fall_ns: float
    setup_ns: float
    hold_ns: float
    read_pj: float


def lef_size(lef: Path) -> tuple[float, float, int]:
    for n, ln in enumerate(Path(lef).read_text().splitlines(), 1):
        m = re.match(rf"\s*SIZE\s+({_NUM})\s+BY\s+({_NUM})\s*;", ln)
        if m:
            return float(m[1]), float(m[2]), n
    raise ValueError(f"{lef}: no SIZE statement")


def kit_srams(kit: Path = SRAM_DIR) -> list[KitSram]:
    """The kit's single-port SRAM macros (words x bits from the name, size from the LEF)."""
    out = []
    for lef in sorted((kit / "lef").glob("RM_IHPSG13_1P_*.lef")):
        m = re.match(r"RM_IHPSG13_1P_(\d+)x(\d+)(_|$)", lef.stem)
        if m:
            w, h, n = lef_size(lef)
            out.append(KitSram(lef.stem, int(m[1]), int(m[2]), lef, n, w, h))
    return out


def nearest_srams(words: int, bits: int, kit: Path = SRAM_DIR, n: int = KIT_NEAREST) -> list[KitSram]:
    """The n kit macros nearest in words and bits (each counted as a factor either way)."""
    def far(s: KitSram):
        return (abs(math.log(s.words / words)) + abs(math.log(s.bits / bits)),
                abs(math.log(s.words * s.bits / (words * bits))), s.name)
    return sorted(kit_srams(kit), key=far)[:n]


def _uncomment(text: str) -> str:
    return re.sub(r"/\*.*?\*/", lambda m: "\n" * m[0].count("\n"), text, flags=re.S)


def _groups(text: str, head: str, base: int = 0):
    """(argument, body, offset in the file) of each `head(argument) { body }` group in text."""
    for m in re.finditer(rf"\b{head}\s*\(([^)]*)\)\s*\{{", text):
        depth, k = 1, m.end()
        while depth:
            if k >= len(text):
                raise ValueError(f"group {head}({m[1]}) is not closed")
            depth += {"{": 1, "}": -1}.get(text[k], 0)
            k += 1
        yield m[1].strip().strip('"'), text[m.end():k - 1], base + m.start()


def _table(body: str) -> tuple[list[float], list[float], list[list[float]]]:
    def floats(s: str) -> list[float]:
        return [float(v) for v in s.replace("\\", "").split(",") if v.strip()]
    i1 = re.search(r'index_1\s*\(\s*"([^"]*)"', body)
    i2 = re.search(r'index_2\s*\(\s*"([^"]*)"', body)
    vals = re.search(r"values\s*\((.*?)\)\s*;", body, re.S)
    if not vals:
        raise ValueError("a table without values")
    rows = [floats(s) for s in re.findall(r'"([^"]*)"', vals[1])] or [floats(vals[1])]   # a scalar is unquoted
    return floats(i1[1]) if i1 else [], floats(i2[1]) if i2 else [], rows


def _attr(body: str, key: str) -> str | None:
    m = re.search(rf"\b{key}\s*:\s*\"?([^\";\n]*)", body)
    return m[1].strip() if m else None


def kit_timing(lib: Path) -> KitTiming:
    """Read one kit Liberty; its units must be ns, pF and V (energy in pF V^2 = pJ)."""
    text = _uncomment(Path(lib).read_text())
    units = (_attr(text, "time_unit"), re.search(r"capacitive_load_unit\s*\(\s*1\s*,\s*pf\s*\)", text),
             _attr(text, "voltage_unit"))
    if units[0] != "1ns" or not units[1] or units[2] != "1V":
        raise ValueError(f"{lib}: units {units[0]}, {units[2]}: need 1ns, 1 pF, 1V")
    ((_, dout, off),) = [g for g in _groups(text, "bus") if g[0] == "A_DOUT"]
    ((_, arc, arc_off),) = [g for g in _groups(dout, "timing", off) if _attr(g[1], "related_pin") == "A_CLK"]
    delay = {}
    for edge in ("cell_rise", "cell_fall"):
        ((_, body, _),) = list(_groups(arc, edge))
        i1, i2, rows = _table(body)
        j = min(range(len(i2)), key=lambda k: abs(i2[k] - KIT_LOAD_PF))
        delay[edge] = (rows[0][j], i1[0], i2[j])
    ((_, addr, _),) = [g for g in _groups(text, "bus") if g[0] == "A_ADDR"]
    check = {}
    for kind in ("setup_rising", "hold_rising"):
        bodies = [g[1] for g in _groups(addr, "timing") if _attr(g[1], "timing_type") == kind]
        check[kind] = max(_table(b)[2][0][0] for body in bodies for b in
                          [g[1] for e in ("rise_constraint", "fall_constraint") for g in _groups(body, e)])
    ((_, clk, _),) = [g for g in _groups(text, "pin") if g[0] == "A_CLK"]
    read = [g[1] for g in _groups(clk, "internal_power")
            if (_attr(g[1], "when") or "").replace(" ", "") == "A_MEN&!A_WEN&A_REN"]
    ((_, power, _),) = list(_groups(read[0], "rise_power"))
    return KitTiming(Path(lib), text.count("\n", 0, arc_off) + 1, delay["cell_rise"][1], delay["cell_rise"][2],
                     delay["cell_rise"][0], delay["cell_fall"][0], check["setup_rising"], check["hold_rising"],
                     _table(power)[2][0][0])


def kit_liberty(s: KitSram, corner: str = "typ") -> Path | None:
    libs = sorted((s.lef.parent.parent / "lib").glob(f"{s.name}_{corner}_*.lib"))
    return libs[0] if libs else None


# --- the page ---------------------------------------------------------------------------------------
class _Notes:
    """Footnotes in order of first use, one per distinct text."""

    def __init__(self) -> None:
        self.texts: list[str] = []

    def ref(self, text: str) -> str:
        if text not in self.texts:
            self.texts.append(text)
        return f"[^{self.texts.index(text) + 1}]"

    def lines(self) -> list[str]:
        return [f"[^{k}]: {s}" for k, s in enumerate(self.texts, 1)]


def default_pins(p) -> list[tuple[str, str, str, str]]:
    """(name, direction, use, layer) from the netlist's ports: direction and use as the LEF writer
    names them, the layer left to the LEF."""
    from guidedot.rom.netlist import POWER, ports
    from guidedot.views.lef import pin_use

    def direction(q: str) -> str:
        return "OUTPUT" if q.startswith("DOUT") else "INOUT" if q in POWER else "INPUT"
    return [(q, direction(q), pin_use(q), "see LEF") for q in ports(p)]


def _pin_rows(pins) -> list[tuple[str, str, str, str]]:
    """Bus pins of one direction, use and layer in one row (A0..A5)."""
    groups: list[list] = []
    for name, d, u, layer in pins:
        m = re.fullmatch(r"([A-Za-z_]+)(\d+)", name)
        last = groups[-1] if groups else None
        if m and last and last[0] == m[1] and last[2] + 1 == int(m[2]) and last[3:] == [d, u, layer]:
            last[2] = int(m[2])
            continue
        groups.append([m[1] if m else name, int(m[2]) if m else None, int(m[2]) if m else None, d, u, layer])
    return [(f"{g[0]}{g[1]}..{g[0]}{g[2]}" if g[1] is not None and g[2] > g[1] else
             f"{g[0]}{g[1] if g[1] is not None else ''}", *g[3:]) for g in groups]


def _missing(f: Figures, what: str, rows: list[Row], corner: str, extra: str = "") -> str:
    """Why a figure is not measured: no current row of its kind for this macro (at this corner).
    Rows of the report's history at this corner are named as not carried."""
    here = " at this corner" + extra if any(r.source.current for r in rows) else ""
    why = f"not measured: {f.name} has no {what}{here} in {_show(f.readback)}"
    if any(not r.source.current and r.corner == corner for r in rows):
        why += f'; its runs from "{f.history}" on are of the earlier design and not carried'
    return why


def _pick(rows: list[Row], corner: str, **match: float | str) -> Row | None:
    """The current row at this corner matching the given cells, the one with the most reads first."""
    ok = [r for r in rows if r.source.current and r.corner == corner and
          all((abs(r.num(k) - v) < 1e-9) if isinstance(v, float) else r.cells[k] == v for k, v in match.items())]
    def reads(r: Row) -> int:
        return int(r.cells["words"].split(" / ")[1]) if "words" in r.cells else 0
    return max(ok, key=reads, default=None)


def _row_cite(r: Row) -> str:
    c = r.cells
    what = {"corner": f"VDD {c.get('vdd')} V, VCC {c.get('vcc')} V, period {c.get('period')} ns, "
                      f"{c.get('words')} words right",
            "extracted": f"{c.get('reads')}",
            "period": f"runs {c.get('runs')}",
            "limit": f"{c.get('kind')} search, VDD {c.get('vdd')} V, VCC {c.get('vcc')} V"}[r.kind]
    return f"{r.source.cite()}: the row {r.macro}, {r.corner} ({what})"


def _figure_rows(f: Figures, notes: _Notes, vcc: float, spec: list[tuple[str, str, str]]) -> list[str]:
    """Table rows `| label | typ | slow | fast |` of spec (label, kind of row, key); a limit's key
    is the limit's kind (setup, hold, ...), its figure the value searched."""
    what = {"corner": "read-back run on the CDL", "limit": "search of this limit on the CDL",
            "extracted": "read-back run after extraction", "period": "period search after extraction"}
    out = []
    for label, kind, key in spec:
        cells = []
        for corner in CORNERS:
            if kind == "corner":
                rows, r = f.corners, _pick(f.corners, corner, vcc=vcc)
                why = _missing(f, what[kind], rows, corner, f" with VCC {vcc:g} V")
            else:
                rows = {"extracted": f.extracted, "period": f.periods,
                        "limit": [x for x in f.limits if x.cells["kind"] == key]}[kind]
                r = _pick(rows, corner)
                why = _missing(f, what[kind], rows, corner)
            text = None if r is None else r.cells["value" if kind == "limit" else key]
            if r is None:
                cells.append(f"not measured {notes.ref(why)}")
            elif text == "-":
                cells.append("not measured " + notes.ref(
                    "not measured: the run cited in this column has no CS-low edge ('-' in its row)"))
            else:
                cells.append(f"{text} {notes.ref(_row_cite(r))}")
        out.append(f"| {label} | " + " | ".join(cells) + " |")
    return out


CDL_SPEC = [
    ("A setup (ps)", "limit", "setup"), ("A hold (ps)", "limit", "hold"),
    ("CS setup (ps)", "limit", "cs-setup"), ("CS hold (ps)", "limit", "cs-hold"),
    ("minimum period (ps)", "limit", "period"),
    ("clock-to-DOUT rise (ps)", "corner", "dout_rise"), ("clock-to-DOUT fall (ps)", "corner", "dout_fall"),
    ("margin at SAE (mV)", "corner", "margin"),
    ("energy per read, VDD (pJ)", "corner", "e_vdd"), ("energy per read, VCC (pJ)", "corner", "e_vcc"),
    ("current while reading, VDD (uA)", "corner", "i_read_vdd"), ("current while reading, VCC (uA)", "corner", "i_read_vcc"),
    ("idle (CS low, CLK running), VDD (uA)", "corner", "i_idle_vdd"),
    ("idle (CS low, CLK running), VCC (uA)", "corner", "i_idle_vcc"),
]
PEX_SPEC = [
    ("minimum period (ps)", "period", "passes"),
    ("clock-to-DOUT rise (ps)", "extracted", "dout_rise"), ("clock-to-DOUT fall (ps)", "extracted", "dout_fall"),
    ("energy per read, VDD (pJ)", "extracted", "e_vdd"), ("energy per read, VCC (pJ)", "extracted", "e_vcc"),
]


def _kit_section(p, g, notes: _Notes, kit: Path) -> list[str]:
    cfg = p.cfg
    if not (kit / "lef").is_dir():
        return [f"No SRAM macros in the kit ({_show(kit)} has no lef/): no comparison."]
    out = ["IHP's single-port SRAM macros (RAM: write port, BIST) nearest in words and bits, read from the "
           "kit when this page was written: size from the LEF, the rest from the typ Liberty (1.20 V, 25 C; "
           f"CLK -> DOUT at the table's sharpest CLK edge and the load nearest {KIT_LOAD_PF * 1000:g} fF, "
           "setup / hold at the sharpest edges, energy of a read's CLK edge).", "",
           "| kit macro | words x bits | size um | area um2 | um2 per bit | this macro's area / kit's "
           "| clock-to-DOUT rise / fall ns | A setup / hold ns | energy per read pJ |",
           "|---|---|---|---|---|---|---|---|---|"]
    area = g.width * g.height
    for s in nearest_srams(cfg.words, cfg.bits, kit):
        lib = kit_liberty(s)
        src = f"{_show(s.lef)} line {s.size_line} (SIZE)"
        if lib:
            k = kit_timing(lib)
            timing = [f"{k.rise_ns:.3f} / {k.fall_ns:.3f}", f"{k.setup_ns:.3f} / {k.hold_ns:.3f}", f"{k.read_pj:.2f}"]
            src += (f"; {_show(lib)} (A_DOUT's CLK arc at line {k.line}, CLK transition {k.slew_ns:g} ns, load "
                    f"{k.load_pf:g} pF; A_ADDR setup_rising / hold_rising; A_CLK internal_power when "
                    "A_MEN & !A_WEN & A_REN)")
        else:
            timing = ["no Liberty in the kit"] * 3
            src += "; no typ Liberty in the kit"
        out.append(f"| {s.name} {notes.ref(src)} | {s.words} x {s.bits} | {s.width:g} x {s.height:g} | "
                   f"{s.area:,.0f} | {s.area / (s.words * s.bits):.2f} | {area / s.area:.2f} | " + " | ".join(timing) + " |")
    return out


def datasheet(p, g, figures: Figures, picture: str | None, pins: list[tuple[str, str, str, str]] | None = None,
              kit: Path = SRAM_DIR, block: tuple[float, float] | None = None) -> str:
    """The page for macro p (guidedot.rom.plan.Plan) of geometry g, its report rows `figures`
    (read_figures(p.name)), the layout picture's file name if there is one, its pins as
    (name, direction, use, layer) (default: default_pins(p)) and the block LEF's SIZE if written."""
    cfg = p.cfg
    if figures.name != p.name:
        raise ValueError(f"figures of {figures.name} given for {p.name}")
    notes = _Notes()
    bits = cfg.words * cfg.bits
    area = g.width * g.height
    vmin, vmax = cfg.vcc_rp_nominal * (1 - cfg.vcc_rp_tolerance), cfg.vcc_rp_max
    use = t.METAL_USE
    out = [f"# {p.name}: ROM, {cfg.words} words x {cfg.bits} bits", "",
           f"Content `{_show(cfg.content.path)}`, configuration `{_show(cfg.path)}`. Written by "
           "guidedot.views.datasheet; every figure names its source (a source column or a footnote)."
           + (f" ![layout]({picture})" if picture else ""), ""]
    out += ["## Size, grid and metals", "", "| figure | value | source |", "|---|---|---|",
            f"| size W x H | {g.width:.2f} x {g.height:.2f} um | the footprint, its PR boundary (guidedot.rom.plan.geometry) |",
            *([f"| block (LEF SIZE) W x H | {block[0]:g} x {block[1]:g} um = {block[0] * block[1]:,.0f} um2 | "
               f"{p.name}.lef: every drawn shape, rounded out to the routing pitch |"] if block else []),
            f"| area | {area:,.0f} um2 | W x H |",
            f"| area per bit | {area / bits:.2f} um2 | area / ({cfg.words} x {cfg.bits}) |",
            f"| row / column pitch, bit row | {t.ROW_PITCH:g} / {t.COL_PITCH:g} / {t.HALF_ROW:g} um | guidedot/tech.py "
            "ROW_PITCH (two CoreSite rows), COL_PITCH, HALF_ROW |",
            f"| column mux | {cfg.column_mux}:1 | the configuration (column_mux) |",
            f"| wordlines / bitlines | {use['wordline']} / {use['bitline']} | guidedot/tech.py METAL_USE |",
            f"| VDD / VSS; VCC and bias VB | {use['VDD/VSS']}; {use['read-path supply VCC_RP and bias VB']} | "
            "guidedot/tech.py METAL_USE |", ""]
    out += ["## Pins", "", "| pin | direction | use | layer |", "|---|---|---|---|",
            *(f"| {n} | {d} | {u} | {layer} |" for n, d, u, layer in _pin_rows(pins or default_pins(p))), ""]
    if block:
        out += [f"Signal pins at the bottom edge; {p.name}.lef blocks Metal1 to Metal4 over the whole block but for "
                "the pins; a router crosses above on Metal5 and TopMetal1 where its OBS leaves room, and on TopMetal2.", ""]
    out += ["## Supplies", "", "| supply | min V | nominal V | max V | source |", "|---|---|---|---|---|",
            f"| VDD (CMOS core) | {t.VDD_NOM * (1 - t.VDD_TOL):.2f} | {t.VDD_NOM:.2f} | {t.VDD_NOM * (1 + t.VDD_TOL):.2f} "
            f"| guidedot/tech.py VDD_NOM, VDD_TOL ({t.VDD_TOL:.0%}) |",
            f"| VCC (read path, npn13G2 collectors) | {vmin:.2f} | {cfg.vcc_rp_nominal:.2f} | {vmax:.2f} "
            f"| the configuration (vcc_rp: nominal {cfg.vcc_rp_nominal:g} V, tolerance {cfg.vcc_rp_tolerance:g}) |",
            "| VSS | 0 | 0 | 0 | ground |", "",
            f"VCC max {vmax:.2f} V is {round((t.BVCEO_MIN - vmax) * 1000)} mV below npn13G2 BVceo {t.BVCEO_MIN:g} V min "
            f"(guidedot/tech.py BVCEO_MIN); the configuration reader refuses a max at or above {t.VCC_RP_MAX:g} V "
            "(VCC_RP_MAX).", ""]
    out += [f"## Read from the pins on the CDL (no wiring), VCC at the nominal {cfg.vcc_rp_nominal:g} V", "",
            "| figure | typ | slow | fast |", "|---|---|---|---|",
            *_figure_rows(figures, notes, cfg.vcc_rp_nominal, CDL_SPEC), ""]
    out += ["## Read from the pins after flat extraction", "", "| figure | typ | slow | fast |", "|---|---|---|---|",
            *_figure_rows(figures, notes, cfg.vcc_rp_nominal, PEX_SPEC), ""]
    out += ["## Against the kit's SRAM macros", "", *_kit_section(p, g, notes, kit), ""]
    # a table follows its heading directly: the page stays within one page as footnotes grow
    out = [ln for k, ln in enumerate(out) if not (ln == "" and k and out[k - 1].startswith("#"))]
    return "\n".join([*out, *notes.lines()]) + "\n"


# --- the Verilog model's timing --------------------------------------------------------------------
def _worst(text: str) -> float:
    """The greatest of a report cell "a..b" or "a" (ps), in seconds."""
    return max(float(x) for x in text.split("..")) * 1e-12


def model_timing(f: Figures, vcc: float, corner: str = "typ") -> tuple[dict[str, float | None], str]:
    """The timing the behavioural model's specify block takes from the reports, at `corner`:
    clock-to-DOUT the slowest of the read-back after extraction (else of the CDL run at VCC
    nominal), the period after extraction (else the CDL search), setup and hold of A and CS from
    the CDL searches; None where the report has none. The second value names the rows used."""
    out: dict[str, float | None] = dict.fromkeys(("t_cq_rise", "t_cq_fall", "setup_a", "hold_a", "setup_cs",
                                                  "hold_cs", "period", "width_high", "width_low"))
    used = []
    r = _pick(f.extracted, corner) or _pick(f.corners, corner, vcc=vcc)
    if r is not None:
        out["t_cq_rise"], out["t_cq_fall"] = _worst(r.cells["dout_rise"]), _worst(r.cells["dout_fall"])
        used.append(f"clock-to-DOUT: {_row_cite(r)}")
    r = _pick(f.periods, corner)
    if r is not None:
        out["period"] = float(r.cells["passes"]) * 1e-12
        used.append(f"period: {_row_cite(r)}")
    for key, kind in (("period", "period"), ("setup_a", "setup"), ("hold_a", "hold"), ("setup_cs", "cs-setup"),
                      ("hold_cs", "cs-hold")):
        r = _pick([x for x in f.limits if x.cells["kind"] == kind], corner)
        if r is not None and out[key] is None:
            out[key] = float(r.cells["value"]) * 1e-12
            used.append(f"{key}: {_row_cite(r)}")
    return out, f"{corner}; " + ("; ".join(used) if used else f"no row of {f.name} in {_show(f.readback)}")


# --- the picture ------------------------------------------------------------------------------------
def render_picture(gds: Path, top: str, png: Path, width: int = 800) -> Path:
    """The layout of cell `top` as a PNG `width` pixels wide (height from the cell's aspect), every
    hierarchy level shown, in the kit's layer colours; KLayout's LayoutView needs no display."""
    import klayout.lay as lay

    lv = lay.LayoutView()
    cv = lv.load_layout(str(gds), True)
    ly = lv.cellview(cv).layout()
    cell = ly.cell(top)
    if cell is None:
        raise ValueError(f"{gds}: no cell {top}")
    lv.select_cell(cell.cell_index(), cv)
    lyp = t.KLAYOUT_TECH / "sg13g2.lyp"
    if lyp.is_file():
        lv.load_layer_props(str(lyp), cv, True)
    lv.set_config("text-visible", "false")     # labels would hide the cells at this scale
    lv.max_hier()
    lv.zoom_fit()
    box = cell.dbbox()
    height = max(1, round(width * box.height() / box.width()))
    png = Path(png)
    png.parent.mkdir(parents=True, exist_ok=True)
    lv.save_image_with_options(str(png), width, height, 0, 1, 0, box.enlarged(box.width() / 100, box.height() / 100), False)
    return png
