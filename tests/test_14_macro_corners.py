"""The macro reads at every corner (guidedot.bench.macro_read on the CDL, from the pins): rom16x4
at slow on its covering reads (typ, every word: tests/test_13_macro_read.py); the limits
reports/readback.md states, each run just past it (must fail) and at it (must read every word):
the shortest clock period and A's setup time at typ; the report's rom16x4 typ row against this
run; the bench's waveform analysis against ngspice's own meas on the same run (every word at typ,
the run of tests/test_13_macro_read.py).

The 64x16 at typ on the covering reads split between its two images (2-core budget,
reports/ci_time.md: one run of 8 reads each, about 9 CPU-minutes for both): the checkerboard on
the wordlines of the lower half rows, the address image on those of the upper ones. Each run
meets every decoder row and every mux phase twice; together they meet every wordline; on the
checkerboard every amp reads a 0 and a 1; the address image with two words swapped as the
expected data fails at exactly those reads; the report's rows of both runs against these.

Not in CI: every word at slow, the 64x16's every word and its other corners (reports/readback.md,
`make readback-corners`)."""
from __future__ import annotations

import re

import pytest

from guidedot.bench import macro_read as M
from guidedot.bench import sense_margin as S
from guidedot.rom.config import read_config
from guidedot.rom.plan import plan

from conftest import ROOT

CASES = ROOT / "tests/cases"
REPORT = ROOT / "reports/readback.md"


def _cfg(name: str):
    return read_config(CASES / f"{name}.yaml")


@pytest.fixture(scope="module")
def slow16():
    cfg = _cfg("rom16x4")
    return M.simulate(cfg, "slow", reads=M.covering_vectors(plan(cfg)))


def test_rom16x4_reads_at_slow(slow16):
    """A wake-up edge, then one read per wordline in a turning mux column (every decoder row,
    wordline and amp; mux phases 0, 1, 3)."""
    print("\n" + M.summary(slow16))
    assert [w.address for w in slow16.words] == [0, 5, 11, 12]
    assert slow16.errors() == []


def _six_sigma(rb, sense_sigma) -> list[str]:
    sa, ref = sense_sigma(rb.corner)
    sigma = S.Budget(sa, ref, S.pattern_sigma(rb)).sigma
    print(f"\n{rb.p.name} {rb.corner}: least margin {S.least_margin(rb) * 1e3:.0f} mV = "
          f"{S.least_margin(rb) / sigma:.1f} sigma (sigma {sigma * 1e3:.1f} mV)")
    return S.short_reads(rb, sigma)


def test_rom16x4_clears_six_sigma_at_slow(slow16, sense_sigma):
    """Every read's least DL - REF at the SAE instant is at least 6 sigma of the combined offset
    at slow (guidedot.bench.sense_margin), sigma computed here."""
    assert _six_sigma(slow16, sense_sigma) == []


