"""The macro reads: every word of rom16x4 read by ngspice from the macro's pins on its CDL at typ
(guidedot.bench.macro_read, sim/macro_read.sp), compared with the content; a damaged expectation
(two words of the content swapped) fails the same comparison; the vector file's errors name the
file and the line; reports/readback.md states what this run measures.

One ngspice run of the whole macro (19 edges, about 5 CPU-minutes), kept by content; it carries
ngspice's own measurements too, which tests/test_14_macro_corners.py compares with the waveform
analysis on the same run (the same deck: tests 14, 15 and 18 share it through the memo)."""
from __future__ import annotations

import re

import numpy as np
import pytest

from guidedot.bench import macro_read as M
from guidedot.bench import sense_margin as S
from guidedot.rom.config import read_config
from guidedot.rom.content import RomInputError
from guidedot.rom.plan import plan

from conftest import CDL as CDL_DIR
from conftest import ROOT

CASE = ROOT / "tests/cases/rom16x4.yaml"


@pytest.fixture(scope="module")
def rb():
    return M.simulate(read_config(CASE), "typ", crosscheck=True)


def test_every_word_reads_at_typ(rb):
    """Every address once after the wake-up edge, the CS-low edge keeps DOUT, and after a second
    wake-up edge the macro reads again."""
    print("\n" + M.summary(rb))
    assert [w.address for w in rb.words] == [*range(16), 2]
    assert [w.cs for w in rb.reads if w.expected is None] == [1, 1]
    assert rb.errors() == []


def test_every_read_clears_six_sigma(rb, sense_sigma):
    """DL - REF at the SAE instant has the sign of the stored bit on every bit of every read and
    is at least 6 sigma of the combined offset (guidedot.bench.sense_margin: the sense amp's
    Monte Carlo and the REF spread kept in reports/read_proof.md, REF over these reads; conftest sense_sigma)."""
    sa, ref = sense_sigma("typ")
    sigma = S.Budget(sa, ref, S.pattern_sigma(rb)).sigma
    print(f"\nrom16x4 typ: least margin {S.least_margin(rb) * 1e3:.0f} mV = {S.least_margin(rb) / sigma:.1f} sigma "
          f"(sigma {sigma * 1e3:.1f} mV: amp {sa * 1e3:.1f}, REF {ref * 1e3:.1f}, over the reads {S.pattern_sigma(rb) * 1e3:.1f})")
    assert S.short_reads(rb, sigma) == []


def test_every_changing_bit_reaches_dout(rb):
    """Each bit whose value changes from one read to the next crosses 50 % on DOUT in its cycle,
    rising for a 1 and falling for a 0, within the period."""
    prev = rb.reads[0].got
    for w in rb.reads[1:]:
        if w.cs and w.expected is not None:
            changed = {b for b in range(rb.p.cfg.bits) if ((w.expected ^ prev) >> b) & 1}
            assert set(w.t_cq) == changed, f"word {w.address}: DOUT moved on bits {sorted(w.t_cq)}, expected {sorted(changed)}"
            assert all(0 < tc < rb.period for tc in w.t_cq.values())
        prev = w.expected if w.expected is not None else w.got


def test_swapped_content_fails_the_comparison(rb):
    """Deliberate test bug: the expectation with words 1 and 2 swapped (0xA and 0x1): the same reads
    differ there (and at the last read, of address 2)."""
    words = list(rb.p.cfg.content.words)
    assert words[1] != words[2]
    words[1], words[2] = words[2], words[1]
    assert [w.address for w in rb.errors(words)] == [1, 2, 2]


def test_expectations_follow_cs():
    """A CS-high edge after a CS-low one (or the first) is a wake-up, not compared; a CS-low edge
    keeps DOUT; an address past the words reads 0."""
    words = [0x3, 0xA, 0x1, 0x8]
    reads = [M.Read(1, 3), M.Read(1, 0), M.Read(0, 1), M.Read(0, 2), M.Read(1, 1), M.Read(1, 2), M.Read(1, 7)]
    got = [0x5, 0x3, 0x3, 0x3, 0xF, 0x1, 0x0]
    assert M.expectations(words, reads, got) == [None, 0x3, 0x3, 0x3, None, 0x1, 0x0]
    # a CS-low edge after a wake-up keeps what the wake-up left
    assert M.expectations(words, [M.Read(1, 1), M.Read(0, 2)], [0xA, 0xA]) == [None, 0xA]


