"""What the tests of a kept report share (guidedot/bench/proof.py: a report with its run and digest
lines and its tables, each under `## heading`).

* The standard garbles of such a report, made on its text: REPORT_GARBLES (the report itself),
  TABLE_GARBLES (a table of it). Each test takes the ones its reader meets and adds its own; every
  garbled copy must be refused (SAYS: what proof.py says of each it refuses).
* The checks of a kept table's limits that the wordline-driver tests (33, 37, 38) make on their
  rows (guidedot/bench/wldrv.py: Gate, limit_faults, tightest, mismatches): a figure one step past
  and one step inside each limit, as the first, middle and last row; the tightest row found in
  either order; a doubled figure and two swapped edges caught by the rerun comparison.
"""
from __future__ import annotations

import math
import re
from pathlib import Path
from typing import Callable

import pytest

from guidedot.bench import proof, wldrv

REPORT_GARBLES = ("report missing", "digest stale", "digest line gone", "run line gone")
TABLE_GARBLES = ("heading renamed", "a row cut", "a row twice", "a NaN cell", "an inf cell", "a dash cell",
                 "a cell no number", "a column gone", "a column renamed", "a row short", "table emptied")
# what proof.py's reading says of each garble it refuses (a row cut or twice is the reader's to name)
SAYS = {"report missing": "no such report", "digest stale": "made from other inputs",
        "digest line gone": "no inputs digest line", "run line gone": "no run line", "heading renamed": "no section",
        "a NaN cell": "not a finite number", "an inf cell": "not a finite number", "a dash cell": "is no number",
        "a cell no number": "is no number", "a column gone": "has columns", "a column renamed": "has columns",
        "a row short": "cells in a table of", "table emptied": "an empty table"}
_CELL = {"a NaN cell": "nan", "an inf cell": "inf", "a dash cell": "-", "a cell no number": "1.2x"}
_DIGEST = re.compile(rf"^({re.escape(proof.DIGEST_LINE)}`)([0-9a-f]{{40}})`$", re.M)


# --- garbles ---------------------------------------------------------------------------------------
def _cells(line: str) -> list[str]:
    return line.strip().strip("|").split("|")


def _line(cells: list[str]) -> str:
    return "|" + "|".join(cells) + "|"


def _table(lines: list[str], heading: str) -> tuple[int, int, list[int]]:
    """(the heading's line, the header's, the rows') of the table under `## heading`."""
    at = lines.index(f"## {heading}")
    head = next(i for i in range(at + 1, len(lines)) if lines[i].startswith("|"))
    end = next((i for i in range(head + 2, len(lines)) if not lines[i].startswith("|")), len(lines))
    return at, head, list(range(head + 2, end))


