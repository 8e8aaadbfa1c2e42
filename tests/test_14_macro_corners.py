"""The macro reads at every corner (guidedot.bench.macro_read on the CDL, from the pins): rom16x4
at slow on its covering reads (typ, every word: tests/test_13_macro_read.py); the limits
reports/readback.md states, each run just past it (must fail) and at it (must read every word):
the shortest clock period and A's setup time at typ; the report's rom16x4 typ row against this
run; the bench's waveform analysis against ngspice's own meas on the same run (every word at typ,
the run of tests/test_13_macro_read.py).

The 64x16 at typ on the covering reads split between its two images (the checkerboard on the
wordlines of the lower half rows, the address image on those of the upper ones; together every
wordline, every amp both values) is kept by digest in reports/read_proof.md (`make read-proof`,
guidedot.bench.read_proof): here its digest is today's, every row and group passes the gate, and
the parts that decide it (the read of each side's least margin) are made again and
must equal the report and clear 6 sigma; two words swapped in the expected data fail exactly
those reads. The report's checks are tested on reports written here (a gate
just past and at its limit, one wrong word among right ones, least values in both orders, every
garble refused).

Not in CI: every word at slow, the 64x16's every word and its other corners (reports/readback.md,
`make readback-corners`)."""
from __future__ import annotations

import re

import pytest

from guidedot.bench import macro_read as M
from guidedot.bench import proof
from guidedot.bench import read_proof as R
from guidedot.bench import sense_margin as S
from guidedot.rom.config import read_config
from guidedot.rom.plan import plan

from conftest import ROOT
import kept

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
    at slow (guidedot.bench.sense_margin; the terms kept in reports/read_proof.md: conftest sense_sigma)."""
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


# --- the 64x16 at typ: kept by digest (reports/read_proof.md), its deciding parts made again -----
PERIOD64 = 3e-9
HALVES = {"rom64x16_checker": "lower", "rom64x16_address": "upper"}
G64 = R.group("64x16 CDL typ")


def test_read_proof_is_current():
    """reports/read_proof.md was made from today's inputs (bench, decks, CDLs, extraction keys,
    kit models, ngspice); else `make read-proof` is to be run and the report committed."""
    proof.check_current(R.REPORT, R.inputs_digest())


def test_read_proof_states_every_part_and_passes():
    """Every part of every group has its row once, every word is right, each side of each group
    clears 6 sigma with the report's sigma terms, and each group row is what its reads give."""
    assert R.report_problems() == []


def test_64x16_parts_are_the_half_rows():
    assert [p.key for p in G64.parts] == [
        (name, "typ", "cdl", a.address, b.address) for name, rows in HALVES.items()
        for v in [M.covering_vectors(plan(_cfg(name)), rows)] for a, b in zip(v, v[1:])]
    assert {p.period for p in G64.parts} == {PERIOD64}


@pytest.fixture(scope="module")
def rerun64():
    """The parts that decide the 64x16 group (the read of each side's least margin), made again:
    part -> (Readback, figures)."""
    from concurrent.futures import ThreadPoolExecutor

    parts = R.deciding_parts(G64, [r for r in R.report_reads() if r.group == G64.name])
    with ThreadPoolExecutor(len(parts)) as ex:      # side by side: the 64x16's edges are slow
        rbs = list(ex.map(R.simulate_part, parts))
    return {part: (rb, R.figures(G64, part, rb)) for part, rb in zip(parts, rbs)}


def test_64x16_deciding_parts_read_as_the_report_states(rerun64):
    stated = {r.key: r for r in R.report_reads() if r.group == G64.name}
    assert 1 <= len(rerun64) <= 2
    for part, (rb, f) in rerun64.items():
        print("\n" + M.summary(rb))
        assert rb.errors() == [], part
        assert R.mismatches(stated[part.key], f) == [], part


def test_64x16_deciding_parts_clear_six_sigma(rerun64, sense_sigma):
    """The deciding reads against the gate with this run's sigma terms and the report's REF spread
    over the group's reads."""
    row = next(r for r in proof.table(R.REPORT, R.GROUP_HEAD, R.GROUP_COLS) if r["group"] == G64.name)
    sa, ref = sense_sigma("typ")
    v = R.judge(G64.name, [f for _, f in rerun64.values()], sa * 1e3, ref * 1e3,
                pattern_mv=proof.number(row["REF spread over the reads mV"], G64.name))
    print(f"\n64x16 typ deciding reads: stored 0 {v.least0:+.0f} mV, stored 1 {v.least1:+.0f} mV, sigma {v.sigma:.1f} mV")
    assert v.short == []


def test_covering_subset_covers_with_halves():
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