def test_covering_subset_covers():
    """On the 64x16 (whose covering reads are in reports/readback.md): every wordline once, every
    decoder row twice, each mux phase four times, and on the checkerboard every amp reads a 0
    and a 1."""
    p = plan(_cfg("rom64x16_checker"))
    reads = M.covering_vectors(p)[1:]
    addrs = [r.address for r in reads]
    assert sorted(a // 4 for a in addrs) == list(range(p.rows))
    assert sorted(a // 8 for a in addrs) == sorted(list(range(p.pairs)) * 2)
    assert sorted(a % 4 for a in addrs) == sorted(list(range(4)) * 4)
    words = [p.cfg.content.words[a] for a in addrs]
    assert all({(w >> b) & 1 for w in words} == {0, 1} for b in range(16))


def _limit(kind: str) -> tuple[float, float]:
    m = re.search(rf"^rom16x4 at typ \(.*?\): {kind} (-?\d+) ps reads every word, (-?\d+) ps does not", REPORT.read_text(), re.M)
    assert m, f"no rom16x4 typ {kind} search in {REPORT}"
    return int(m.group(1)) * 1e-12, int(m.group(2)) * 1e-12


@pytest.mark.parametrize("kind", ["period", "setup"])
def test_limit_just_inside_reads_and_just_past_fails(kind):
    """The search's last passing and failing values, run again: the first reads every word of
    the search's vectors, the second does not."""
    cfg = _cfg("rom16x4")
    reads = M.SEARCHES[kind][0](plan(cfg))
    passing, failing = _limit(kind)
    assert failing < passing
    for x, good in ((passing, True), (failing, False)):
        kw = M.SEARCHES[kind][1](x, M.PERIOD)
        rb = M.simulate(cfg, "typ", reads=reads, tag=f"_{kind}_{x * 1e12:.0f}ps", **{"period": M.PERIOD, **kw})
        assert (rb.errors() == []) is good, f"{kind} {x * 1e12:.0f} ps: {len(rb.errors())} wrong words"


@pytest.fixture(scope="module")
def typ16():
    """Every word at typ with ngspice's own measurements: the deck of tests/test_13_macro_read.py,
    so one run serves both modules."""
    return M.simulate(_cfg("rom16x4"), "typ", crosscheck=True)


def _report_row(macro: str, corner: str, vcc: float) -> list[str]:
    """The corner table's row of the macro at the corner and VCC: the first such row of the
    report (its sections append runs), which must have all 20 columns."""
    for ln in REPORT.read_text().splitlines():
        cells = [c.strip() for c in ln.strip().strip("|").split("|")]
        if len(cells) >= 4 and cells[:2] == [macro, corner] and cells[3] == f"{vcc:g}":
            assert len(cells) == 20, f"{REPORT}: {macro} {corner} row of {len(cells)} columns: {ln}"
            return cells
    raise AssertionError(f"no {macro} {corner} VCC {vcc:g} row in {REPORT}")


# column -> (absolute, relative) tolerance: past the row's rounding, under a swapped edge (the
# checkerboard's rise and fall are 24 ps apart), a factor of 2 or min taken for max
ROW_TOL = {7: (2.0, 0), 8: (2.0, 0), 9: (2.0, 0), 10: (2.0, 0),            # mV, ps
           11: (0.01, 0.01), 12: (0.01, 0.01), 13: (1.0, 0.01), 14: (1.0, 0.01),    # pJ, uA
           15: (0.01, 0.01), 16: (0.01, 0.01), 17: (0.006, 0), 18: (0.006, 0)}     # uA, V


def _row_mismatches(stated: list[str], got: list[str]) -> list[str]:
    """Columns of a report row whose numbers differ from this run's by more than ROW_TOL (a
    column of '-' on both sides is equal), or whose VCC, period or word counts differ."""
    bad = [] if stated[3:7] == got[3:7] else [f"VCC, period, words: report {stated[3:7]}, run {got[3:7]}"]
    for col, (tol_abs, tol_rel) in ROW_TOL.items():
        a = [float(x) for x in re.findall(r"[-+]?\d+\.?\d*", stated[col])]
        b = [float(x) for x in re.findall(r"[-+]?\d+\.?\d*", got[col])]
        if len(a) != len(b) or any(abs(x - y) > tol_abs + tol_rel * abs(y) for x, y in zip(a, b)):
            bad.append(f"{M.ROW_HEAD.split('|')[col + 1].strip()}: report {stated[col]}, this run {got[col]}")
    return bad


@pytest.mark.parametrize("corner", ["typ"])
def test_corner_table_states_these_runs(request, corner):
    """The rom16x4 rows of the corner table against this run: margin, clock-to-DOUT rise and fall,
    CLK -> SAE, energy per read from each supply, reading and idle currents, the VG / VCL ranges,
    each within its rounding (ROW_TOL)."""
    rb = request.getfixturevalue({"typ": "typ16"}[corner])
    got = [c.strip() for c in M.row(rb).strip().strip("|").split("|")]
    assert _row_mismatches(_report_row("rom16x4", corner, rb.vcc), got) == []


def test_waveform_analysis_agrees_with_ngspice_meas(typ16):
    """On the every-word rom16x4 run at typ, with ngspice's own measurements: each cycle's energy
    from VDD and VCC (its `integ` of the source current) and DOUT0's clock-to-DOUT (its `trig`/
    `targ`) equal the bench's waveform analysis (within 1 % and 2 ps): a factor of 2, a sign or a
    swapped edge in the analysis fails."""
    rb = typ16
    assert rb.errors() == []
    n_tcq = 0
    for w in rb.reads:
        for src, vs in (("vdd", rb.vdd), ("vcc", rb.vcc)):
            e_meas = -vs * rb.ngspice[f"e_{src}_{w.read}"]
            assert w.energy[src] == pytest.approx(e_meas, rel=0.01, abs=1e-16), (w.read, src)
        if f"tcq0_{w.read}" in rb.ngspice:       # written for the reads whose bit 0 the content changes
            n_tcq += 1
            assert w.t_cq[0] == pytest.approx(rb.ngspice[f"tcq0_{w.read}"], abs=2e-12), w.read
    written = re.findall(r"^meas tran (tcq0_\d+)", M.crosscheck_measures(rb.p, [M.Read(w.cs, w.address) for w in rb.reads],
                                                                       rb.period, rb.vdd), re.M)
    assert n_tcq == len(written) >= 2


# --- the 64x16 at typ: the covering reads split between the two images ----------------------
PERIOD64 = 3e-9
HALVES = {"rom64x16_checker": "lower", "rom64x16_address": "upper"}
CI64_HEAD = "### The 64x16 in CI"


def _typ64(name: str):
    cfg = _cfg(name)
    return M.simulate(cfg, "typ", period=PERIOD64, reads=M.covering_vectors(plan(cfg), HALVES[name]))


@pytest.fixture(scope="module")
def checker64():
    return _typ64("rom64x16_checker")


@pytest.fixture(scope="module")
def address64():
    return _typ64("rom64x16_address")


@pytest.mark.parametrize("name", list(HALVES))
def test_64x16_half_rows_read_at_typ(request, name):
    rb = request.getfixturevalue({"rom64x16_checker": "checker64", "rom64x16_address": "address64"}[name])
    print("\n" + M.summary(rb))
    assert [w.address for w in rb.words] == [r.address for r in M.covering_vectors(rb.p, HALVES[name])[1:]]
    assert rb.errors() == []


@pytest.mark.parametrize("name", list(HALVES))
def test_64x16_half_rows_clear_six_sigma_at_typ(request, name, sense_sigma):
    """The 64x16's covering reads: every read's least margin at the SAE instant at least 6 sigma."""
    rb = request.getfixturevalue({"rom64x16_checker": "checker64", "rom64x16_address": "address64"}[name])
    assert _six_sigma(rb, sense_sigma) == []


def test_half_rows_cover_together():
    """Each half alone: every decoder row once and each mux phase twice; both: every wordline;
    the checkerboard's half: every amp reads a 0 and a 1. A half that is not one is an error."""
    p = plan(_cfg("rom64x16_checker"))
    halves = {rows: [r.address for r in M.covering_vectors(p, rows)[1:]] for rows in ("lower", "upper")}
    for addrs in halves.values():
        assert sorted(a // 8 for a in addrs) == list(range(p.pairs))
        assert sorted(a % 4 for a in addrs) == sorted(list(range(4)) * 2)
    assert sorted(a // 4 for a in halves["lower"] + halves["upper"]) == list(range(p.rows))
    words = [p.cfg.content.words[a] for a in halves[HALVES["rom64x16_checker"]]]
    assert all({(w >> b) & 1 for w in words} == {0, 1} for b in range(p.cfg.bits))
    with pytest.raises(ValueError, match="covering rows"):
        M.covering_vectors(p, "middle")


def test_address_image_with_two_words_swapped_fails(address64):
    """Deliberate test bug: words 5 and 12 (0x05, 0x0C) swapped in the expected data: the reads of
    exactly those two addresses differ, the others do not."""
    words = list(address64.p.cfg.content.words)
    assert words[5] != words[12] and {5, 12} <= {w.address for w in address64.words}
    words[5], words[12] = words[12], words[5]
    assert sorted(w.address for w in address64.errors(words)) == [5, 12]


def _ci64_row(macro: str, report=REPORT) -> list[str]:
    text = report.read_text()
    assert CI64_HEAD in text, f"no section '{CI64_HEAD}' in {report}"
    section = text.split(CI64_HEAD, 1)[1].split("\n#", 1)[0]
    rows = [[c.strip() for c in ln.strip().strip("|").split("|")] for ln in section.splitlines() if ln.startswith("|")]
    rows = [r for r in rows if r[:2] == [macro, "typ"]]
    assert len(rows) == 1 and len(rows[0]) == 20, f"{len(rows)} {macro} typ rows under '{CI64_HEAD}' in {report}, " \
        f"need one of 20 columns"
    return rows[0]


@pytest.mark.parametrize("name", list(HALVES))
def test_64x16_report_rows_state_these_runs(request, name):
    """The rows of reports/readback.md for these two runs: words, margin, clock-to-DOUT, CLK -> SAE,
    energy per read, currents and the VG / VCL ranges, each within its rounding (ROW_TOL)."""
    rb = request.getfixturevalue({"rom64x16_checker": "checker64", "rom64x16_address": "address64"}[name])
    got = [c.strip() for c in M.row(rb).strip().strip("|").split("|")]
    assert _row_mismatches(_ci64_row(name), got) == []


def test_report_row_check_catches_a_wrong_row(tmp_path):
    """Deliberate test bugs: copies of the committed checkerboard row and of the report, each wrong
    in one way. The committed checkerboard row against itself passes; with the energy doubled, rise
    and fall swapped, the margin's or the rise's ends swapped, a word count changed, or the section
    gone, it fails."""
    row = _ci64_row("rom64x16_checker")
    assert _row_mismatches(row, row) == []
    doubled = list(row)
    doubled[11] = "..".join(f"{2 * float(x):.2f}" for x in row[11].split(".."))
    swapped = list(row)
    swapped[8], swapped[9] = row[9], row[8]
    ends = list(row)
    lo, hi = row[7].split("..")
    ends[7] = f"{hi}..{lo}"
    rise = list(row)
    lo, hi = row[8].split("..")
    rise[8] = f"{hi}..{lo}"
    words = list(row)
    words[5] = "7 / 8"
    garbled = list(row)
    garbled[12] = row[12].replace(".", "x", 1)
    for wrong in (doubled, swapped, ends, rise, words, garbled):
        assert _row_mismatches(wrong, row), wrong
    gone = tmp_path / "readback.md"
    gone.write_text(REPORT.read_text().replace(CI64_HEAD, "### Something else"))
    with pytest.raises(AssertionError, match="no section"):
        _ci64_row("rom64x16_checker", gone)
    line = next(ln for ln in REPORT.read_text().split(CI64_HEAD, 1)[1].splitlines()
                if ln.startswith("| rom64x16_checker | typ |"))
    for text in (REPORT.read_text().replace(line, line.rsplit("|", 2)[0] + "|"),      # a column short
                 REPORT.read_text().replace(line, line + "\n" + line)):                # the row twice
        (tmp_path / "bad.md").write_text(text)
        with pytest.raises(AssertionError, match="typ rows"):
            _ci64_row("rom64x16_checker", tmp_path / "bad.md")