def test_report_states_this_run(rb):
    """reports/readback.md's rom16x4 typ line: the words read right, the margin and the
    clock-to-DOUT ranges of this run (within 5 %; a factor of 2 or a rise taken for a fall fails)."""
    text = (ROOT / "reports/readback.md").read_text()
    m = re.search(r"^rom16x4 at typ \(.*?\): (\d+) of (\d+) words read right, (\d+) of (\d+) CS-low edges kept DOUT; "
                  r"margin at SAE \+(\d+)\.\.\+(\d+) mV; clock-to-DOUT rise (\d+)\.\.(\d+) ps, fall (\d+)\.\.(\d+) ps",
                  text, re.M)
    assert m, "no rom16x4 typ summary line in reports/readback.md"
    right, total, kept, edges, *figs = (int(g) for g in m.groups())
    assert (right, total, kept, edges) == (len(rb.words), len(rb.words), 2, 2)
    rise, fall, margins = rb.t_cq(True), rb.t_cq(False), rb.margins
    got = [min(margins) * 1e3, max(margins) * 1e3, min(rise) * 1e12, max(rise) * 1e12, min(fall) * 1e12,
           max(fall) * 1e12]
    for name, stated, value in zip(("margin min", "margin max", "rise min", "rise max", "fall min", "fall max"),
                                   figs, got):
        assert abs(stated - value) <= 0.05 * abs(value) + 1, f"{name}: report {stated}, this run {value:.0f}"


# --- the waveform analysis decides or refuses ------------------------------------------------
def _reanalyse(rb, tmp_path, edit):
    """The analysis of this run's waveforms after edit(names, data) -> text of a wave file."""
    with rb.wave.open() as f:
        names = f.readline().split()
        data = np.loadtxt(f)
    bad = tmp_path / "wave.txt"
    bad.write_text(edit(names, data))
    reads = [M.Read(w.cs, w.address) for w in rb.reads]
    return M.analyse(rb.p, rb.corner, rb.vdd, rb.vcc, rb.period, reads, bad, rb.sim_seconds, rb.deck)


def _table(names, data) -> str:
    return " ".join(names) + "\n" + "\n".join(" ".join(f"{x:.10g}" for x in row) for row in data) + "\n"


def test_untouched_waveforms_analyse_the_same(rb, tmp_path):
    again = _reanalyse(rb, tmp_path, _table)
    assert again.margins == pytest.approx(rb.margins, abs=1e-6) and again.undecided() == []


@pytest.mark.parametrize("net, what", [("xrom.sae", "SAE never fired"), ("dout0", "never crossed")])
def test_a_read_without_its_crossing_is_undecided(rb, tmp_path, net, what):
    """Deliberate test bug: this run's waveforms with SAE, or DOUT0, held low in a copy: the reads
    lack a measure, and no margin, delay or summary is given (a NaN or a left-out crossing would
    otherwise drop out of the worst values)."""
    def flat(names, data):
        data = data.copy()
        data[:, [n.lower() for n in names].index(f"v({net})")] = 0.0
        return _table(names, data)
    bad = _reanalyse(rb, tmp_path, flat)
    assert any(what in u for u in bad.undecided())
    for get in (lambda: bad.margins, lambda: bad.t_cq(True) + bad.t_cq(False), lambda: M.summary(bad), lambda: M.row(bad)):
        with pytest.raises(M.UndecidedRead):
            get()
    if net == "xrom.sae":
        assert "SAE never fired" in M.table(bad)