def test_64x16_with_two_words_swapped_fails(rerun64):
    """Deliberate test bug: in the expected data of a rerun read's image, its word swapped with
    another address's word that differs: exactly the reads of those two addresses differ."""
    part = next(iter(rerun64))
    runs = [rb for p, (rb, _) in rerun64.items() if p.case == part.case]
    compared = [w.address for rb in runs for w in rb.words]
    words = list(runs[0].p.cfg.content.words)
    a = compared[0]
    b = next(x for x in [*compared[1:], *range(len(words))] if x != a and words[x] != words[a])
    words[a], words[b] = words[b], words[a]
    failed = sorted(w.address for rb in runs for w in rb.errors(words))
    assert failed == sorted(x for x in compared if x in (a, b)) and a in failed, failed


# --- the kept report's checks, on reports written here ----------------------------------------
def _fig(address: int, least0, least1, ref=900.0, got=None, case="rom64x16_address", group="g", before=0):
    words = _cfg(case).content.words
    exp = words[address]
    return R.ReadFigures(group, case, "typ", "cdl", 3.0, before, address, exp, exp if got is None else got,
                         least0, least1, ref, 1000.0, {"0r": 1200.0})


def test_judge_at_the_gate_passes_and_just_under_fails():
    """A side exactly at 6 sigma passes; 0.01 mV under fails, on each side alone."""
    sa, ref, pat = 20.0, 5.0, 2.0
    sigma = S.Budget(sa, ref, pat).sigma
    at = 6 * sigma
    assert R.judge("g", [_fig(6, at, at + 50), _fig(5, at + 10, at)], sa, ref, pattern_mv=pat).short == []
    for lo0, lo1 in ((at - 0.01, at), (at, at - 0.01)):
        v = R.judge("g", [_fig(6, lo0, at + 50), _fig(5, at + 10, lo1)], sa, ref, pattern_mv=pat)
        assert len(v.short) == 1, v.short


def test_judge_one_wrong_word_among_right_ones_fails():
    rows = [_fig(6, 300.0, 300.0), _fig(5, 300.0, 300.0), _fig(11, 300.0, 300.0, got=0x1234)]
    v = R.judge("g", rows, 20.0, 5.0, pattern_mv=2.0)
    assert v.wrong == 1 and len(v.short) == 1 and "address 11" in v.short[0]


def test_least_of_side_and_deciding_parts_in_both_orders():
    """Unequal margins in both orders: the least is taken, never the greatest; a side no read has is an error."""
    g = R.group("64x16 CDL typ")
    p0, p1 = g.parts[0], g.parts[1]
    a = R.ReadFigures(g.name, p0.case, "typ", "cdl", 3.0, p0.before, p0.address, 0, 0, 200.0, 400.0, 900.0, 1.0, {})
    b = R.ReadFigures(g.name, p1.case, "typ", "cdl", 3.0, p1.before, p1.address, 0, 0, 300.0, 350.0, 900.0, 1.0, {})
    for rows in ([a, b], [b, a]):
        assert R.least_of_side(rows, 0) is a and R.least_of_side(rows, 1) is b
        assert R.deciding_parts(R.Group(g.name, (p0, p1)), rows) == [p0, p1]
    with pytest.raises(ValueError, match="no read with a stored 0"):
        R.least_of_side([R.ReadFigures(g.name, p0.case, "typ", "cdl", 3.0, 0, 0, 0, 0, None, 1.0, 1.0, 1.0, {})], 0)


def test_rerun_mismatch_catches_each_figure():
    """A rerun read equal to its row passes; a margin, REF or CLK -> SAE 1.1 mV / ps off, a doubled
    delay, a swapped side, another bit moving, a wrong word: each is a mismatch. 0.9 off passes."""
    a = _fig(5, 200.0, 400.0)
    assert R.mismatches(a, a) == []
    close = R.ReadFigures(**{**a.__dict__, "least0": 200.9})
    assert R.mismatches(a, close) == []
    for change in ({"least0": 201.1}, {"least1": 398.9}, {"ref_mv": 901.1}, {"t_sae_ps": 2000.0},
                   {"least0": 400.0, "least1": 200.0}, {"t_cq_ps": {"0r": 2400.0}}, {"t_cq_ps": {"0r": 1200.0, "1f": 1.0}},
                   {"got": a.got ^ 1}, {"least0": None}):
        assert R.mismatches(a, R.ReadFigures(**{**a.__dict__, **change})), change


def _terms() -> dict:
    """Terms for every corner the report keeps: MC_SAMPLES samples alternating about 0 (sigma about
    20 mV for the amp, 5 mV for REF)."""
    n = R.MC_SAMPLES
    return {c: R.Terms(0.9, [(-1) ** k * 20.0 + k * 1e-3 for k in range(n)], [900.0 + (-1) ** k * 5.0 for k in range(n)])
            for c in R.SIGMA_CORNERS}


def _report(tmp_path, rows, terms=None, name="r.md"):
    g = R.Group("g", tuple(R.Part(r.case, "typ", "cdl", 3e-9, r.before, r.address) for r in rows))
    terms = terms or _terms()
    v = R.judge("g", rows, terms["typ"].sa_sigma, terms["typ"].ref_sigma)
    path = tmp_path / name
    R.write_report(path, "0" * 40, "abc1234", terms, {}, [v])
    text = path.read_text() + "".join(R.read_row(r, 4) + "\n" for r in rows)
    path.write_text(text)
    return path, g


