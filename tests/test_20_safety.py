"""Safety bench of the ME-NAND4 slice: device limits at three corners, the clamp's
benefit, the functional truth table, the deliberate test bugs of tests/faults/netlists.py (the
clamp diode cut, a dotted emitter opened) that its functional check must catch, and a runner
that never passes a deck that did not run.

The full matrix (both slices, three corners, four supply limits, two loads, two biases, with and
without the clamp, and the extracted slices: 288 cases) is `make safety`, which writes
reports/safety.md with the digest of every input it depends on. Here: that digest is today's, every
case of the report is safe and functional and shows the clamp's benefit, and a covering subset of
the matrix (every load, bias, clamp state and both supply extremes, at every corner, for both
slices) is simulated again and must give the report's numbers."""
from __future__ import annotations

import itertools
import os

import pytest

from guidedot import tech
from guidedot.bench.safety import (DUTS, IREF, IREF_OPERATING, IREFS, REPORT, Case, case_key,
                                   inputs_digest, matrix, report_digest, report_rows, row_values,
                                   run_cases, vcc_limits, vdd_limits)
from guidedot.bench.spice import CORNERS, SpiceError, run_deck

from faults import damaged
from faults.netlists import cut_clamp_diode, open_emitter


# --- the committed report: current, complete, passing -------------------------------------------
def test_safety_report_is_current():
    assert report_digest() == inputs_digest(), (
        "reports/safety.md was made from other inputs (bench, decks, netlists, kit models or ngspice): "
        "run `make safety` and commit the report")


def report_faults(path=REPORT) -> list[str]:
    """What is wrong with a safety report: a case of the matrix missing, a design case (with the
    clamp) unsafe or not functional, the clamp not lowering a case's reverse Vbe, or a corner's
    worst case lowered by less than 0.1 V."""
    rows = report_rows(path)
    want = [case_key(c) for c in matrix()] + [case_key(c) for c in matrix(clamps=(True,), source="kpex")]
    bad = [f"missing: {k}" for k in want if k not in rows]
    for k, r in rows.items():
        if k[4] and (r["safe"] != "ok" or r["function"] != "ok"):
            bad.append(f"{k}: safe {r['safe']}, function {r['function']}")
    veb = {k: float(r["rev. Vbe max"]) for k, r in rows.items()}
    for k, v in veb.items():
        off = (*k[:4], False, *k[5:])
        if k[4] and off in veb and not v < veb[off]:
            bad.append(f"{k}: reverse Vbe {v} not below {veb[off]} without the clamp")
    for corner in CORNERS:
        w = [v for k, v in veb.items() if k[1] == corner and k[4]]
        wo = [v for k, v in veb.items() if k[1] == corner and not k[4]]
        if w and wo and max(w) > max(wo) - 0.1:
            bad.append(f"{corner}: the clamp lowers the worst reverse Vbe by {max(wo) - max(w):.3f} V < 0.1 V")
    return bad


def test_safety_report_covers_the_matrix_and_passes():
    assert not report_faults(), report_faults()


def test_report_check_catches_a_bad_report(tmp_path):
    """Deliberate test bugs: copies of reports/safety.md with one case marked VIOLATION, and with
    one case removed; report_faults must flag both."""
    text = REPORT.read_text()
    row = next(ln for ln in text.splitlines() if ln.startswith("| gd_menand4_n1 | slow | 1.32 | 1.32 | yes |"))
    unsafe = tmp_path / "unsafe.md"
    unsafe.write_text(text.replace(row, row.replace("| ok | ok |", "| VIOLATION | ok |")))
    short = tmp_path / "short.md"
    short.write_text(text.replace(row + "\n", ""))
    assert report_faults(unsafe) and report_faults(short)


@pytest.mark.parametrize("garble", ["no section", "other columns", "a column short", "not a number",
                                    "unknown verdict", "a case twice"])
