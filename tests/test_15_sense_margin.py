"""The read decision against its spread (guidedot.bench.sense_margin).

(a) The gate at its edges: a read exactly at 6 sigma passes, 0.1 mV under fails, on either sign
    of the miss; one bit of one read short among many fails that read alone; the sigma terms
    combine as a root sum of squares, and a term that is not a number, or negative, raises; the
    least margin and the REF spread are taken over every read whatever their order.
(b) Deliberate test bugs in the rom16x4's CDL (tests/faults/netlists.py): gd_timer's replica
    input on its own PCHB_N (replica_on_precharge_signal): SAE fires before any wordline opens
    and the 6-sigma gate fails it; the design as built, the same reads at typ, passes it (sigma
    terms kept in reports/read_proof.md: tests/conftest.py, sense_sigma). The replica input on the reference row's
    bitline (replica_on_reference_bitline) fires SAE a wordline-driver stage (about 100 ps)
    early; since 8fcf56b its covering reads still clear 6 sigma, so the gate does not catch it: a
    row of reports/unmet.md, and the test checks that the row still holds. The design's reads
    are test_13's every-word run at typ (the same deck, kept once under build/memo), so only the
    damaged copies cost ngspice time here.
The gate on the read-backs themselves: tests 13 (rom16x4, typ) and 14 (rom16x4 at slow, the
64x16's covering reads at typ)."""
from __future__ import annotations

import dataclasses
import math
from types import SimpleNamespace

import pytest

from guidedot.bench import macro_read as M
from guidedot.bench import sense_margin as S
from guidedot.rom.config import read_config
from guidedot.rom.plan import plan

from conftest import ROOT
from faults.netlists import replica_on_precharge_signal, replica_on_reference_bitline

SIGMA = 0.025
EDGE = 6 * SIGMA      # the gate as docs/macro.md states it (6 sigma), not the bench's constant


def _run(*reads: list[float], refs: list[float] | None = None):
    """A read-back stand-in: one list of bit margins (V) per compared read."""
    refs = refs or [0.9 + 0.001 * k for k in range(len(reads))]
    words = [SimpleNamespace(read=k, address=k, margin=list(m), ref_at_sae=r) for k, (m, r) in enumerate(zip(reads, refs))]
    return SimpleNamespace(words=words, margins=[x for w in words for x in w.margin], corner="typ",
                           p=SimpleNamespace(name="stand-in"))


def test_gate_at_its_edge():
    edge = EDGE
    assert S.short_reads(_run([edge, 0.3]), SIGMA) == []
    assert len(S.short_reads(_run([edge - 1e-4, 0.3]), SIGMA)) == 1
    assert len(S.short_reads(_run([-edge, 0.3]), SIGMA)) == 1           # the wrong side, by as much
    assert len(S.short_reads(_run([float("nan"), 0.3]), SIGMA)) == 1    # SAE never fired


def test_a_run_without_a_compared_read_is_not_a_pass():
    with pytest.raises(ValueError, match="no compared read to judge"):
        S.short_reads(_run(), SIGMA)


def test_one_bit_of_one_read_short_among_many():
    good = [0.3] * 16
    runs = [good] * 7
    assert S.short_reads(_run(*runs), SIGMA) == []
    bad = [list(good) for _ in runs]
    bad[4][11] = EDGE - 1e-4
    (line,) = S.short_reads(_run(*bad), SIGMA)
    assert line.startswith("read 4 ")


@pytest.mark.parametrize("order", [1, -1])
def test_least_margin_in_both_orders(order):
    reads = [[0.25, 0.31], [0.18, 0.4], [0.33, 0.22]][::order]
    assert S.least_margin(_run(*reads)) == pytest.approx(0.18)


@pytest.mark.parametrize("order", [1, -1])
def test_ref_spread_over_the_reads_in_both_orders(order):
    refs = [0.88, 0.90, 0.93][::order]
    assert S.pattern_sigma(_run([0.3], [0.3], [0.3], refs=refs)) == pytest.approx(0.025166, rel=1e-4)
    with pytest.raises(ValueError):
        S.pattern_sigma(_run([0.3]))
    with pytest.raises(ValueError):
        S.pattern_sigma(_run([0.3], [0.3], refs=[0.9, float("nan")]))