def test_a_written_report_reads_back_and_passes(tmp_path):
    rows = [_fig(5, 300.0, 320.0, ref=900.0), _fig(12, 310.0, 330.0, ref=903.0, before=5)]
    path, g = _report(tmp_path, rows)
    assert [r.key for r in R.report_reads(path)] == [r.key for r in rows]
    assert R.report_problems(path, (g,)) == []
    assert proof.stated(path).digest == "0" * 40


# the garbles report_problems names (the others raise ProofError, saying what SAYS says)
PROBLEMS = ("a row cut", "a row twice", "a least margin misstated")
SAYS = {**kept.SAYS, "a dash cell": "but its margin is -"}     # the dash: in a side the word has


@pytest.mark.parametrize("garble", (*kept.REPORT_GARBLES, *kept.TABLE_GARBLES, "a least margin misstated"))
def test_garbled_read_proof_is_refused(tmp_path, garble):
    """Deliberate test bugs: copies of a written report garbled (tests/kept.py's garbles: missing, a
    stale digest, the digest or run line gone, the reads table's heading renamed, a row cut or twice,
    a NaN, inf, dash (where the word has that side) or no number for a margin, a column gone or
    renamed, a row short, the table emptied; and a group's least margin misstated): each raises
    (ProofError saying why) or is a problem; the report as written passes."""
    rows = [_fig(5, 300.0, 320.0), _fig(12, 310.0, 330.0, before=5)]
    path, g = _report(tmp_path, rows)
    text = path.read_text()

    def verdict(p):
        proof.check_current(p, "0" * 40)
        return R.report_problems(p, (g,))

    assert verdict(path) == []
    if garble == "a least margin misstated":
        new = text.replace("| +300.0 | +320.0 |", "| +301.0 | +320.0 |", 1)
    else:
        new = kept.garbled(text, garble, R.READ_HEAD, R.read_row(rows[1], 4), "least margin stored 0 mV")
    bad = kept.written(tmp_path / "bad.md", text, new)
    if garble in PROBLEMS:
        assert verdict(bad), garble
    else:
        with pytest.raises(proof.ProofError, match=re.escape(SAYS[garble])):
            verdict(bad)


def test_garbled_sigma_samples_are_refused(tmp_path):
    """Deliberate test bugs: copies of a written report with a sigma sample row cut, a seed out of
    order, a corner's samples gone, a stated sigma that is not its samples' spread, a sample that
    is no number: each raises ProofError; the report as written reads back its terms."""
    rows = [_fig(5, 300.0, 320.0), _fig(12, 310.0, 330.0, before=5)]
    path, _ = _report(tmp_path, rows)
    text = path.read_text()
    terms = R.report_terms(path)
    assert set(terms) == set(R.SIGMA_CORNERS) and abs(terms["typ"].sa_sigma - _terms()["typ"].sa_sigma) < 1e-3
    line = next(ln for ln in text.splitlines() if ln.startswith("| slow | 7 |"))
    stated = next(ln for ln in text.splitlines() if ln.startswith("| typ | 100 |"))
    for bad in (text.replace(line + "\n", ""), text.replace("| slow | 7 |", "| slow | 70 |"),
                "\n".join(ln for ln in text.splitlines() if not ln.startswith("| slow |")) + "\n",
                text.replace(stated, stated.rsplit("|", 3)[0] + "| 40.0000 | 5.0251 |"),
                text.replace(line, line.replace(line.split("|")[3], " nan "))):
        (tmp_path / "bad.md").write_text(bad)
        with pytest.raises(proof.ProofError):
            R.report_terms(tmp_path / "bad.md")


def test_sigma_rerun_mismatch_each_way():
    """A rerun sample at the report's value passes; 0.0003 mV off on any one sample of either
    term, or REF's nominal level 2 uV off, fails, naming it."""
    from conftest import sigma_mismatches

    t = _terms()["typ"]
    sa, ref = t.sa[:3], t.ref[:3]
    assert sigma_mismatches("typ", t, sa, ref, t.nominal) == []
    assert sigma_mismatches("typ", t, [x + 0.0001 for x in sa], ref, t.nominal) == []
    for k in range(3):
        off = [x + (0.0003 if i == k else 0) for i, x in enumerate(sa)]
        assert [m.split(":")[1].strip() for m in sigma_mismatches("typ", t, off, ref, t.nominal)] == [f"sense amp offset seed {k + 1}"]
        off = [x - (0.0003 if i == k else 0) for i, x in enumerate(ref)]
        assert [m.split(":")[1].strip() for m in sigma_mismatches("typ", t, sa, off, t.nominal)] == [f"REF seed {k + 1}"]
    assert len(sigma_mismatches("typ", t, sa, ref, t.nominal + 2e-6)) == 1