def test_garbled_report_is_refused(tmp_path, garble):
    """Deliberate test bugs: copies of reports/safety.md with the section renamed, a column renamed,
    a column short, a number garbled, an unknown verdict, a case twice. The "Every case" table is
    read whole or refused with its file and line, never in part."""
    text = REPORT.read_text()
    row = next(ln for ln in text.splitlines() if ln.startswith("| gd_menand4_n1 | slow | 1.32 | 1.32 | yes |"))
    bad = {"no section": lambda: text.replace("## Every case", "## Some cases"),
           "other columns": lambda: text.replace("| dot floating max | safe |", "| dot floating | safe |"),
           "a column short": lambda: text.replace(row, row.rsplit("|", 2)[0] + "|"),
           "not a number": lambda: text.replace(row, row.replace("| 1.32 | 1.32 |", "| 1.32 | 1.3x |", 1)),
           "unknown verdict": lambda: text.replace(row, row.replace("| ok | ok |", "| fine | ok |")),
           "a case twice": lambda: text.replace(row, row + "\n" + row)}[garble]()
    assert bad != text
    f = tmp_path / "safety.md"
    f.write_text(bad)
    with pytest.raises(ValueError, match="safety.md"):
        report_rows(f)


# --- a covering subset simulated again ---------------------------------------------------------
def ci_cases(dut: str, corner: str) -> list[Case]:
    """Both supply extremes, both loads, both biases, with and without the clamp: the supply corner
    of the worst Vce and reverse Vbe (reports/safety.md: VDD = VCC = 1.32 V) and the lowest
    supplies (the lowest dot high)."""
    (lo, hi), (clo, chi) = vdd_limits(), vcc_limits()
    return [Case(dut, corner, hi, chi, clamp=True, load="rc", iref=IREF),
            Case(dut, corner, hi, chi, clamp=False, load="rc", iref=IREF),
            Case(dut, corner, hi, chi, clamp=True, load="row64", iref=IREF_OPERATING),
            Case(dut, corner, lo, clo, clamp=True, load="row64", iref=IREF_OPERATING)]


def row_mismatches(outcome, row: dict[str, str]) -> list[str]:
    """The re-simulated numbers against the report's row: equal to its last digit (one unit for
    rounding on another machine)."""
    return [f"{k}: report {row[k]}, simulated {v}" for k, v in row_values(outcome).items()
            if abs(float(v) - float(row[k])) > 0.0011]


@pytest.mark.parametrize("dut,corner", list(itertools.product(DUTS, CORNERS)))
def test_safety_limits_and_clamp_benefit(dut, corner):
    outs = run_cases(ci_cases(dut, corner))
    rows = report_rows()
    for o in outs:
        # the bench saw what it had to see: one follower per input, every combination
        assert len(o.veb) == o.n_inputs == 4, o.veb
        assert len(o.on_levels) == len(o.off_levels) == 16
        assert not row_mismatches(o, rows[case_key(o.case)]), (o.case.name, row_mismatches(o, rows[case_key(o.case)]))
    design = [o for o in outs if o.case.clamp]
    bad = {o.case.name: o.safety_violations() for o in design if o.safety_violations()}
    assert not bad, bad
    wrong = {o.case.name: o.function_errors() for o in design if o.function_errors()}
    assert not wrong, wrong
    # the clamp's benefit on the worst reverse-Vbe case, by at least 0.1 V
    on, off = outs[0], outs[1]
    assert on.veb_max <= off.veb_max - 0.1, (on.veb_max, off.veb_max)


def test_reproduction_check_catches_a_changed_number():
    """Deliberate test bug: a copy of a report row whose reverse Vbe is 5 mV off what the bench
    gives; row_mismatches must catch it."""
    (o,) = run_cases([ci_cases(DUTS[0], "typ")[0]])
    row = dict(report_rows()[case_key(o.case)])
    assert not row_mismatches(o, row)
    row["rev. Vbe max"] = f"{float(row['rev. Vbe max']) - 0.005:.3f}"
    assert row_mismatches(o, row)