def test_terms_combine_and_refuse_garbage():
    assert S.Budget(0.02, 0.005, 0.003).sigma == pytest.approx(math.sqrt(0.02 ** 2 + 0.005 ** 2 + 0.003 ** 2))
    assert S.Budget(0.005, 0.02, 0.003).sigma == S.Budget(0.02, 0.005, 0.003).sigma
    for bad in (float("nan"), -0.001, float("inf")):
        with pytest.raises(ValueError):
            S.Budget(0.02, bad, 0.003).sigma
    with pytest.raises(ValueError):
        S.short_reads(_run([0.3]), float("nan"))


@pytest.fixture(scope="module")
def every16():
    """rom16x4's every word at typ on the CDL as built (the call, hence the deck, of
    tests/test_13_macro_read.py: one run for both), and the configuration."""
    cfg = read_config(ROOT / "tests/cases/rom16x4.yaml")
    return cfg, M.simulate(cfg, "typ", crosscheck=True)


def _first(rb, reads: list[M.Read]):
    """The run cut to its first len(reads) edges, which must be `reads`: the same stimulus until A
    moves for the next read (SETUP before its edge, long after the last cut read's SAE), so the
    same reads."""
    assert [M.Read(w.cs, w.address) for w in rb.reads[:len(reads)]] == reads, "not a prefix of the run's reads"
    return dataclasses.replace(rb, reads=rb.reads[:len(reads)])


def _with_fault(monkeypatch, cfg, fault, tag, reads):
    """`reads` at typ on a copy of the macro's CDL that `fault` damaged."""
    built = M.macro_cdl

    def damaged(p):
        text, leaves = built(p)
        return fault(text), leaves
    monkeypatch.setattr(M, "macro_cdl", damaged)
    return M.simulate(cfg, "typ", reads=reads, tag=tag)


def _short(rb, sense_sigma) -> list[str]:
    sa, ref = sense_sigma("typ")
    return S.short_reads(rb, S.Budget(sa, ref, S.pattern_sigma(rb)).sigma)


def test_sae_before_the_wordline_fails_the_gate(monkeypatch, sense_sigma, every16):
    """Deliberate test bug: gd_timer's replica input on PCHB_N in a copy of rom16x4's CDL
    (replica_on_precharge_signal, monkeypatched into macro_cdl). The first three edges of
    default_vectors at typ (the wake-up edge on address 15, then addresses 0 and 1: two compared
    reads, the fewest a REF spread takes, each storing both values): as built both clear 6 sigma
    (test_13's run cut to those edges: the same reads); with the copy, SAE comes earlier and
    reads fall short."""
    cfg, every = every16
    reads = M.default_vectors(plan(cfg))[:3]
    good = _first(every, reads)
    assert good.errors() == []
    assert _short(good, sense_sigma) == []
    bad = _with_fault(monkeypatch, cfg, replica_on_precharge_signal, "_replica_on_pchb_n", reads)
    least = min(m for w in bad.words for m in w.margin)      # not least_margin: DOUT bits never cross (undecided)
    print(f"\nSAE on PCHB_N: least margin {least * 1e3:+.0f} mV, as built {S.least_margin(good) * 1e3:+.0f} mV; "
          f"ngspice {bad.sim_seconds:.0f} s")
    assert max(w.t_sae for w in bad.words) < min(good.t_sae), "SAE did not come earlier"
    assert _short(bad, sense_sigma)


def test_sae_a_stage_early_is_an_unmet_row(monkeypatch, sense_sigma, every16):
    """Deliberate test bug that the gate no longer catches (reports/unmet.md, "Damaged copy: SAE a
    wordline-driver stage early"): gd_timer's replica input on the reference row's bitline in a
    copy of rom16x4's CDL (replica_on_reference_bitline). Its covering reads at typ, all of them
    (the row's claim is about them: every wordline, every mux phase, every amp): SAE still comes
    earlier than on any read of the design's every word (test_13's run); the reads still clear 6
    sigma. When they stop clearing it, the row goes and this case returns to the caught ones."""
    cfg, every = every16
    bad = _with_fault(monkeypatch, cfg, replica_on_reference_bitline, "_replica_on_rbl0",
                      M.covering_vectors(plan(cfg)))
    least = min(m for w in bad.words for m in w.margin)
    print(f"\nSAE on RBL0: least margin {least * 1e3:+.0f} mV; ngspice {bad.sim_seconds:.0f} s")
    assert max(w.t_sae for w in bad.words) < min(every.t_sae), "SAE did not come earlier"
    short = _short(bad, sense_sigma)
    assert not short, f"now caught ({short}): the row of reports/unmet.md goes"
    assert "SAE a wordline-driver stage early" in (ROOT / "reports/unmet.md").read_text()


