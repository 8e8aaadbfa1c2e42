"""ROM content files: the text file that programs the layout and that Verilog's $readmemh reads.

    // width: 16          header comments, before the first word
    // depth: 64
    A5F0                  exactly `depth` words, one per line, each at most `width` bits
    ...                   `//` comments and blank lines anywhere

Width 1..16, depth 2..64 and a multiple of 4 (4:1 column mux, rows = depth / 4).
Only this subset of $readmemh is accepted: no `@address`, no x/z digits, no underscores,
no block comments, one word per line; anything else is an error that names file and line."""
from __future__ import annotations

import re
from dataclasses import dataclass
from pathlib import Path

WIDTH_MIN, WIDTH_MAX = 1, 16
DEPTH_MIN, DEPTH_MAX = 2, 64
COLUMN_MUX = 4

HEADER = re.compile(r"^//\s*(width|depth)\s*:\s*(.*?)\s*$", re.I)
HEX_WORD = re.compile(r"^[0-9a-fA-F]+$")


class RomInputError(ValueError):
    """Bad user input (content file or configuration); the message names file and line."""

    def __init__(self, path: Path | str, line: int | None, message: str):
        self.path, self.line = Path(path), line
        super().__init__(f"{path}:{line}: {message}" if line else f"{path}: {message}")


@dataclass(frozen=True)
class RomContent:
    path: Path
    width: int
    depth: int
    words: tuple[int, ...]
    header_lines: dict[str, int]  # "width"/"depth" -> line, for errors found later

    @property
    def rows(self) -> int:
        return self.depth // COLUMN_MUX


def _header_value(path: Path, n: int, key: str, text: str, lo: int, hi: int) -> int:
    if not re.fullmatch(r"[0-9]+", text):
        raise RomInputError(path, n, f"{key} '{text}' is not a decimal number")
    value = int(text)
    if not lo <= value <= hi:
        raise RomInputError(path, n, f"{key} {value} is out of range {lo}..{hi}")
    return value


def read_rom(path: Path | str) -> RomContent:
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except (OSError, UnicodeDecodeError) as e:
        raise RomInputError(path, None, f"cannot read content file ({e.__class__.__name__}: {e})") from None
    header: dict[str, int] = {}
    header_lines: dict[str, int] = {}
    words: list[int] = []
    for n, raw in enumerate(lines, start=1):
        line = raw.strip()
        m = HEADER.match(line)
        if m:
            key = m.group(1).lower()
            lo, hi = (WIDTH_MIN, WIDTH_MAX) if key == "width" else (DEPTH_MIN, DEPTH_MAX)
            value = _header_value(path, n, key, m.group(2), lo, hi)
            if words:
                raise RomInputError(path, n, f"'{key}' header after the first word; headers come first")
            if key in header:
                what = "contradicts" if header[key] != value else "repeats"
                raise RomInputError(path, n, f"{key} {value} {what} line {header_lines[key]} "
                                             f"({key} {header[key]})")
            if key == "depth" and value % COLUMN_MUX:
                raise RomInputError(path, n, f"depth {value} is not a multiple of {COLUMN_MUX} "
                                             f"(4:1 column mux)")
            header[key], header_lines[key] = value, n
            continue
        line = line.split("//", 1)[0].strip()  # trailing comment, as $readmemh allows
        if not line:
            continue
        missing = [k for k in ("width", "depth") if k not in header]
        if missing:
            raise RomInputError(path, n, f"word before the '// {missing[0]}: N' header")
        tokens = line.split()
        if len(tokens) > 1:
            raise RomInputError(path, n, f"{len(tokens)} words on one line; one word per line")
        word = tokens[0]
        if not HEX_WORD.match(word):
            raise RomInputError(path, n, f"word '{word}' is not hexadecimal")
        value = int(word, 16)
        if value >> header["width"]:
            raise RomInputError(path, n, f"word '{word}' is wider than {header['width']} bits")
        if len(words) == header["depth"]:
            raise RomInputError(path, n, f"more than depth {header['depth']} words")
        words.append(value)
    end = len(lines)
    for key in ("width", "depth"):
        if key not in header:
            raise RomInputError(path, max(end, 1), f"no '// {key}: N' header")
    if len(words) < header["depth"]:
        raise RomInputError(path, end, f"{len(words)} words, header says depth {header['depth']}")
    return RomContent(path, header["width"], header["depth"], tuple(words), header_lines)