@pytest.mark.parametrize("dut", DUTS)
def test_clamp_diode_cut_is_caught(dut, tmp_path):
    """Deliberate test bug: gd_clamp's diode cut off VCL in a copy of its netlist (cut_clamp_diode).
    Cutting the clamp diode off VCL leaves VCL to MBIAS (pulled to VDD): the inverter lows no longer
    pull the bases down and the selected dot stays high. The functional check catches it (the safety
    bench does not: bases sit higher, reverse Vbe falls)."""
    lo, hi = vdd_limits()
    bad = damaged("gd_clamp", cut_clamp_diode, tmp_path)
    (o,) = run_cases([Case(dut, "typ", hi, vcc_limits()[1], netlists=bad, tag="t_clampcut")])
    errs = o.function_errors()
    assert any("selected" in e and "deselected" not in e for e in errs), errs


@pytest.mark.parametrize("dut,corner", [(d, c) for d in DUTS for c in ("typ", "slow")])
def test_open_dotted_emitter_is_caught(dut, corner, tmp_path):
    """Deliberate test bug: Q1's emitter contact removed in a copy of the slice's netlist
    (open_emitter): input A1 alone low no longer lifts the dot, so that address term is lost; the
    functional truth table flags exactly the combination A=1011 (A0..A3)."""
    lo, hi = vdd_limits()
    bad = damaged(dut, open_emitter(1), tmp_path)
    (o,) = run_cases([Case(dut, corner, lo, vcc_limits()[0], netlists=bad, tag="t_q1open")])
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
    """Deliberate test bugs: inline edits (str.replace) of a good deck: a resistor without a model,
    a value it never prints, no sim_done line, a failing measure; run_deck must refuse each."""
    with pytest.raises(SpiceError, match="deck.sp"):
        run_deck("t_runner_bad_" + what.replace(" ", "_"), deck, need=need)


@pytest.mark.parametrize("script", ["exit 1", "echo '******'; exit 0", "echo '** ngspice-45 : Circuit level simulation program'; exit 1"])
def test_digest_refuses_an_ngspice_that_names_no_version(script, tmp_path, monkeypatch):
    """Deliberate test bug: a stand-in ngspice first on PATH whose `ngspice -v` fails, or prints no
    version. The digest of a committed result holds ngspice's version: that is an error."""
    from guidedot.bench.spice import simulator_inputs

    assert any(isinstance(x, str) and x.startswith("ngspice-") for x in simulator_inputs())
    fake = tmp_path / "ngspice"
    fake.write_text("#!/bin/sh\n# deliberate test bug: a stand-in ngspice without a version\n" + script + "\n")
    fake.chmod(0o755)
    monkeypatch.setenv("PATH", f"{tmp_path}:{os.environ['PATH']}")
    with pytest.raises(SpiceError, match="named no ngspice version"):
        simulator_inputs()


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
    """Deliberate test bug: a report of the weak-sink bias alone states a dot high the operating
    point does not reach, and is caught. reports/safety.md's "dot high min" (read by
    guidedot.bench.vectors for the Verilog comparison) is the lowest over both biases: the operating
    bias gives the lower dot."""
    from guidedot.bench import vectors
    from guidedot.bench.safety import report
    lo, clo = vdd_limits()[0], vcc_limits()[0]
    outs = run_cases([Case(DUTS[0], "slow", lo, clo, load="rc", iref=i, tag="t_bias") for i in IREFS])
    operating = next(o for o in outs if o.case.iref == IREF_OPERATING)
    assert operating.dot_high_min < next(o for o in outs if o.case.iref == IREF).dot_high_min
    full, weak = tmp_path / "full.md", tmp_path / "weak.md"
    full.write_text(report(outs, 0.0))
    weak.write_text(report([o for o in outs if o.case.iref == IREF], 0.0))
    assert vectors.dot_levels("slow", full).high_min <= operating.dot_high_min
    assert vectors.dot_levels("slow", weak).high_min > operating.dot_high_min, "damaged report not caught"
    # the committed report covers the operating point
    assert vectors.dot_levels("slow").high_min <= operating.dot_high_min