def _sided(*reads: tuple[int, list[float]]):
    """A read-back stand-in whose reads each have an expected word and one margin (V) per bit."""
    words = [SimpleNamespace(read=k, address=k, expected=e, margin=list(m), ref_at_sae=0.9 + 0.001 * k)
             for k, (e, m) in enumerate(reads)]
    return SimpleNamespace(words=words, corner="typ", p=SimpleNamespace(name="stand-in"), vcc=1.2, period=4e-9,
                           errors=lambda: [], undecided=lambda: [])


@pytest.mark.parametrize("side", [0, 1])
def test_each_side_at_its_edge(side):
    """Word 0b01: bit 0 stores a 1, bit 1 a 0. One side exactly at 6 sigma passes, 0.1 mV under
    fails that side alone, whichever side it is; the other side far above."""
    bit = 1 - side           # the bit that stores `side`
    at = [0.3, 0.3]
    at[bit] = EDGE
    assert S.short_sides(_sided((0b01, at)), SIGMA) == []
    under = [0.3, 0.3]
    under[bit] = EDGE - 1e-4
    (line,) = S.short_sides(_sided((0b01, at), (0b01, under), (0b01, [0.3, 0.3])), SIGMA)
    assert line.startswith(S.SIDES[side])


@pytest.mark.parametrize("order", [1, -1])
def test_least_by_side_in_both_orders(order):
    reads = [(0b01, [0.21, 0.35]), (0b01, [0.30, 0.18]), (0b10, [0.25, 0.40])][::order]
    assert S.least_by_side(_sided(*reads)) == {0: pytest.approx(0.18), 1: pytest.approx(0.21)}


def test_a_side_without_a_bit_or_a_margin_that_is_no_number_is_an_error():
    with pytest.raises(ValueError, match="no compared bit stored 0"):
        S.least_by_side(_sided((0b11, [0.3, 0.3])))
    with pytest.raises(ValueError, match="no compared bit stored 0 or stored 1"):
        S.least_by_side(_sided())
    with pytest.raises(ValueError, match="not a number"):
        S.least_by_side(_sided((0b01, [0.3, float("nan")])))


def test_the_stated_gate_is_six_sigma():
    """The edge cases here are written from docs/macro.md's number, read from it."""
    import re
    m = re.search(r"The gate is (\d+) sigma of the combined offset", (ROOT / "docs" / "macro.md").read_text())
    assert m and int(m.group(1)) * SIGMA == EDGE


def test_the_gate_is_six_sigma():
    """The bench's constant is the 6 sigma docs/macro.md states; a widened copy would fail here."""
    assert S.N_SIGMA == 6
    assert S.short_sides(_sided((0b01, [EDGE - 1e-4, 0.3])), SIGMA)


# --- the command's verdict: python -m guidedot.bench.sense_margin CONFIG -------------------------
TERMS = {"typ": (0.020, 0.005, 0.9)}       # sense amp and REF sigma (V), REF nominal
SENSE = {("stand-in", "typ"): [3e-10, 3.2e-10]}


def _budget(run) -> float:
    return S.Budget(0.020, 0.005, S.pattern_sigma(run)).sigma


def test_judge_passes_a_run_clear_of_the_gate():
    run = _sided((0b01, [0.3, 0.3]), (0b10, [0.31, 0.29]))
    lines, short = S.judge([run], TERMS, SENSE, "cdl")
    assert short == [] and len(lines) == 3


@pytest.mark.parametrize("side", [0, 1])
def test_judge_names_a_short_side(side):
    """One bit of one side 0.1 mV under 6 sigma of the run's own budget; the rest far above."""
    run = _sided((0b01, [0.3, 0.3]), (0b10, [0.31, 0.29]))
    bit = 1 - side
    run.words[0].margin[bit] = 6 * _budget(run) - 1e-4
    _, short = S.judge([run], TERMS, SENSE, "cdl")
    (line,) = short
    assert line.startswith("stand-in typ VCC 1.2: " + S.SIDES[side])


