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
from guidedot.signoff.pexwrap import (canonical, extract, extraction_problems, total_capacitance,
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


# deliberate test bugs: garbled copies of gd_menand2's kpex output, each refused by wrap()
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
    """Deliberate test bugs: each GARBLES edit of gd_menand2's kpex output; wrap() must refuse it
    and write nothing."""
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
    """Deliberate test bug: gd_abut_lvs extracted inside its hierarchy, which must be refused.
    gd_abut_lvs extracted both ways: (the refused hierarchical netlist, its error, the flat one)."""
    d = tmp_path_factory.mktemp("stack")
    gds, cdl = abut / f"{STACK}.gds", abut / f"{STACK}.cdl"
    with pytest.raises(RuntimeError) as refused:
        extract(gds, STACK, cdl, d / "hier.spice", d / "hier.log")
    extract(gds, STACK, cdl, d / "flat.spice", d / "flat.log", flat=True)
    return d / "hier.spice.refused", str(refused.value), d / "flat.spice", set(subckt_ports(cdl, STACK))


def test_stack_extracted_in_its_hierarchy_is_refused(stack):
    """Deliberate test bug: the stack extracted inside its hierarchy; refused, its bit cells holding
    no capacitance and a top-level net floating."""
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
    """Deliberate test bug: a copy of the flat extraction with every second capacitor dropped;
    total_mismatch against the hierarchical total must flag it."""
    hier, _, flat, _ = stack
    caps = [ln for ln in flat.read_text().splitlines() if ln.startswith("C")]
    keep = set(caps[::2])
    halved = tmp_path / "halved.spice"
    halved.write_text("\n".join(ln for ln in flat.read_text().splitlines() if not ln.startswith("C") or ln in keep) + "\n")
    assert total_mismatch(halved, hier) is not None


# --- the reader of extractions on small netlists written here -------------------------------------
SMALL = """* a small extraction written for this test, not made by kpex
.SUBCKT cellx A Y VSS
X1 A n1 VSS VSS sg13_lv_nmos w=1u l=0.13u
R1 n1 n2 12.5
C1 n2 VSS 1.5f
C2 Y VSS 2f
X2 n2 Y VSS VSS sg13_lv_nmos w=1u l=0.13u
.ENDS cellx
.END
"""


def test_a_net_reached_through_a_resistor_does_not_float(tmp_path):
    """Deliberate test bugs in copies of a small extraction: a net reached by a resistor and a
    capacitor only, a capacitor's net that reaches nothing (it floats), a resistor line outside the
    subcircuit (not read). n2 holds a capacitor and reaches a device; n1 reaches X1 and, through R1,
    n2: nothing floats. Without R1's ends counted as joined, or with a resistor outside every
    subcircuit read into one, the verdict changes: R1 moved to the top level (a deliberate test bug)
    leaves n2 on X2 alone and n1 on X1 alone, still not floating, and the stray line is not read."""
    good = tmp_path / "good.spice"
    good.write_text(SMALL)
    assert extraction_problems(good, {"A", "Y", "VSS"}) == []
    only_r = tmp_path / "only_r.spice"      # deliberate test bug: n3 reached by a resistor and a capacitor only
    only_r.write_text(SMALL.replace("C1 n2 VSS 1.5f", "C1 n2 VSS 1.5f\nR2 n2 n3 4.0\nC3 n3 VSS 0.5f"))
    assert extraction_problems(only_r, {"A", "Y", "VSS"}) == []
    cut = tmp_path / "cut.spice"            # deliberate test bug: the capacitor's net reaches nothing
    cut.write_text(SMALL.replace("C1 n2 VSS 1.5f", "C1 n2 VSS 1.5f\nC3 n3 VSS 0.5f"))
    assert extraction_problems(cut, {"A", "Y", "VSS"}) == ["cellx: net n3 floats (capacitance, no device terminal, no pin)"]
    top = tmp_path / "top.spice"            # deliberate test bug: a resistor line outside the subcircuit
    top.write_text(SMALL.replace(".END\n", "R9 a b 1.0\n.END\n"))
    assert extraction_problems(top, {"A", "Y", "VSS"}) == []


def test_a_line_that_is_no_element_inside_a_subcircuit_is_refused(tmp_path):
    """Deliberate test bugs: a diode line and a truncated capacitor line inside the subcircuit of a
    small extraction; each is refused as a line that is no element."""
    for line in ("D1 n1 VSS dantenna", "C9 n1"):
        bad = tmp_path / "bad.spice"
        bad.write_text(SMALL.replace("C2 Y VSS 2f", f"C2 Y VSS 2f\n{line}"))
        assert extraction_problems(bad, {"A", "Y", "VSS"}) == [f"cellx: a line that is no element kpex writes: {line}"]


def test_canonical_names_do_not_follow_the_raw_ones():
    """Two inner nets alike but for their capacitance (1 fF and 2 fF): the canonical netlist is
    the same whichever raw name each had, so a capacitor's value decides which is n1."""
    lines = ["X1 A p VSS VSS sg13_lv_nmos w=1u l=0.13u", "X2 A q VSS VSS sg13_lv_nmos w=1u l=0.13u",
             "C1 p VSS 1f", "C2 q VSS 2f"]
    swapped = [ln.replace(" p ", " @ ").replace(" q ", " p ").replace(" @ ", " q ") for ln in lines]
    assert swapped != lines
    a, b = canonical(["A", "VSS"], lines), canonical(["A", "VSS"], swapped)
    assert a == b, (a, b)
    def net_of(value: str) -> set[str]:
        return {n for ln in a[1] if ln.startswith("C") and ln.endswith(value) for n in ln.split()[1:3]} - {"VSS"}
    assert len(net_of(" 1f")) == 1 and net_of(" 1f") != net_of(" 2f")
