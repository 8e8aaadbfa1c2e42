"""Safety bench of the ME-NAND4 slice: device limits at three corners, the clamp's
benefit, the functional truth table, damaged netlists that must be caught, and a runner that
never passes a deck that did not run."""
from __future__ import annotations

import itertools

import pytest

from guidedot import tech
from guidedot.bench.safety import (DUTS, IREF, IREF_OPERATING, IREFS, Case, cut_clamp_diode, matrix, open_emitter, run_cases, vcc_limits,
                             vdd_limits)
from guidedot.bench.spice import CORNERS, SpiceError, run_deck


@pytest.mark.parametrize("dut,corner", list(itertools.product(DUTS, CORNERS)))
def test_safety_limits_and_clamp_benefit(dut, corner):
    outs = run_cases(matrix(duts=(dut,), corners=(corner,)))
    assert len(outs) == 2 * 2 * 2 * 4  # clamp on/off x two loads x two biases x four supply corners
    for o in outs:
        # the bench saw what it had to see: one follower per input, every combination
        assert len(o.veb) == o.n_inputs == 4, o.veb
        assert len(o.on_levels) == len(o.off_levels) == 16
    design = [o for o in outs if o.case.clamp]
    bad = {o.case.name: o.safety_violations() for o in design if o.safety_violations()}
    assert not bad, bad
    wrong = {o.case.name: o.function_errors() for o in design if o.function_errors()}
    assert not wrong, wrong
    # the clamp's benefit: every case's worst reverse Vbe is lower with it than with VCL on VSS,
    # and the corner's worst case by at least 0.1 V
    key = lambda o: (o.case.vdd, o.case.vcc, o.case.load, o.case.iref)  # noqa: E731
    without = {key(o): o for o in outs if not o.case.clamp}
    for o in design:
        assert o.veb_max < without[key(o)].veb_max, (o.case.name, o.veb_max, without[key(o)].veb_max)
    assert max(o.veb_max for o in design) <= max(o.veb_max for o in without.values()) - 0.1


@pytest.mark.parametrize("dut", DUTS)
def test_clamp_diode_cut_is_caught(dut):
    """Cutting the clamp diode off VCL leaves VCL to MBIAS (pulled to VDD): the inverter lows no
    longer pull the bases down and the selected dot stays high. The functional check catches it
    (the safety bench does not: bases sit higher, reverse Vbe falls)."""
    lo, hi = vdd_limits()
    (o,) = run_cases([Case(dut, "typ", hi, vcc_limits()[1], edits={"gd_clamp": cut_clamp_diode}, tag="t_clampcut")])
    errs = o.function_errors()
    assert any("selected" in e and "deselected" not in e for e in errs), errs


@pytest.mark.parametrize("dut,corner", [(d, c) for d in DUTS for c in ("typ", "slow")])
def test_open_dotted_emitter_is_caught(dut, corner):
    """Q1's emitter contact removed: input A1 alone low no longer lifts the dot, so that address
    term is lost; the functional truth table flags exactly the combination A=1011 (A0..A3)."""
    lo, hi = vdd_limits()
    (o,) = run_cases([Case(dut, corner, lo, vcc_limits()[0], edits={dut: open_emitter(1)}, tag="t_q1open")])
    errs = o.function_errors()
    assert errs, "one address term lost and the functional check passed"
    assert all("A=1011" in e for e in errs), errs


def test_healthy_slice_passes_functional_check_at_the_damage_conditions():
    """The same conditions as the damaged cases, undamaged: the check is not failing everything."""
    lo, hi = vdd_limits()
    outs = run_cases([Case(d, "typ", hi, vcc_limits()[1], tag="t_healthy") for d in DUTS]
                     + [Case(d, "slow", lo, vcc_limits()[0], tag="t_healthy") for d in DUTS])
    assert all(not o.function_errors() for o in outs), [o.function_errors() for o in outs]


def test_limits_are_the_process_spec_values():
    assert (tech.BVCEO_MIN, tech.BVEBO_MIN) == (1.4, 1.0)
    assert vdd_limits() == (1.08, 1.32) and vcc_limits() == (1.08, 1.32)


DECK_OK = """* ok
V1 a 0 1
R1 a 0 1k
.control
op
let x = v(a)
echo "x_val = $&x"
echo "sim_done = 1"
.endc
.end
"""


def test_runner_reads_values():
    r = run_deck("t_runner_ok", DECK_OK, need=["x_val"])
    assert r["x_val"] == pytest.approx(1.0)


@pytest.mark.parametrize("deck,need,what", [
    (DECK_OK.replace("R1 a 0 1k", "R1 a 0 nomodel_xyz w=1"), ["x_val"], "bad netlist"),
    (DECK_OK, ["x_val", "y_val"], "missing value"),
    (DECK_OK.replace('echo "sim_done = 1"\n', ""), ["x_val"], "deck did not reach its end"),
    (DECK_OK.replace("let x = v(a)", "meas op nothing find v(zz) at=0\nlet x = v(a)"), ["x_val"], "failed measure"),
])
def test_runner_refuses_a_deck_that_did_not_run(deck, need, what):
    with pytest.raises(SpiceError, match="deck.sp"):
        run_deck("t_runner_bad_" + what.replace(" ", "_"), deck, need=need)


def test_bias_range_is_the_operating_range():
    """The sweep spans the weakest sink and the decoder's operating bias (report_me, Liberty,
    vectors all run at 150 uA): the stated dot levels must hold at the operating point too."""
    from guidedot.views import liberty
    from guidedot.bench import me_vs_cmos
    from guidedot.bench import vectors
    assert IREFS == (IREF, IREF_OPERATING) and IREF == 20e-6
    assert IREF_OPERATING == me_vs_cmos.IREF == liberty.IREF == vectors.IREF == 150e-6
    assert {c.iref for c in matrix()} == set(IREFS)


def test_stated_dot_high_is_the_minimum_over_the_bias_range(tmp_path):
    """reports/safety.md's "dot high min" (read by guidedot.bench.vectors for the Verilog comparison) is
    the lowest over both biases: the operating bias gives the lower dot. Damaged copy: a report of
    the weak-sink bias alone states a level the operating point does not reach, and is caught."""
    from guidedot.bench import vectors
    from guidedot.bench.safety import report
    lo, clo = vdd_limits()[0], vcc_limits()[0]
    outs = run_cases([Case(DUTS[0], "slow", lo, clo, load="rc", iref=i, tag="t_bias") for i in IREFS])
    operating = next(o for o in outs if o.case.iref == IREF_OPERATING)
    assert operating.dot_high_min < next(o for o in outs if o.case.iref == IREF).dot_high_min
    full, weak = tmp_path / "full.md", tmp_path / "weak.md"
    full.write_text(report(outs, [], 0.0))
    weak.write_text(report([o for o in outs if o.case.iref == IREF], [], 0.0))
    assert vectors.dot_levels("slow", full).high_min <= operating.dot_high_min
    assert vectors.dot_levels("slow", weak).high_min > operating.dot_high_min, "damaged report not caught"
    # the committed report covers the operating point
    assert vectors.dot_levels("slow").high_min <= operating.dot_high_min
