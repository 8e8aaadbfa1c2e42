"""The extraction a bench simulates: kpex's netlist of a cell, wrapped by guidedot.signoff.pexwrap
into the CDL's pin order, or of a tiled stack, extracted flat. The wrapper refuses an extraction it
cannot stand behind: no subcircuit or no end to it, no device or a device model of the CDL missing,
no capacitance, a line that is no element, a pin the CDL does not have, a floating net. Each is
shown on a garbled copy of gd_menand2's kpex output (the untouched copy wraps to the netlist `make
pex` writes).

A tiled stack (gd_abut_lvs: bits, taps and edges by abutment) extracted inside its hierarchy is
refused (its leaf subcircuits hold no capacitance, a top-level net reaches no device); extracted
flat it passes, and its total capacitance is the hierarchical one's within 5 % (the flattening
lost no wire); a flat netlist with half its capacitors gone fails that comparison."""
from __future__ import annotations

import re

import pytest

from guidedot.signoff.kit import subckt_ports
from guidedot.signoff.pexwrap import (extract, extraction_problems, total_capacitance,
                                     total_mismatch, wrap)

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
    "a floating net": lambda t: re.sub(r"^(Cext_1 .*)$", r"\1\nCext_float A0 STRAY 0.1f", t, count=1, flags=re.M),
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


# --- a tiled stack: inside its hierarchy, and flat --------------------------------------------------
STACK = "gd_abut_lvs"


@pytest.fixture(scope="module")
def stack(abut, tmp_path_factory):
    """gd_abut_lvs extracted both ways: (the refused hierarchical netlist, its error, the flat one)."""
    d = tmp_path_factory.mktemp("stack")
    gds, cdl = abut / f"{STACK}.gds", abut / f"{STACK}.cdl"
    with pytest.raises(RuntimeError) as refused:
        extract(gds, STACK, cdl, d / "hier.spice", d / "hier.log")
    extract(gds, STACK, cdl, d / "flat.spice", d / "flat.log", flat=True)
    return d / "hier.spice.refused", str(refused.value), d / "flat.spice", set(subckt_ports(cdl, STACK))


def test_stack_extracted_in_its_hierarchy_is_refused(stack):
    hier, error, _, pins = stack
    assert "no capacitance" in error and "floats" in error, error
    bad = extraction_problems(hier, pins)
    assert any(b.startswith("gd_rombit_via:") and "no capacitance" in b for b in bad), bad
    assert any(b.startswith(f"{STACK}:") and "floats" in b for b in bad), bad


def test_stack_extracted_flat_is_clean_and_loses_no_capacitance(stack):
    hier, _, flat, pins = stack
    assert extraction_problems(flat, pins) == []
    assert total_mismatch(flat, hier) is None, total_mismatch(flat, hier)
    print(f"\n{STACK}: total C flat {total_capacitance(flat) * 1e15:.2f} fF, hierarchical "
          f"{total_capacitance(hier) * 1e15:.2f} fF")


def test_total_check_catches_lost_capacitance(stack, tmp_path):
    hier, _, flat, _ = stack
    caps = [ln for ln in flat.read_text().splitlines() if ln.startswith("C")]
    keep = set(caps[::2])
    halved = tmp_path / "halved.spice"
    halved.write_text("\n".join(ln for ln in flat.read_text().splitlines() if not ln.startswith("C") or ln in keep) + "\n")
    assert total_mismatch(halved, hier) is not None
