"""Macro configuration (YAML): what to build and from which content file.

    name: rom64x16_checker        macro name (the array's top cell is <name>_array)
    words: 64                     must equal the content file's depth
    bits: 16                      must equal the content file's width
    column_mux: 4                 only 4 in this release
    vcc_rp: {nominal: 1.2, tolerance: 0.10}   read-path supply (V) and its relative tolerance
    content: rom64x16_checker.hex             relative to this YAML file

Every error names the YAML file and the line of the offending key (from the YAML node marks)."""
from __future__ import annotations

import math
import os
import re
from dataclasses import dataclass
from pathlib import Path

import yaml

from guidedot import tech as t
from guidedot.rom.content import COLUMN_MUX, RomContent, RomInputError, read_rom

KEYS = ("name", "words", "bits", "column_mux", "vcc_rp", "content")
VCC_KEYS = ("nominal", "tolerance")
KINDS = {int: "an integer", float: "a number", str: "a string"}
NAME = re.compile(r"^[A-Za-z][A-Za-z0-9_]*$")  # a cell name and a file name


@dataclass(frozen=True)
class RomConfig:
    path: Path
    name: str
    words: int
    bits: int
    column_mux: int
    vcc_rp_nominal: float
    vcc_rp_tolerance: float
    content: RomContent

    @property
    def vcc_rp_max(self) -> float:
        return self.vcc_rp_nominal * (1 + self.vcc_rp_tolerance)


def _line(node: yaml.Node) -> int:
    return node.start_mark.line + 1


def _mapping(path: Path, node: yaml.Node, keys: tuple[str, ...], what: str) -> dict[str, tuple[yaml.Node, yaml.Node]]:
    """key -> (key node, value node); unknown, repeated and missing keys are errors."""
    if not isinstance(node, yaml.MappingNode):
        raise RomInputError(path, _line(node), f"{what} must be a mapping of {', '.join(keys)}")
    found: dict[str, tuple[yaml.Node, yaml.Node]] = {}
    for k, v in node.value:
        if k.value not in keys:
            raise RomInputError(path, _line(k), f"unknown key '{k.value}' (expected {', '.join(keys)})")
        if k.value in found:
            raise RomInputError(path, _line(k), f"key '{k.value}' repeats line {_line(found[k.value][0])}")
        found[k.value] = (k, v)
    for k in keys:
        if k not in found:
            raise RomInputError(path, _line(node), f"{what} has no '{k}'")
    return found


def _scalar(path: Path, key: yaml.Node, value: yaml.Node, kind: type):
    """The value as int, float or str; YAML's own typing (so 'bits: "16"' is an error)."""
    if not isinstance(value, yaml.ScalarNode):
        raise RomInputError(path, _line(key), f"'{key.value}' must be {KINDS[kind]}")
    v = yaml.constructor.SafeConstructor().construct_object(value)
    if isinstance(v, bool) or not (isinstance(v, kind) or (kind is float and isinstance(v, int))):
        raise RomInputError(path, _line(key), f"'{key.value}' must be {KINDS[kind]}, not {type(v).__name__} {v!r}")
    if kind is float and not math.isfinite(v):
        raise RomInputError(path, _line(key), f"'{key.value}' must be a finite number, not {v!r}")
    return float(v) if kind is float else v


def read_config(path: Path | str) -> RomConfig:
    path = Path(path)
    try:
        root = yaml.compose(path.read_text())
    except OSError as e:
        raise RomInputError(path, None, f"cannot read configuration ({e.__class__.__name__}: {e})") from None
    except yaml.MarkedYAMLError as e:
        mark = e.problem_mark or e.context_mark
        raise RomInputError(path, mark.line + 1 if mark else None, f"not valid YAML: {e.problem}") from None
    if root is None:
        raise RomInputError(path, 1, "empty configuration")
    top = _mapping(path, root, KEYS, "the configuration")
    name = _scalar(path, *top["name"], str)
    if not NAME.match(name):
        raise RomInputError(path, _line(top["name"][0]),
                            f"name '{name}' must be a letter then letters, digits or '_'")
    words = _scalar(path, *top["words"], int)
    bits = _scalar(path, *top["bits"], int)
    mux = _scalar(path, *top["column_mux"], int)
    if mux != COLUMN_MUX:
        raise RomInputError(path, _line(top["column_mux"][0]),
                            f"column_mux {mux}: only {COLUMN_MUX} in this release")
    vcc_key, vcc_node = top["vcc_rp"]
    vcc = _mapping(path, vcc_node, VCC_KEYS, "vcc_rp")
    nominal = _scalar(path, *vcc["nominal"], float)
    tol = _scalar(path, *vcc["tolerance"], float)
    if nominal <= 0:
        raise RomInputError(path, _line(vcc["nominal"][0]), f"vcc_rp nominal {nominal} V must be positive")
    if not 0 <= tol < 1:
        raise RomInputError(path, _line(vcc["tolerance"][0]),
                            f"vcc_rp tolerance {tol} must be a fraction 0 <= tol < 1 (0.10 = 10 %)")
    vmax = nominal * (1 + tol)
    if vmax >= t.VCC_RP_MAX:
        raise RomInputError(path, _line(vcc_key),
                            f"vcc_rp max {vmax:.3f} V (nominal {nominal} V + {tol:.0%}) must stay below "
                            f"{t.VCC_RP_MAX} V: npn13G2 BVceo is {t.BVCEO_MIN} V min")
    content_key, _ = top["content"]
    content_path = Path(os.path.normpath(path.parent / _scalar(path, *top["content"], str)))
    if not content_path.is_file():
        raise RomInputError(path, _line(content_key), f"content file {content_path} not found")
    content = read_rom(content_path)
    for key, mine, theirs, what in (("words", words, content.depth, "depth"),
                                    ("bits", bits, content.width, "width")):
        if mine != theirs:
            raise RomInputError(path, _line(top[key][0]),
                                f"{key} {mine} disagrees with {content.path} {what} {theirs} "
                                f"(line {content.header_lines[what]})")
    return RomConfig(path, name, words, bits, mux, nominal, tol, content)
