"""Proofs too long for every CI run, kept by digest (as reports/safety.md and the Liberty are).

The full run is a make target that writes a committed report: the run that made it (commit and
command), the digest of every input it is made from (code, decks, netlists or the layout's
extraction key, the kit's models, ngspice), and its figures in tables. CI checks that the digest
is today's, checks every figure the report states against its limit, and runs again the part
that decides each gate, whose figures must equal the report's within the bench's tolerance.

A report is read strictly: a missing heading, table, column or digest line, a cell that is no
number, a NaN, is a ProofError, never a pass or a skip."""
from __future__ import annotations

import math
import re
from dataclasses import dataclass
from pathlib import Path

from guidedot import cache

RUN_LINE = "Run: "
DIGEST_LINE = "Inputs digest (sha1 of the bench code, decks, netlists or layout key, kit models and ngspice): "


class ProofError(RuntimeError):
    """A kept report that cannot be read as a proof: stale, cut, garbled, or a figure missing."""


def digest(inputs) -> str:
    """cache.digest of the inputs (files by content, netlists without their comment lines)."""
    return cache.digest(inputs)


def head(title: str, command: str, run: str, inputs_digest: str, intro: str = "") -> str:
    """The lines every kept report starts with: title, what it is, the run and the digest."""
    lines = [f"# {title}", ""]
    if intro:
        lines += [intro, ""]
    lines += [f"{RUN_LINE}commit `{run}`, command `{command}`.", "",
              f"{DIGEST_LINE}`{inputs_digest}`", ""]
    return "\n".join(lines)


@dataclass
class Stated:
    commit: str
    command: str
    digest: str


def stated(report: Path) -> Stated:
    """The run and digest a report states; ProofError if either line is missing or garbled."""
    if not Path(report).is_file():
        raise ProofError(f"{report}: no such report")
    text = Path(report).read_text()
    run = re.search(rf"^{re.escape(RUN_LINE)}commit `([^`]+)`, command `([^`]+)`\.$", text, re.M)
    dig = re.search(rf"^{re.escape(DIGEST_LINE)}`([0-9a-f]{{40}})`$", text, re.M)
    if not run or not dig:
        raise ProofError(f"{report}: no {'run line' if not run else 'inputs digest line'} (a kept report states both)")
    return Stated(run.group(1), run.group(2), dig.group(1))


def check_current(report: Path, today: str) -> Stated:
    """The report's run, if its digest is today's; else ProofError naming the command to run."""
    s = stated(report)
    if s.digest != today:
        raise ProofError(f"{report}: made from other inputs (digest {s.digest[:12]}, today's {today[:12]}): "
                         f"run `{s.command}` and commit the report")
    return s


def table(report: Path, heading: str, columns: tuple[str, ...]) -> list[dict[str, str]]:
    """The rows of the table right under `## heading` (its first table), as column -> cell, with
    exactly `columns` as its header; ProofError if the heading, the table or a column is missing,
    a row is ragged or the table is empty."""
    text = Path(report).read_text()
    lines = text.splitlines()
    try:
        at = lines.index(f"## {heading}")
    except ValueError:
        raise ProofError(f"{report}: no section '## {heading}'") from None
    rows = []
    i = at + 1
    while i < len(lines) and not lines[i].startswith("|"):
        if lines[i].startswith("#"):
            raise ProofError(f"{report}: section '{heading}' has no table")
        i += 1
    if i >= len(lines):
        raise ProofError(f"{report}: section '{heading}' has no table")
    head_cells = _cells(lines[i])
    if tuple(head_cells) != tuple(columns):
        raise ProofError(f"{report}: section '{heading}' has columns {head_cells}, not {list(columns)}")
    if i + 1 >= len(lines) or not re.fullmatch(r"\|(\s*:?-+:?\s*\|)+", lines[i + 1].strip()):
        raise ProofError(f"{report}: section '{heading}': no rule line under the header")
    for n, ln in enumerate(lines[i + 2:], start=i + 3):
        if not ln.startswith("|"):
            break
        cells = _cells(ln)
        if len(cells) != len(columns):
            raise ProofError(f"{report}:{n}: {len(cells)} cells in a table of {len(columns)} columns")
        rows.append(dict(zip(columns, cells)))
    if not rows:
        raise ProofError(f"{report}: section '{heading}': an empty table")
    return rows


def _cells(line: str) -> list[str]:
    return [c.strip() for c in line.strip().strip("|").split("|")]


def number(cell: str, where: str = "") -> float:
    """A table cell as a float ('+213', '-16', '1.75'); ProofError for anything else (a dash,
    text, NaN, inf)."""
    try:
        x = float(cell)
    except ValueError:
        raise ProofError(f"{where}: '{cell}' is no number") from None
    if not math.isfinite(x):
        raise ProofError(f"{where}: '{cell}' is not a finite number")
    return x


def numbers(cell: str, where: str = "") -> list[float]:
    """A cell of space-separated numbers."""
    parts = cell.split()
    if not parts:
        raise ProofError(f"{where}: an empty cell")
    return [number(p, where) for p in parts]