def test_judge_refuses_what_it_cannot_judge():
    """Deliberate test bugs in stand-in sweeps: no run; a run without a compared read; an undecided
    read; a wrong word; a corner without its sigma terms: each a miss naming the run, never a pass."""
    assert S.judge([], TERMS, SENSE, "cdl")[1] == ["no run to judge"]
    empty = _sided()
    (line,) = S.judge([empty], TERMS, SENSE, "cdl")[1]
    assert line.startswith("stand-in typ VCC 1.2: no read to judge")
    undecided = _sided((0b01, [0.3, 0.3]), (0b10, [0.31, 0.29]))
    undecided.undecided = lambda: ["read 1 (address 1): SAE never fired"]
    (line,) = S.judge([undecided], TERMS, SENSE, "cdl")[1]
    assert "no read to judge" in line and "SAE never fired" in line
    wrong = _sided((0b01, [0.3, 0.3]), (0b10, [0.31, 0.29]))
    wrong.errors = lambda: [wrong.words[1]]
    assert S.judge([wrong], TERMS, SENSE, "cdl")[1] == ["stand-in typ VCC 1.2: wrong word at read 1"]
    good = _sided((0b01, [0.3, 0.3]), (0b10, [0.31, 0.29]))
    (line,) = S.judge([good], {"slow": TERMS["typ"]}, SENSE, "cdl")[1]
    assert "no read to judge" in line


@pytest.mark.parametrize("case", ["clear", "short", "no read"])
def test_command_exit_status(case, monkeypatch, capsys):
    """Deliberate test bugs: stand-in sweeps (monkeypatched) short of the gate, or with no read to
    judge. The command on a stand-in sweep: 0 when clear of the gate, 1 naming the run when short or
    when it has no read to judge."""
    from guidedot.bench import refmc

    run = {"clear": _sided((0b01, [0.3, 0.3]), (0b10, [0.31, 0.29])),
           "short": _sided((0b01, [0.05, 0.3]), (0b10, [0.31, 0.29])),
           "no read": _sided()}[case]
    run.p.name = "rom4x1"                  # the configuration the command is given
    monkeypatch.setattr(refmc, "ref_spread", lambda n, corner: SimpleNamespace(nominal=0.9, sigma=0.005))
    monkeypatch.setattr(S, "sa_sigma", lambda n, corner, ref: 0.020)
    monkeypatch.setattr(M, "sweep", lambda *a, **k: [run])
    monkeypatch.setattr(M, "simulate", lambda *a, **k: None)
    monkeypatch.setattr(S, "sense_times", lambda rb: [3e-10])
    code = S.main([str(ROOT / "tests/cases/rom4x1.yaml"), "--corners", "typ", "--mc", "3"])
    err = capsys.readouterr().err
    if case == "clear":
        assert code == 0 and err == ""
    else:
        assert code == 1 and "rom4x1 typ VCC 1.2: " + ("stored 1" if case == "short" else "no read to judge") in err


def test_amp_sigma_refuses_undecided_or_repeated_samples(monkeypatch):
    """Deliberate test bugs: stand-in Monte Carlo batches for sa_sigma. Distinct and decided passes; an evaluation short of
    full swing only once the bracket was 0.99 mV wide passes; at 1.01 mV wide (just past the 1 mV
    the bench states), or of unknown width, raises; two samples alike (the seed did not reach the
    mismatch) raise."""
    from guidedot.bench import periph

    monkeypatch.setattr(S, "pex_netlists", lambda cells: {})
    assert S.DECIDED_WITHIN == 1e-3

    def batch(spans=(0.0, 0.0, 0.0, 0.0), same=False):
        offs = [0.01, -0.02, 0.015, 0.03]
        if same:
            offs[1] = offs[0]
        qsup = [1e-15 * (1 + (i if not same or i != 1 else 0)) for i in range(4)]
        return lambda *a, **k: periph.Offset(offs, sum(1 for x in spans if x != 0), qsup, list(spans))
    monkeypatch.setattr(periph, "sa_offset", batch())
    assert S.sa_sigma(4, "typ", 0.9) == pytest.approx(0.0209662, rel=1e-4)   # stdev of the four
    monkeypatch.setattr(periph, "sa_offset", batch((0.0, 0.99e-3, 18e-6, 0.0)))
    assert S.sa_sigma(4, "typ", 0.9) == pytest.approx(0.0209662, rel=1e-4)
    for spans in ((0.0, 1.01e-3, 0.0, 0.0), (0.0, 0.0, 0.0, float("nan"))):
        monkeypatch.setattr(periph, "sa_offset", batch(spans))
        with pytest.raises(ValueError, match="1 of 4 samples had an evaluation that did not resolve"):
            S.sa_sigma(4, "typ", 0.9)
    monkeypatch.setattr(periph, "sa_offset", batch((0.0, 0.0, 0.0)))
    with pytest.raises(ValueError, match="3 undecided spans for 4 samples"):
        S.sa_sigma(4, "typ", 0.9)
    monkeypatch.setattr(periph, "sa_offset", batch(same=True))
    with pytest.raises(ValueError, match="3 distinct samples of 4"):
        S.sa_sigma(4, "typ", 0.9)