"""The extraction a bench simulates: kpex's netlist of a cell, wrapped by guidedot.signoff.pexwrap
into the CDL's pin order. The wrapper refuses an extraction it cannot stand behind: no subcircuit
or no end to it, no device or a device model of the CDL missing, no capacitance, a line that is no
element, a pin the CDL does not have. Each is shown on a garbled copy of gd_menand2's kpex output
(the untouched copy wraps to the netlist `make pex` writes)."""
from __future__ import annotations

import re

import pytest

from guidedot.signoff.pexwrap import wrap

from conftest import pex_netlist

CELL = "gd_menand2"


@pytest.fixture(scope="module")
def kpex_text():
    made = pex_netlist(CELL)                       # build/pex/<cell>.spice through `make`
    return made, made.with_name(f"{CELL}.kpex.spice").read_text()


def test_untouched_output_wraps_as_make_pex_does(kpex_text, tmp_path):
    made, text = kpex_text
    (tmp_path / "k.spice").write_text(text)
    wrap(CELL, tmp_path / "k.spice", tmp_path / "w.spice")
    assert (tmp_path / "w.spice").read_text() == made.read_text()


def _drop(text: str, pattern: str) -> str:
    """The text without the element lines matching pattern (and their continuation lines)."""
    out, skip = [], False
    for ln in text.splitlines():
        if ln.startswith("+"):
            if not skip:
                out.append(ln)
            continue
        skip = re.search(pattern, ln) is not None
        if not skip:
            out.append(ln)
    return "\n".join(out) + "\n"


GARBLES = {
    "no subcircuit": lambda t: t.replace(f".SUBCKT {CELL} ", ".SUBCKT other "),
    "no end": lambda t: re.sub(r"^\.ENDS.*$", "", t, flags=re.M),
    "no devices": lambda t: _drop(t, r"^X"),
    "no npn13G2": lambda t: _drop(t, r"npn13G2"),
    "no capacitance": lambda t: _drop(t, r"^C"),
    "a line that is no element": lambda t: re.sub(r"^(Cext_1 .*)$", r"\1\nkpex: garbled output", t, count=1, flags=re.M),
    "a pin the CDL lacks": lambda t: re.sub(rf"^(\.SUBCKT {CELL} .*)$", r"\1 EXTRA", t, count=1, flags=re.M),
}


@pytest.mark.parametrize("garble", list(GARBLES))
def test_garbled_extraction_is_refused(kpex_text, tmp_path, garble):
    _, text = kpex_text
    bad = GARBLES[garble](text)
    assert bad != text
    (tmp_path / "k.spice").write_text(bad)
    with pytest.raises(SystemExit):
        wrap(CELL, tmp_path / "k.spice", tmp_path / "w.spice")
    assert not (tmp_path / "w.spice").exists()