def _row(lines: list[str], body: list[int], row: int | str | None) -> int:
    """The line of a row: its middle one (None), by index, or the one row starting with `row`."""
    if row is None:
        return body[len(body) // 2]
    if isinstance(row, int):
        return body[row]
    (k,) = [i for i in body if lines[i].startswith(row)]
    return k


def _column(lines: list[str], head: int, column: str | None) -> int:
    names = [c.strip() for c in _cells(lines[head])]
    return len(names) - 1 if column is None else names.index(column)


def rows_of(text: str, heading: str) -> list[str]:
    """The row lines of the table under `## heading`."""
    lines = text.splitlines()
    return [lines[i] for i in _table(lines, heading)[2]]


def row(text: str, heading: str, start: str) -> str:
    """The one row of the table under `## heading` whose line starts with `start`."""
    lines = text.splitlines()
    return lines[_row(lines, _table(lines, heading)[2], start)]


def stating(text: str, digest: str) -> str:
    """The report's text with its digest line stating `digest`."""
    return _DIGEST.sub(rf"\g<1>{digest}`", text)


def with_cell(text: str, heading: str, row: int | str | None, column: str | None, new: str) -> str:
    """The text with one cell of the table under `## heading` set to `new`: in `row` (the start of
    its line, or its index; the middle row if None) and `column` (the last if None)."""
    lines = text.splitlines()
    _, head, body = _table(lines, heading)
    k, j = _row(lines, body, row), _column(lines, head, column)
    cells = _cells(lines[k])
    cells[j] = f" {new} "
    lines[k] = _line(cells)
    return "\n".join(lines) + "\n"


def garbled(text: str, how: str, heading: str = "", row: int | str | None = None,
            column: str | None = None) -> str | None:
    """The report's text garbled `how` (one of REPORT_GARBLES, TABLE_GARBLES); None: the report
    missing. A table garble is made in the table under `## heading`, in `row` and `column` as
    with_cell takes them."""
    if how == "report missing":
        return None
    if how == "digest stale":
        now = _DIGEST.search(text).group(2)
        return stating(text, "1" * 40 if now == "0" * 40 else "0" * 40)
    if how in ("digest line gone", "run line gone"):
        start = proof.DIGEST_LINE if how == "digest line gone" else proof.RUN_LINE
        return re.sub(rf"^{re.escape(start)}.*\n", "", text, flags=re.M)
    if how in _CELL:
        return with_cell(text, heading, row, column, _CELL[how])
    lines = text.splitlines()
    at, head, body = _table(lines, heading)
    k, j = _row(lines, body, row), _column(lines, head, column)
    if how == "heading renamed":
        lines[at] += " (renamed)"
    elif how == "a row cut":
        del lines[k]
    elif how == "a row twice":
        lines.insert(k, lines[k])
    elif how == "a column gone":
        for i in (head, head + 1, *body):
            lines[i] = _line([c for n, c in enumerate(_cells(lines[i])) if n != j])
    elif how == "a column renamed":
        cells = _cells(lines[head])
        cells[j] = f" {cells[j].strip()} (renamed) "
        lines[head] = _line(cells)
    elif how == "a row short":
        lines[k] = lines[k].rsplit("|", 2)[0] + "|"
    elif how == "table emptied":
        del lines[body[0]:body[-1] + 1]
    else:
        raise ValueError(f"no garble {how!r}")
    return "\n".join(lines) + "\n"


def written(path: Path, text: str, new: str | None) -> Path:
    """`path` holding `new`, a garbled copy of `text` (which it must differ from); nothing for None
    (the report missing)."""
    if new is not None:
        assert new != text
        path.write_text(new)
    return path


def refuses(read: Callable[[Path], object], folder: Path, text: str, how: str, **where):
    """`read` takes good.md (the text) and refuses bad.md (the text garbled `how`, made `where`):
    ProofError naming bad.md. Returns what read made of good.md."""
    good = folder / "good.md"
    good.write_text(text)
    bad = written(folder / "bad.md", text, garbled(text, how, **where))
    got = read(good)
    with pytest.raises(proof.ProofError, match="bad.md"):
        read(bad)
    return got


def said(read: Callable[[Path], list[str]], path: Path) -> str:
    """What a gate says of a report: its ProofError's message, or its faults ('': read as a proof)."""
    try:
        return " ".join(read(path))
    except proof.ProofError as e:
        return str(e)


# --- limits of a kept table (guidedot/bench/wldrv.py) -----------------------------------------------
def check_tightest_runs_again(rows: list[dict], gates: tuple[wldrv.Gate, ...], name: str,
                              key: Callable[[dict], tuple], floors: dict[str, float],
                              run: Callable[..., dict], figures: Callable[..., dict],
                              check: Callable[[dict, str], list[str]]) -> None:
    """The row the report shows closest to the limit of gate `name`, simulated again (run(*key)
    gives the bench's values, figures(*key, values) the row): the bench's function holds (check),
    the row meets every limit and equals the report's within tolerance."""
    g = next(x for x in gates if x.name == name)
    row = wldrv.tightest(rows, g, key)
    cell, corner, ncol = key(row)
    v = run(cell, corner, ncol)
    sim = figures(cell, corner, ncol, v)
    print(f"\n{name}: {cell} {corner} {ncol} col, margin {g.margin(row):g} to {g.columns}")
    assert not check(v, corner)
    assert not wldrv.limit_faults([sim], gates, key)
    assert not wldrv.mismatches(row, sim, floors)


def check_at_limits(rows: list[dict], gate: wldrv.Gate, floors: dict[str, float], side: str,
                    faults: Callable[[list[dict]], list[str]], key: Callable[[dict], tuple]) -> None:
    """In copies of the rows, a figure of the gate one step (its column's floor) past (side 'past')
    or inside each finite limit, as the first, middle and last row: past, faults(rows) names that
    row and figure alone; inside, none."""
    for col in gate.columns:
        for at in (0, len(rows) // 2, len(rows) - 1):
            for limit, sign in ((gate.lo(rows[at]), -1), (gate.hi(rows[at]), +1)):
                if not math.isfinite(limit):
                    continue
                rs = [dict(r) for r in rows]
                rs[at][col] = limit + sign * floors[col] * (1 if side == "past" else -1)
                found = faults(rs)
                if side == "past":
                    name = " ".join(map(str, key(rs[at])))
                    assert len(found) == 1 and found[0].startswith(f"{name}: {col} "), found
                else:
                    assert found == []


def check_tightest_in_either_order(rows: list[dict], gate: wldrv.Gate, key: Callable[[dict], tuple]) -> None:
    """In copies of the rows, the first or the last row made the closest to the gate's limit (half
    the least margin from it, in each figure the gate holds): tightest picks it with the rows in
    order and reversed."""
    least = min(gate.margin(r) for r in rows)
    for col in gate.columns:
        for at in (0, len(rows) - 1):
            rs = [dict(r) for r in rows]
            lo, hi = gate.lo(rs[at]), gate.hi(rs[at])
            near_lo = math.isfinite(lo) and (not math.isfinite(hi) or rs[at][col] - lo < hi - rs[at][col])
            rs[at][col] = lo + least / 2 if near_lo else hi - least / 2
            for order in (rs, rs[::-1]):
                assert key(wldrv.tightest(order, gate, key)) == key(rs[at])


def check_doubled_is_caught(rows: list[dict], floors: dict[str, float], every: bool = False) -> None:
    """Each row as it is passes the rerun comparison; each figure doubled in turn fails it (each
    figure above twice its tolerance; `every`: each figure must be)."""
    for r in rows:
        assert wldrv.mismatches(r, r, floors) == [], r
        for col, floor in floors.items():
            resolved = abs(r[col]) > 2 * wldrv.tolerance(r[col], floor)
            assert resolved or not every, (r, col)
            if resolved:
                assert wldrv.mismatches(r, {**r, col: 2 * r[col]}, floors), (r, col)


def check_swapped_is_caught(row: dict, a: str, b: str, floors: dict[str, float]) -> None:
    """The row with figures a and b swapped: the rerun comparison names both."""
    assert len(wldrv.mismatches(row, {**row, a: row[b], b: row[a]}, floors)) == 2, row