@pytest.mark.parametrize("garble", ["column", "nan", "short", "text"])
def test_garbled_waveforms_are_refused(rb, tmp_path, garble):
    """Deliberate test bugs: this run's waveform file with DOUT1's column gone, a NaN, the run cut
    short, or a garbled line; the analysis must refuse it."""
    def edit(names, data):
        if garble == "column":          # DOUT1 not written
            k = [n.lower() for n in names].index("v(dout1)")
            return _table(names[:k] + names[k + 1:], np.delete(data, k, axis=1))
        if garble == "nan":
            data = data.copy()
            data[len(data) // 2, 1] = np.nan
            return _table(names, data)
        if garble == "short":           # the run stopped early
            return _table(names, data[: len(data) * 3 // 4])
        text = _table(names, data).splitlines()
        text[len(text) // 2] = "ngspice: garbled line"
        return "\n".join(text) + "\n"
    with pytest.raises(M.SpiceError):
        _reanalyse(rb, tmp_path, edit)


# --- the bench's own parts ------------------------------------------------------------------
def test_stimulus_sets_address_up_before_each_edge():
    p = plan(read_config(CASE))
    reads = [M.Read(1, 15), M.Read(1, 0), M.Read(1, 5)]
    stim = M.stimulus(p, reads, 4e-9, 1.2)
    a0 = re.search(r"^VA0 a0 0 pwl\((.*)\)$", stim["addr"], re.M).group(1).split()
    pts = [(float(t), float(v)) for t, v in zip(a0[::2], a0[1::2])]
    # A0: 1 (15), 0 (0), 1 (5): it changes SETUP before the edges at 8 and 12 ns
    assert pts[0] == (0.0, 1.2)
    mids = sorted((t1 + t0) / 2 for (t0, v0), (t1, v1) in zip(pts, pts[1:]) if v0 != v1)
    assert mids == pytest.approx([8e-9 - M.SETUP, 12e-9 - M.SETUP], abs=1e-15)


def test_crossing_finds_the_edge_asked_for():
    t = np.linspace(0, 1e-9, 101)
    v = np.where(t < 0.5e-9, 1.2 * t / 0.5e-9, 1.2 - 1.2 * (t - 0.5e-9) / 0.5e-9)   # up, then down
    assert M._crossing(t, v, 0.6, 0, 1e-9, rising=True) == pytest.approx(0.25e-9)
    assert M._crossing(t, v, 0.6, 0, 1e-9, rising=False) == pytest.approx(0.75e-9)
    assert M._crossing(t, v, 0.6, 0.3e-9, 0.7e-9) is None


@pytest.mark.parametrize("text, line, what", [
    ("1 3\n1 x\n", 2, "CS ADDRESS"),
    ("# reads\n1 3\n2 3\n", 3, "CS ADDRESS"),
    ("1 16\n", 1, "address bits"),
    ("0 15\n1 15 extra\n", 2, "CS ADDRESS"),
])
def test_bad_vector_file_names_file_and_line(tmp_path, text, line, what):
    """Deliberate test bugs: vector files with a field that is no number, a CS that is not 0 or 1,
    an address past the pins, an extra field; read_vectors must name file and line."""
    p = plan(read_config(CASE))
    f = tmp_path / "reads.txt"
    f.write_text(text)
    with pytest.raises(RomInputError) as e:
        M.read_vectors(f, p)
    assert f"{f}:{line}" in str(e.value) and what in str(e.value)


def test_vector_file_just_inside_reads(tmp_path):
    """The highest address the pins can carry (15 for rom16x4's 4 bits) and CS 0 are accepted."""
    p = plan(read_config(CASE))
    f = tmp_path / "reads.txt"
    M.write_vectors(f, [M.Read(1, 15), M.Read(0, 0)])
    assert M.read_vectors(f, p) == [M.Read(1, 15), M.Read(0, 0)]


def test_empty_vector_file_is_an_error(tmp_path):
    """Deliberate test bug: a vector file with no read; an error, not an empty run."""
    p = plan(read_config(CASE))
    f = tmp_path / "reads.txt"
    f.write_text("# nothing\n")
    with pytest.raises(RomInputError, match="no read"):
        M.read_vectors(f, p)


# --- the runner keeps the waveforms a bench analyses ------------------------------------------
RC_DECK = """* RC step, written by tests/test_13_macro_read.py ({tag})
V1 in 0 pwl(0 0 1n 1)
R1 in out 1k
C1 out 0 1p
.control
tran 10p 5n
wrdata out.txt v(out)
echo "sim_done = 1"
.endc
.end
"""


def test_kept_file_comes_back_from_the_memo(tmp_path):
    from guidedot.bench.spice import run_deck

    first = run_deck("keep_rc", RC_DECK.format(tag=tmp_path.name), keep=["out.txt"], root=tmp_path)
    again = run_deck("keep_rc", RC_DECK.format(tag=tmp_path.name), keep=["out.txt"], root=tmp_path)
    assert first.files["out.txt"] == again.files["out.txt"] and again.files["out.txt"].is_file()
    assert again.seconds == first.seconds > 0
    assert len(first.files["out.txt"].read_text().splitlines()) > 10


def test_file_the_deck_did_not_write_is_an_error(tmp_path):
    from guidedot.bench.spice import SpiceError, run_deck

    with pytest.raises(SpiceError, match="wrote no missing.txt"):
        run_deck("keep_rc_missing", RC_DECK.format(tag=tmp_path.name), keep=["missing.txt"], root=tmp_path)


# --- corners, VCC points and the searches' own logic ----------------------------------------
def test_vcc_points_are_the_limits_and_nominal():
    cfg = read_config(CASE)
    assert M.vcc_points(cfg) == pytest.approx([1.08, 1.2, 1.32])
    assert max(M.vcc_points(cfg)) == pytest.approx(cfg.vcc_rp_max)


def test_search_vectors_show_a_late_or_early_address():
    """A's vectors alternate address 0 with one that flips the most address bits and holds
    another word; CS's end with a CS-low edge after a read of that other word."""
    p = plan(read_config(CASE))
    words = p.cfg.content.words
    ev = M.edge_vectors(p)
    assert ev[1].address == 0 and words[ev[0].address] != words[0] and ev[0].address == 15
    assert [r.cs for r in M.cs_vectors(p)] == [1, 1, 1, 0]


@pytest.mark.parametrize("case, covering", [("rom16x4", True), ("rom64x16_address", True),
                                            ("rom4x1", False), ("rom64x16_checker", False)])
def test_period_vectors_show_a_read_that_did_not_happen(case, covering):
    """The period search reads the covering subset only where each compared read holds a word
    other than the read before it (a read that does not happen then shows); rom4x1's single
    wordline and the checkerboard's repeated words fall back to the alternating edge vectors,
    whose every read changes the word."""
    p = plan(read_config(ROOT / f"tests/cases/{case}.yaml"))
    reads = M.period_vectors(p)
    assert (reads == M.covering_vectors(p)) is covering
    words = [p.cfg.content.words[r.address] for r in reads[1:]]
    assert len(words) >= 2 and all(a != b for a, b in zip(words, words[1:]))


class _FakeRead:
    """A read-back stand-in: its words right or wrong, and decided or not (SAE never fired)."""
    def __init__(self, good: bool, decided: bool = True):
        self._good, self._decided = good, decided

    def errors(self):
        return [] if self._good else ["wrong"]

    def undecided(self):
        return [] if self._decided else ["read 1 (address 0): SAE never fired"]


@pytest.mark.parametrize("kind, limit", [("period", 2.3e-9), ("setup", 40e-12), ("hold", 90e-12)])
def test_search_bisects_to_the_limit_with_a_fixed_count(monkeypatch, kind, limit):
    """With a macro that reads right exactly from `limit` on, 6 steps find it within
    (hi - lo) / 2**6, each step one run; a range that does not bracket the limit is an error."""
    calls = []

    def fake(cfg, corner, reads=None, vcc=None, tag="", period=M.PERIOD, setup=M.SETUP, setup_cs=None, netlist="cdl"):
        x = {"period": period, "setup": setup, "hold": period - setup}[kind]
        calls.append(x)
        return _FakeRead(x >= limit - 1e-18)

    monkeypatch.setattr(M, "simulate", fake)
    lo, hi = {"period": (1e-9, 4e-9), "setup": (-200e-12, 300e-12), "hold": (0.0, 500e-12)}[kind]
    r = M.search(read_config(CASE), kind, lo, hi, 6)
    assert len(calls) == 8 and r.failing < limit <= r.passing
    assert r.passing - r.failing == pytest.approx((hi - lo) / 2 ** 6)
    with pytest.raises(ValueError, match="must fail"):
        M.search(read_config(CASE), kind, limit, hi, 2)     # the lower end reads right: no bracket
    with pytest.raises(ValueError, match="must fail"):
        M.search(read_config(CASE), kind, lo, limit - (hi - lo) / 100, 2)   # the upper end fails


def test_search_step_with_an_undecided_read_fails(monkeypatch):
    """Deliberate test bug: a stand-in read-back (monkeypatched) whose every word below 2.3 ns is
    right on DOUT (the last word held) but with a read undecided (SAE never fired): such a step
    fails, so the search finds 2.3 ns, not the lower end."""
    def fake(cfg, corner, reads=None, vcc=None, tag="", period=M.PERIOD, setup=M.SETUP, setup_cs=None, netlist="cdl"):
        return _FakeRead(True, decided=period >= 2.3e-9 - 1e-18)

    monkeypatch.setattr(M, "simulate", fake)
    r = M.search(read_config(CASE), "period", 1e-9, 4e-9, 6)
    assert r.failing < 2.3e-9 <= r.passing


# --- a what-if netlist for one leaf cell (--leaf CELL=NETLIST) --------------------------------
def test_leaf_netlist_is_taken_for_its_cell():
    p = plan(read_config(CASE))
    f = ROOT / "sim/variants/gd_clamp_schottky4.cdl"
    assert M.leaf_netlists([f"gd_clamp={f}"], p) == {"gd_clamp": f}
    assert M.leaf_netlists([], p) == {}


@pytest.mark.parametrize("spec, what", [
    ("gd_clamp", "expected CELL=NETLIST"),
    ("gd_clamp=", "expected CELL=NETLIST"),
    ("gd_nocell=sim/variants/gd_clamp_schottky4.cdl", "not a leaf cell of rom16x4"),
    ("gd_vgref=sim/variants/gd_clamp_schottky4.cdl", "defines no .SUBCKT gd_vgref"),
])
def test_leaf_netlist_that_does_not_fit_is_an_error(spec, what, monkeypatch):
    monkeypatch.chdir(ROOT)
    with pytest.raises(ValueError, match=re.escape(what)):
        M.leaf_netlists([spec], plan(read_config(CASE)))


@pytest.mark.parametrize("mode", [["--sweep"], ["--search", "period", "--range", "1e-9", "4e-9"]])
def test_leaf_netlist_only_for_one_read_back(mode, capsys):
    """A what-if netlist is taken by a single read-back only: with --sweep or --search the command
    stops (exit 2) before simulating, rather than leave the netlist out unsaid."""
    rc = M.main([str(CASE), "--leaf", f"gd_clamp={ROOT / 'sim/variants/gd_clamp_schottky4.cdl'}", *mode])
    assert rc == 2 and "--leaf is for one read-back" in capsys.readouterr().err


def test_variants_are_not_the_cells():
    """Each what-if netlist differs from its cell's CDL in devices, not only in comments."""
    for f in sorted((ROOT / "sim/variants").glob("*.cdl")):
        cell = f.stem.rsplit("_", 1)[0]
        devices = [[ln for ln in path.read_text().splitlines() if ln[:1] not in ("*", "")]
                   for path in (f, CDL_DIR / f"{cell}.cdl")]
        assert devices[0] != devices[1], f


def test_a_run_names_its_commit_or_fails(monkeypatch, tmp_path):
    """Deliberate test bug: ROOT moved outside any repository (git fails). A report's run is named
    by git; there it is an error, never 'unknown'."""
    assert re.fullmatch(r"[0-9a-f]{7,}( \(with uncommitted changes\))?", M.commit())
    monkeypatch.setattr(M, "ROOT", tmp_path)
    monkeypatch.setenv("GIT_CEILING_DIRECTORIES", str(tmp_path.parent))
    with pytest.raises(RuntimeError, match="cannot name the commit of this run"):
        M.commit()


def test_stage_times_of_a_read(tmp_path):
    """guidedot.bench.stages on a stand-in wave, then a deliberate test bug (the wordline held low):
    CLK at 1 ns, the wordline through half VDD at
    1.7 ns, the replica bitline falling through it at 1.75 ns, SAE at 2.0 ns, DOUT at 2.3 ns: the
    stages are those differences; a read whose wordline never rises is an error naming it; a read
    that changes no DOUT bit has no DOUT stage."""
    from types import SimpleNamespace

    from guidedot.bench import stages

    t = np.linspace(0, 3e-9, 3001)
    wl = np.clip((t - 1.6e-9) / 0.2e-9, 0, 1) * 1.2             # 50 % at 1.7 ns
    tbl = 1.2 - np.clip((t - 1.7e-9) / 0.1e-9, 0, 1) * 1.2      # 50 % at 1.75 ns
    wave = tmp_path / "wave.txt"

    def write(wl_col):
        wave.write_text("time v(xrom.wl0) v(xrom.rbl3)\n" + "".join(f"{a:.6e} {b:.6e} {c:.6e}\n" for a, b, c in zip(t, wl_col, tbl)))
    write(wl)
    words = [SimpleNamespace(read=0, address=1, t_sae=1.0e-9, t_cq={0: 1.3e-9}),
             SimpleNamespace(read=0, address=2, t_sae=1.0e-9, t_cq={})]
    rb = SimpleNamespace(wave=wave, vdd=1.2, period=1e-9, words=words)
    got = stages.stage_times(rb)
    want = {"CLK -> WL": 0.7e-9, "WL -> trip": 0.05e-9, "trip -> SAE": 0.25e-9, "SAE -> DOUT": 0.3e-9, "CLK -> DOUT": 1.3e-9}
    assert got[0].times == pytest.approx(want, abs=2e-12)
    assert "SAE -> DOUT" not in got[1].times and stages.summary(got)["CLK -> DOUT"] == pytest.approx((1.3e-9, 1.3e-9))
    write(np.zeros_like(t))            # deliberate test bug: the wordline never rises
    with pytest.raises(ValueError, match="read 0 .address 1.: wordline None"):
        stages.stage_times(rb)
