"""Read control: gd_timer, gd_rowctl, gd_pchdrv, gd_colsel, gd_saedrv, gd_iref.

(a) kit DRC clean and kit LVS matched, each cell alone (tests 02 / 03 run them too; the verdicts
    are shared by content);
(b) damaged layouts fail kit LVS: the latch's reset input (gd_timer: RSTB's Via1 on N3),
    A0T / A0C swapped (gd_colsel), WIN's Metal2 to the RWL path cut (gd_rowctl), the upper half
    of the final stage cut off its input (gd_pchdrv, gd_saedrv), the resistor's riser cut (gd_iref);
(c) benches on kpex netlists at typ / slow / fast (guidedot.bench.ctrl): gd_timer with the
    drivers into their lines and a replica bitline on TBL (a read with CLK high longer than the
    read, one with CLK high 0.3 ns, an edge with CSQ low, a later edge, an edge whose replica no
    wordline discharges); gd_colsel's truth table; gd_rowctl's SE0 / SE1 / RWL;
    gd_iref's current at VDD 1.08 / 1.2 / 1.32 V and with EN low. Every one of them is
    `make ctrl-proof`, which keeps the figures in reports/ctrl.md with the digest of every input;
    here that digest is today's, every kept figure meets its limit, and the parts that decide the
    gates run again and give the kept figures (the timer at the corner of least timing margin,
    colsel, rowctl and iref at every corner);
(d) damaged netlists fail the benches, the timer's on the shortest bench that catches each (the
    undamaged netlists pass the same): WIN and SAEF swapped (read a alone), CSQ ignored (read c
    alone), the edge detector made level-sensitive (reads a, b) (gd_timer); A0T / A0C swapped
    (gd_colsel); SE0 / SE1 swapped (gd_rowctl); the EN switch bypassed (gd_iref);
(e) a kept report missing, stale, cut or garbled fails; (f) figures just past and just inside each
    limit, one failing among passing ones, the worst found in either order, the comparison's
    tolerance;
(g) the driver column's periphery rows by abutment, and the cells beside sg13g2_stdcell cells.
"""
from __future__ import annotations

import gdsfactory as gf
import klayout.db as db
import pytest

from guidedot import tech as t
from guidedot.bench import ctrl as B
from guidedot.bench import proof
from guidedot.draw import write_gds
from guidedot.cells import ctrl, ctrldrv
from guidedot.signoff.kit import drc, lvs

from conftest import CDL, pex_netlist
from damage import Damaged
from faults import damaged
from faults.netlists import csq_ignored, iref_switch_bypassed, level_sensitive_set, swap_pins
from kept import REPORT_GARBLES, TABLE_GARBLES, garbled, said, with_cell, written

CELLS = ("gd_timer", "gd_rowctl", "gd_pchdrv", "gd_colsel", "gd_saedrv", "gd_iref")
CORNERS = tuple(B.SUPPLY)


@pytest.fixture(scope="module")
def nets():
    return {c: pex_netlist(c) for c in (*B.TIMER_CELLS, "gd_iref", "gd_febias")}


# --- (a) sign-off ----------------------------------------------------------------------------
@pytest.mark.parametrize("cell", CELLS)
def test_drc_clean(leaf_drc, cell):
    r = leaf_drc[cell]
    assert r.clean, f"{cell}: {r.violations} ({r.report})"


@pytest.mark.parametrize("cell", CELLS)
def test_lvs_matches(gds, cell, tmp_path):
    r = lvs(gds / f"{cell}.gds", CDL / f"{cell}.cdl", cell, tmp_path)
    assert r.matched, r.log.read_text()[-2000:]


def test_timer_fallback_chain_is_a_parameter():
    """The fallback chain grows with n_fb (a pair of skewed inverters per stage) and ends on the
    trip gate; the sense enable, the wordline window and the reset follow SAEF (its window closes
    at the second stage after it, RUN's reset at the third); no chain fails."""
    rows = ctrl.timer_gates(3)
    names = [g.name for r in rows for g in r]
    assert [n for n in names if n[0] in "CD"] == ["C1", "D1", "C2", "D2", "C3"]
    by = {g.name: g for r in rows for g in r}
    assert by["F1"].ins == ("A3", "CSQ", "TBL") and by["F1"].kind == "nand3p"
    assert "S1" not in by           # SAEB's NAND is gd_saedrv's
    assert by["S0"].ins == ("U2", "ENB") and by["S0"].out == "SAEW"
    assert by["W1"].ins == ("CSQ", "Q1", "RUNI")
    assert [(by[n].ins, by[n].out) for n in ("R1", "R2", "R3")] == [(("SAEF",), "Q1"), (("U1",), "Q2"), (("U2",), "RSTB")]
    devices = [sum(len(ctrl.gate_cdl(g)) for r in ctrl.timer_gates(n) for g in r) for n in (4, 5)]
    assert devices[1] == devices[0] + 4
    assert ctrl.timer(4, name="gd_timer_test_fb4").dbbox().width() <= ctrl.timer().dbbox().width()
    with pytest.raises(ValueError):
        ctrl.timer_gates(0)


def test_timer_cdl_is_its_gates():
    """views/cdl/gd_timer.cdl lists, device for device, what gate_cdl writes from timer_gates()."""
    want = sorted(ln for r in ctrl.timer_gates(ctrl.N_FB, ctrl.LC, ctrl.LC_FB) for g in r for ln in ctrl.gate_cdl(g))
    have = sorted(ln for ln in (CDL / "gd_timer.cdl").read_text().splitlines() if ln.startswith("M"))
    assert have == want


# --- (b) damaged layouts ---------------------------------------------------------------------
def _lvs(path, cell, tmp_path):
    return lvs(path, CDL / f"{cell}.cdl", cell, tmp_path / "lvs")


def _via1_centres(gds_path, y: float) -> list[float]:
    ly = db.Layout()
    ly.read(str(gds_path))
    li = ly.find_layer(t.VIA1.layer, t.VIA1.datatype)
    out = []
    for s in ly.top_cell().shapes(li).each():
        b = s.bbox().to_dtype(ly.dbu)
        if abs(b.center().y - y) < 1e-3:
            out.append(round(b.center().x, 3))
    return sorted(out)


def test_timer_reset_pad_via_removed_fails_lvs(gds, tmp_path):
    """Deliberate test bug: N3's RSTB pad loses its Via1 in a copy of gd_timer: the latch is never
    reset by the chain."""
    rows = ctrl.timer_gates(ctrl.N_FB, ctrl.LC, ctrl.LC_FB)
    ctrl.logic_block(gf.Component(), rows, ctrl.TIMER_PINS)     # places the gates (pad positions)
    n3 = next(g for g in rows[0] if g.name == "N3")
    net, x, y = n3.pads[1]
    assert net == "RSTB"
    bad = Damaged(gds / "gd_timer.gds").remove(t.VIA1, x, y).write(tmp_path / "d.gds")
    assert not _lvs(bad, "gd_timer", tmp_path).matched


def test_colsel_decode_swapped_fails_lvs(gds, tmp_path):
    """Deliberate test bug: labels A0T and A0C swapped in a copy of gd_colsel; the kit LVS must not
    match."""
    bad = Damaged(gds / "gd_colsel.gds").swap_labels("A0T", "A0C").write(tmp_path / "d.gds")
    assert not _lvs(bad, "gd_colsel", tmp_path).matched


def test_rowctl_win_bar_cut_fails_lvs(gds, tmp_path):
    """Deliberate test bug: the Metal2 bar from the WIN pin to the RWL path's first inverter cut in
    a copy of gd_rowctl; the kit LVS must not match."""
    x = 2 * t.COL_PITCH
    y = ctrldrv.WIN_BAR_Y
    bad = Damaged(gds / "gd_rowctl.gds").cut(t.METAL2, x, y - 0.15, x + 0.3, y + 0.15).write(tmp_path / "d.gds")
    assert not _lvs(bad, "gd_rowctl", tmp_path).matched


@pytest.mark.parametrize("cell", ["gd_pchdrv", "gd_saedrv"])
def test_upper_final_stage_cut_off_fails_lvs(gds, cell, tmp_path):
    """Deliberate test bug: the Via1 on the upper half row's final-stage pad removed in a copy of
    the cell: those fingers float."""
    y = ctrldrv.HI.y(ctrl.PAD)
    (x,) = _via1_centres(gds / f"{cell}.gds", y)
    bad = Damaged(gds / f"{cell}.gds").remove(t.VIA1, x, y).write(tmp_path / "d.gds")
    assert not _lvs(bad, cell, tmp_path).matched


def test_iref_riser_cut_fails_lvs(gds, tmp_path):
    """Deliberate test bug: the Metal2 riser from the switch's drains to the resistor's head cut in
    a copy of gd_iref; the kit LVS must not match."""
    ly = db.Layout()
    ly.read(str(gds / "gd_iref.gds"))
    li = ly.find_layer(t.METAL2.layer, t.METAL2.datatype)
    (x,) = [s.bbox().to_dtype(ly.dbu).center().x for s in ly.top_cell().shapes(li).each()
            if s.bbox().to_dtype(ly.dbu).bottom < 2.5 < 4.0 < s.bbox().to_dtype(ly.dbu).top]
    bad = Damaged(gds / "gd_iref.gds").cut(t.METAL2, x - 0.15, 3.0, x + 0.15, 3.3).write(tmp_path / "d.gds")
    assert not _lvs(bad, "gd_iref", tmp_path).matched


# --- (c) benches: the kept report, and the part of it CI runs again -----------------------------
# The full benches (the timer sequence, colsel, rowctl at each corner, iref at each corner and VDD
# point) are `make ctrl-proof`, which keeps their figures in reports/ctrl.md with the digest of
# every input. Here: that digest is today's; every figure meets its limit; the timer's full
# sequence at the corner of least timing margin, colsel, rowctl and iref at every corner (a few
# seconds each) run again and give the kept figures within ctrl.TOL_T / TOL_V / TOL_I_*.
# The limits the report is judged by are the bench's; these are the project's (README).
IREF_TYP, IREF_TOL = 150e-6, 0.10
IREF_OFF = 10e-9


@pytest.fixture(scope="module")
def kept():
    return B.proof_values(B.PROOF)


def test_the_bench_gates_what_the_test_says():
    """The kept report is judged by the bench's limits: they are these; the full timer bench is
    today's reads (the short ones are its first reads at the same times)."""
    assert (B.IREF_TYP, B.IREF_TOL, B.IREF_OFF) == (IREF_TYP, IREF_TOL, IREF_OFF)
    assert (B.SAE_MIN_HIGH, B.WIN_EARLY, B.ONE_SHOT_TOL, B.FALLBACK_AFTER) == (150e-12, 50e-12, 0.03, 1.3)
    assert B.SUPPLY == {"typ": 1.2, "slow": 1.08, "fast": 1.32} and B.IREF_VDD == (1.08, 1.2, 1.32)
    full = {"a": (1e-9, 2.5e-9), "b": (6e-9, 0.3e-9), "c": (11e-9, 2e-9), "d": (16e-9, 2e-9), "e": (21e-9, 2e-9)}
    assert list(B.READS) == list(full) and all(B.READS[r] == pytest.approx(full[r], rel=1e-9) for r in full)
    assert B.CSQ_LOW == pytest.approx((10e-9, 15.5e-9)) and B.T_STOP == pytest.approx(28e-9)
    for reads in ("a", "ab", "abc"):
        assert all(B.schedule(reads)[r] == B.READS[r] for r in reads)
    assert B.schedule("c")["c"][0] == B.READS["a"][0] and B.csq_low("c") == pytest.approx((0.0, 5.5e-9))
    for bad in ("", "aa", "x", "abcdef"):
        with pytest.raises(ValueError):
            B.schedule(bad)


def test_report_is_current():
    proof.check_current(B.PROOF, B.inputs_digest())


def test_every_figure_of_the_report_meets_its_limit(kept):
    assert B.gate_faults(kept, B.PROOF) == []


def test_timer_sequence_at_the_tightest_corner(nets, kept):
    """The full sequence at the corner of the kept figures' least timing margin: the kept figures,
    every limit met."""
    corner = B.tightest_corner(kept)
    v = B.timer(corner, nets)
    ps = {k: round(v[k] * 1e12) for k in v if k.endswith("_a")}
    print(f"\ngd_timer {corner}: D1 {ps['d1_a']} D2 {ps['d2_a']} D3 {ps['d3_a']} ps (PCHB_N falls {ps['d0_a']}); "
          f"lines: PCHB off {ps['pch_off_a']}, RWL {ps['rwl_a']}, SE0 {ps['se0_a']}, SAE {ps['sae_a']}..{ps['sae_end_a']}, "
          f"PCHB on {ps['pch_on_a']} ps")
    assert B.mismatches("timer", v, kept["timer", corner]) == []
    assert B.timer_check(v, B.SUPPLY[corner]) == []


def _timer_stand_in(edge: float):
    """A timer bench stand-in whose short-CLK read (b) equals read a from `edge` seconds of CLK
    high on, 10 % slower below it."""
    def timer(corner, nets=None, tag="", short_high=None):
        slow = 1.0 if short_high >= edge else 1.1
        return {**{f"{n}_a": 1e-10 for n in ("d1", "d2", "d3")}, **{f"{n}_b": slow * 1e-10 for n in ("d1", "d2", "d3")}}
    return timer


def test_min_clk_high_needs_a_bracket(monkeypatch):
    """Deliberate test bugs: stand-in timers (monkeypatched) whose edge, 40 or 260 ps, lies outside
    the bracket 50..250 ps: a bracket whose low end already reads, or whose high end does not, is an
    error, not a number. On a stand-in timer whose edge is 130 ps the bisection finds it within its
    resolution."""
    monkeypatch.setattr(B, "timer", _timer_stand_in(130e-12))
    x = B.min_clk_high("typ", lo=50e-12, hi=250e-12, steps=5)
    assert 130e-12 <= x < 130e-12 + 200e-12 / 2 ** 5
    for edge in (40e-12, 260e-12):
        monkeypatch.setattr(B, "timer", _timer_stand_in(edge))
        with pytest.raises(ValueError, match="the bracket holds no edge"):
            B.min_clk_high("typ", lo=50e-12, hi=250e-12)


@pytest.mark.parametrize("corner", CORNERS)
def test_colsel_truth_table(nets, kept, corner):
    v = B.colsel(corner, nets)
    print(f"\ngd_colsel {corner}: address -> SELB {[round(v[f't_sel_{i}'] * 1e12) for i in range(1, 5)]} ps")
    assert B.mismatches("colsel", v, kept["colsel", corner]) == []
    assert B.colsel_check(v, B.SUPPLY[corner]) == []


@pytest.mark.parametrize("corner", CORNERS)
def test_rowctl_windows(nets, kept, corner):
    v = B.rowctl(corner, nets)
    print(f"\ngd_rowctl {corner}: WIN -> SE rise/fall {v['t_se_rise_0'] * 1e12:.0f}/{v['t_se_fall_0'] * 1e12:.0f} ps "
          f"(10-90 {v['tr_se_0'] * 1e12:.0f}/{v['tf_se_0'] * 1e12:.0f}), WIN -> RWL far end "
          f"{v['t_rwl_rise_0'] * 1e12:.0f}/{v['t_rwl_fall_0'] * 1e12:.0f} ps")
    assert B.mismatches("rowctl", v, kept["rowctl", corner]) == []
    assert B.rowctl_check(v, B.SUPPLY[corner]) == []


@pytest.mark.parametrize("corner", CORNERS)
def test_iref_current(nets, kept, corner):
    pts = {(vdd, en): B.iref(corner, vdd, en=en, nets=nets) for vdd, en in B.iref_points()}
    on = {vdd: pts[vdd, True]["iref"] for vdd in B.IREF_VDD}
    off = pts[B.IREF_VDD[-1], False]
    print(f"\ngd_iref {corner}: IREF {', '.join(f'{v:g} V {i * 1e6:.1f} uA' for v, i in on.items())}; "
          f"EN low {off['iref'] * 1e9:.2f} nA")
    assert B.mismatches("iref", pts, kept["iref", corner]) == []
    assert B.iref_check(corner, on, off) == []


# --- (d) damaged netlists, each on the shortest bench that catches it --------------------------
# The timer's: read a alone (the sequence), read c alone (CSQ low from the start) and reads a, b
# (the one-shot), at typ; the undamaged netlists pass the same short benches.
def _cdl_timer(nets):
    return dict(nets, gd_timer=CDL / "gd_timer.cdl")


@pytest.mark.parametrize("reads,netlist", [("a", "kpex"), ("c", "kpex"), ("ab", "cdl")])
def test_short_timer_bench_passes_undamaged(nets, reads, netlist):
    """The short benches the damaged timers fail, on the undamaged netlists (gd_timer's CDL for the
    level-sensitive set, whose device names it edits): every limit they judge is met."""
    n = _cdl_timer(nets) if netlist == "cdl" else nets
    v = B.timer("typ", n, tag="_cdl" if netlist == "cdl" else "", reads=reads)
    assert B.timer_check(v, B.SUPPLY["typ"], reads) == []


def test_timer_bench_catches_win_saef_swap(nets, tmp_path):
    """Deliberate test bug: gd_timer's WIN and SAEF swapped in a copy of its netlist (swap_pins);
    on read a alone, the timer check must find its lines out of order."""
    v = B.timer("typ", damaged("gd_timer", swap_pins("gd_timer", "WIN", "SAEF"), tmp_path, nets), tag="_swap", reads="a")
    assert any(": in order: " in p for p in B.timer_check(v, B.SUPPLY["typ"], "a"))


def test_timer_bench_catches_csq_ignored(nets, tmp_path):
    """Deliberate test bug: gd_timer's CSQ tied to VDD in a copy of its wrapper (csq_ignored); on
    read c alone (CSQ low), the timer check must find the lines moving."""
    v = B.timer("typ", damaged("gd_timer", csq_ignored, tmp_path, nets), tag="_csq", reads="c")
    bad = B.timer_check(v, B.SUPPLY["typ"], "c")
    assert bad and all(p.startswith("read c") for p in bad)


def test_timer_bench_catches_level_sensitive_set(nets, tmp_path):
    """Deliberate test bug: gd_timer's set made level-sensitive in a copy of its CDL
    (level_sensitive_set). On reads a and b: the long-CLK read a runs for as long as CLK is high,
    and the short-CLK read b differs from it (test_short_timer_bench_passes_undamaged: intact, the
    same bench passes)."""
    v = B.timer("typ", damaged("gd_timer", level_sensitive_set, tmp_path, _cdl_timer(nets)), tag="_level", reads="ab")
    assert any("within 3 % of read a's" in p for p in B.timer_check(v, B.SUPPLY["typ"], "ab"))


def test_colsel_bench_catches_decode_swap(nets, tmp_path):
    """Deliberate test bug: gd_colsel's A0T and A0C swapped in a copy of its netlist (swap_pins);
    the truth-table check must fail."""
    v = B.colsel("typ", damaged("gd_colsel", swap_pins("gd_colsel", "A0T", "A0C"), tmp_path, nets), tag="_swap")
    assert B.colsel_check(v, B.SUPPLY["typ"])


def test_rowctl_bench_catches_se_swap(nets, tmp_path):
    """Deliberate test bug: gd_rowctl's SE0 and SE1 swapped in a copy of its netlist (swap_pins);
    the window check must fail."""
    v = B.rowctl("typ", damaged("gd_rowctl", swap_pins("gd_rowctl", "SE0", "SE1"), tmp_path, nets), tag="_swap")
    assert B.rowctl_check(v, B.SUPPLY["typ"])


def test_iref_bench_catches_switch_bypassed(nets, tmp_path):
    """Deliberate test bug: gd_iref's switch gates on VSS in a copy of its CDL
    (iref_switch_bypassed): EN low no longer stops the current."""
    cdl = dict(nets, gd_iref=CDL / "gd_iref.cdl")
    assert B.iref("typ", 1.2, en=False, nets=cdl, tag="_cdl")["iref"] < IREF_OFF
    bad = damaged("gd_iref", iref_switch_bypassed, tmp_path, cdl)
    assert B.iref("typ", 1.2, en=False, nets=bad, tag="_bypass")["iref"] > IREF_OFF


# --- (e) a kept report that cannot prove anything ----------------------------------------------
def verdict(path, today: str) -> list[str]:
    """What CI makes of a kept report: ProofError if it is stale or cannot be read, else its gate
    faults (none for a report that proves the gates)."""
    proof.check_current(path, today)
    return B.gate_faults(B.proof_values(path), path)


T_READ = (B.H_TIMER, "| typ | a |")                          # the timer's read a at typ
I_LOW = f"| typ | {B.IREF_VDD[-1]:g} | low |"                 # IREF with EN low at typ
# where each standard garble of a table (tests/kept.py) is made: heading, row, column
AT = {"heading renamed": (B.H_ROWCTL,), "a row cut": T_READ, "a row twice": T_READ, "a NaN cell": (*T_READ, "d2 ps"),
      "an inf cell": (B.H_ROWCTL, 1, "on V"), "a dash cell": (B.H_COLSEL, 2, "selb1 V"),
      "a cell no number": (*T_READ, "d2 ps"), "a column gone": (B.H_TIMER, 0, "sae_end ps"),
      "a column renamed": (B.H_QUIET, 0, "max win V"), "a row short": (B.H_IREF, I_LOW), "table emptied": (B.H_TIMER,)}
# the garbles of this report alone
OWN = {
    "a read c row cut": lambda t: garbled(t, "a row cut", B.H_QUIET, 0),
    "a colsel row cut": lambda t: garbled(t, "a row cut", B.H_COLSEL, 2),
    "a rowctl row cut": lambda t: garbled(t, "a row cut", B.H_ROWCTL, 1),
    "an iref row cut": lambda t: garbled(t, "a row cut", B.H_IREF, I_LOW),
    "an unknown corner": lambda t: with_cell(t, *T_READ, "corner", "nom"),
    "a read renamed": lambda t: with_cell(t, *T_READ, "read", "c"),
    "another step's code": lambda t: with_cell(t, B.H_COLSEL, 2, "A1A0", "3"),
    "a delay at step 0": lambda t: with_cell(t, B.H_COLSEL, 0, "t_sel ps", "100.0"),
    "a level past its limit": lambda t: with_cell(t, B.H_ROWCTL, 1, "off V", "0.5000"),
    "EN-low current over its limit": lambda t: with_cell(t, B.H_IREF, I_LOW, "iref uA", "0.011000"),
    "least margin changed": lambda t: with_cell(t, B.H_LEAST, 0, "timing margin ps", "999.9"),
    "least table cut": lambda t: garbled(t, "a row cut", B.H_LEAST, 0),
}
GARBLES = (*REPORT_GARBLES, *TABLE_GARBLES, *OWN)


@pytest.mark.parametrize("garble", GARBLES)
def test_garbled_report_fails(tmp_path, garble):
    """Deliberate test bug: copies of reports/ctrl.md missing, stale, cut or garbled (tests/kept.py's
    garbles: the digest, run line or a heading gone, a row cut or twice, a NaN, inf, dash or no
    number for a figure, a column gone or renamed, a row short, the timer table emptied; and a row
    of each other table cut, an unknown corner or read, another step's address, a delay where the
    bench has no edge, a level or current past its limit, the least-margin table not the figures'
    or cut). Each is a ProofError or a gate fault, never a pass."""
    text = B.PROOF.read_text()
    today = proof.stated(B.PROOF).digest
    assert not verdict(B.PROOF, today)
    new = OWN[garble](text) if garble in OWN else garbled(text, garble, *AT.get(garble, ()))
    path = written(tmp_path / "ctrl.md", text, new)
    assert said(lambda p: verdict(p, today), path), f"{garble}: read as a proof"


def test_gate_faults_name_each_bench_and_corner(kept):
    """Deliberate test bug: copies of the kept figures with one figure past its limit, each bench at
    each corner in turn (read a's SAE 100 ps high, a SELB level at VDD / 2, SE1 at VDD / 2 with A2 =
    0, IREF with EN low at 1 uA): the gate names that bench and corner, and nothing else."""
    for c, vdd in B.SUPPLY.items():
        t, s, r, i = (kept[b, c] for b in ("timer", "colsel", "rowctl", "iref"))
        low = (B.IREF_VDD[-1], False)
        for bench, new in (("timer", {**t, "sae_end_a": t["sae_a"] + 100e-12}),
                           ("colsel", {**s, "selb2_1": vdd / 2}), ("rowctl", {**r, "off_0": vdd / 2}),
                           ("iref", {**i, low: {**i[low], "iref": 1e-6}})):
            faults = B.gate_faults({**kept, (bench, c): new})
            assert faults and all(f.startswith(f"{bench} {c}") for f in faults), (bench, c, faults)


# --- (f) the limits: just past and just inside, one among many, either order, the comparison ---
def _margins(v, corner):
    t, lv = B.timer_margins(v, B.SUPPLY[corner])
    return {**{(n, False): m for n, m in t.items()}, **{(n, True): m for n, m in lv.items()}}


def _set_margin(v: dict, corner: str, key, target: float) -> dict:
    """v with one figure moved so that the margin `key` ((name, level)) is `target`: of the figures
    it depends on, the one whose move leaves the most other limits met."""
    base = _margins(v, corner)[key]
    level = key[1]
    figures = [k for k in v if (k.rsplit("_", 1)[0] in B.DELAYS) != level]
    step = 1e-3 if level else 1e-12
    best = None
    for k in figures:
        slope = (_margins({**v, k: v[k] + step}, corner)[key] - base) / step
        if abs(slope) < 1e-3:
            continue
        w = {**v, k: v[k] + (target - base) / slope}
        m = _margins(w, corner)
        others = sum(not B.holds(n, x, lv) for (n, lv), x in m.items() if (n, lv) != key)
        if abs(m[key] - target) <= 1e-6 * abs(target) and (best is None or others < best[0]):
            best = (others, w)
    assert best is not None, key
    return best[1]


# Limits no move of one figure can miss alone: SAEF's and RUN's order moves a figure that the
# window, the fallback or the one-shot also judges; read b's one-shot moves read a's or b's d1,
# close to read d's limit too.
COUPLED = {"in order: SAEF rises after WIN", "in order: RUN ends after SAEF rises", "d1 within 3 % of read a's"}


def test_timer_limits_just_past_and_inside(kept):
    """Deliberate test bug: copies of the kept timer figures with one figure moved so that one limit
    is missed by 1 fs (1 uV for a level), or met by as little, each limit at each corner in turn.
    Past, that limit is named, and it alone where the move leaves the others met (every limit but
    COUPLED's); inside, it is not named."""
    coupled = set()
    for corner, vdd in B.SUPPLY.items():
        v = kept["timer", corner]
        assert B.timer_check(v, vdd) == []
        for key in _margins(v, corner):
            d = 1e-6 if key[1] else 1e-15
            past = B.timer_check(_set_margin(v, corner, key, -d), vdd)
            inside = B.timer_check(_set_margin(v, corner, key, +d), vdd)
            assert any(p.startswith(key[0] + ":") for p in past), (corner, key, past)
            assert not any(p.startswith(key[0] + ":") for p in inside), (corner, key, inside)
            if inside:
                coupled.add(key[0].split(": ", 1)[1])
            else:
                assert len(past) == 1, (corner, key, past)
    assert coupled <= COUPLED, coupled


def test_timer_limits_at_equality(kept):
    """A margin of exactly 0 misses a strict limit ("<") and meets the two met at equality (WIN
    ending 50 ps before SAEF, the one-shot's 3 %) and every level limit; a NaN meets none."""
    t, lv = B.timer_margins(kept["timer", "typ"], B.SUPPLY["typ"])
    at_least = {n for n in t if n.endswith(B.AT_LEAST)}
    assert {n.split(": ", 1)[1] for n in at_least} == {"WIN ends no sooner than 50 ps before SAEF", "d1 within 3 % of read a's",
                                                       "d2 within 3 % of read a's", "d3 within 3 % of read a's"}
    for n in t:
        assert B.holds(n, 0.0) == (n in at_least) and B.holds(n, 1e-18) and not B.holds(n, -1e-18)
        assert not B.holds(n, float("nan"))
    for n in lv:
        assert B.holds(n, 0.0, level=True) and not B.holds(n, -1e-9, level=True)
        assert not B.holds(n, float("nan"), level=True)


def test_earlier_of_two_in_either_order(kept):
    """Deliberate test bug: copies of the kept typ read a with one of two lines judged together 1 fs
    past its limit and the other kept, each of the two in turn: PCHB's and the DL precharge's return
    after SAE falls, SE0 and the wordline before SAE. Each miss is named."""
    v, vdd = kept["timer", "typ"], B.SUPPLY["typ"]
    pairs = ((("pch_on_a", "PCHB back on after SAE falls"), ("dlp_on_a", "DL precharge back on after SAE falls"), "sae_end_a", -1),
             (("se0_a", "SE0 rises before SAE"), ("rwl_a", "the wordline rises before SAE"), "sae_a", +1))
    for one, two, ref, sign in pairs:
        for (miss, name), (_, other) in ((one, two), (two, one)):
            bad = B.timer_check({**v, miss: v[ref] + sign * 1e-15}, vdd)
            assert any(p.startswith(f"read a: {name}:") for p in bad), (miss, bad)
            assert not any(p.startswith(f"read a: {other}:") for p in bad), (miss, bad)


def test_colsel_limits_just_past_and_inside(kept):
    """Deliberate test bug: copies of the kept colsel levels with one SELB or DL precharge level 1 uV
    past its limit (10 % / 90 % of VDD), at it, 1 uV inside, or NaN, each level at each corner in
    turn: past and NaN name that step and line alone, at and inside pass."""
    for corner, vdd in B.SUPPLY.items():
        v = kept["colsel", corner]
        assert B.colsel_check(v, vdd) == []
        for i, k in enumerate(v["codes"]):
            lines = [(f"selb{s}_{i}", s == k, f"SELB{s} ") for s in range(4)] + [(f"dlpchb_{i}", i % 2 == 1, "PCHB ")]
            for key, low, what in lines:
                lim, d = (0.1 * vdd, 1e-6) if low else (0.9 * vdd, -1e-6)
                for x in (lim + d, float("nan")):
                    past = B.colsel_check({**v, key: x}, vdd)
                    assert len(past) == 1 and past[0].startswith(f"step {i}") and what in past[0], (corner, key, past)
                for x in (lim, lim - d):
                    assert B.colsel_check({**v, key: x}, vdd) == [], (corner, key, x)


def test_rowctl_limits_just_past_and_inside(kept):
    """Deliberate test bug: copies of the kept rowctl levels with one level 1 uV past its limit, at
    it, 1 uV inside, or NaN, each at each corner: past and NaN name that pulse and line alone."""
    for corner, vdd in B.SUPPLY.items():
        v = kept["rowctl", corner]
        assert B.rowctl_check(v, vdd) == []
        for i in range(2):
            for key, low in ((f"on_{i}", False), (f"off_{i}", True), (f"rwl_max_{i}", False)):
                lim, d = (0.1 * vdd, 1e-6) if low else (0.9 * vdd, -1e-6)
                for x in (lim + d, float("nan")):
                    past = B.rowctl_check({**v, f"{key}": x}, vdd)
                    assert len(past) == 1 and past[0].startswith(f"A2 = {i}"), (corner, key, past)
                for x in (lim, lim - d):
                    assert B.rowctl_check({**v, key: x}, vdd) == [], (corner, key, x)


def test_iref_limits_just_past_and_inside(kept):
    """Deliberate test bug: copies of the kept IREF figures: two VDD points' currents swapped or
    made equal (both orders), the EN-low currents 1 pA past 10 nA either way or NaN, the typ
    current 1 pA past 150 uA +- 10 % either side; each fails, 1 pA inside passes."""
    for corner in B.SUPPLY:
        pts = kept["iref", corner]
        on = {vdd: pts[vdd, True]["iref"] for vdd in B.IREF_VDD}
        off = pts[B.IREF_VDD[-1], False]
        assert B.iref_check(corner, on, off) == []
        for a, b in ((1.08, 1.2), (1.2, 1.32), (1.08, 1.32)):
            for w in ({**on, a: on[b], b: on[a]}, {**on, a: on[b]}, {**on, b: on[a]}):
                assert B.iref_check(corner, w, off), (corner, a, b, w)
        for k in ("iref", "i_vdd"):
            for x in (IREF_OFF + 1e-12, -IREF_OFF - 1e-12, float("nan")):
                assert B.iref_check(corner, on, {**off, k: x}), (corner, k, x)
            for x in (IREF_OFF - 1e-12, -IREF_OFF + 1e-12):
                assert B.iref_check(corner, on, {**off, k: x}) == [], (corner, k, x)
    off = kept["iref", "typ"][B.IREF_VDD[-1], False]
    hi, lo = IREF_TYP * (1 + IREF_TOL), IREF_TYP * (1 - IREF_TOL)
    for x, ok in ((hi + 1e-12, False), (hi - 1e-12, True), (lo - 1e-12, False), (lo + 1e-12, True)):
        w = {1.08: 0.5 * x, 1.2: x, 1.32: 2 * x}
        assert (B.iref_check("typ", w, off) == []) == ok, x
        assert B.iref_check("slow", w, off) == []       # 150 uA is typ's figure only


def test_tightest_corner_in_either_order(kept):
    """Deliberate test bug: copies of the kept timer figures with each corner's least timing margin
    in turn made the least of all (0.1 ps under the others): that corner is the one run again,
    whatever the order of the figures; as kept, the least of the three."""
    least = {c: min(B.timer_margins(kept["timer", c], vdd)[0].values()) for c, vdd in B.SUPPLY.items()}
    want = min(B.SUPPLY, key=least.get)
    assert B.tightest_corner(kept) == want
    assert B.tightest_corner(dict(reversed(list(kept.items())))) == want
    for c, vdd in B.SUPPLY.items():
        t = B.timer_margins(kept["timer", c], vdd)[0]
        name = min(t, key=t.get)
        low = {**kept, ("timer", c): _set_margin(kept["timer", c], c, (name, False), min(least.values()) - 0.1e-12)}
        for order in (list(low.items()), list(reversed(list(low.items())))):
            assert B.tightest_corner(dict(order)) == c, c


def test_comparison_catches_a_changed_figure(kept):
    """Deliberate test bug: the kept figures compared with figures changed from them: within the
    tolerance (0.9 ps, 0.4 mV, 0.5e-4 of a current) they match; 1.1 ps or 0.6 mV off, a delay doubled,
    a rise taken for a fall, the precharge's end for its start or SE0's end for RWL's (swapped
    edges, the closest 3 ps apart), a line's rest level for another's peak, another corner's
    figures, another step's or pulse's levels, the EN-low point for an EN-high one, or a figure
    missing from the run do not."""
    v = kept["timer", "typ"]
    assert B.mismatches("timer", v, v) == []
    assert B.mismatches("timer", {**v, "d1_a": v["d1_a"] + 0.9e-12, "en_a": v["en_a"] + 0.4e-3}, v) == []
    other = next(c for c in B.SUPPLY if c != "typ")
    changed = [{**v, "d1_a": v["d1_a"] + 1.1e-12}, {**v, "en_a": v["en_a"] - 0.6e-3}, {**v, "d2_e": 2 * v["d2_e"]},
               {**v, "se0_a": v["se0_end_a"], "se0_end_a": v["se0_a"]},
               {**v, "pch_off_b": v["pch_on_b"], "pch_on_b": v["pch_off_b"]},
               {**v, "max_sae_far_c": v["min_pchb_n_c"]}, dict(kept["timer", other]),
               {k: x for k, x in v.items() if k != "sae_e"}]
    for w in changed:
        assert B.mismatches("timer", w, v), w
    f = kept["timer", "fast"]        # the closest two edges of a read: SE0's and RWL's ends, 3 ps apart
    assert B.mismatches("timer", {**f, "se0_end_a": f["rwl_end_a"], "rwl_end_a": f["se0_end_a"]}, f)
    s = kept["colsel", "typ"]
    assert B.mismatches("colsel", s, s) == []
    assert B.mismatches("colsel", {**s, "selb0_0": s["selb0_1"], "selb0_1": s["selb0_0"]}, s)
    assert B.mismatches("colsel", {**s, "codes": [0, 2, 1, 3, 0]}, s)
    r = kept["rowctl", "typ"]
    assert B.mismatches("rowctl", {**r, "on_0": r["off_0"], "off_0": r["on_0"]}, r)
    assert B.mismatches("rowctl", {**r, "t_se_rise_1": 2 * r["t_se_rise_1"]}, r)
    p = kept["iref", "typ"]
    hi, lo = (1.32, True), (1.32, False)
    assert B.mismatches("iref", p, p) == []
    assert B.mismatches("iref", {**p, hi: {**p[hi], "iref": p[hi]["iref"] * (1 + 0.5e-4)}}, p) == []
    for w in ({**p, hi: p[lo], lo: p[hi]}, {**p, hi: {**p[hi], "iref": 2 * p[hi]["iref"]}},
              {**p, (1.2, True): p[1.08, True]}, {k: x for k, x in p.items() if k != lo}):
        assert B.mismatches("iref", w, p), w


# --- (g) abutment: the driver column's periphery rows, and beside sg13g2_stdcell cells ---------
FILL = "gd_edge_row"                 # 0.96 wide row cell: the colsel's extra width over the column
EDGE_FILL = round((ctrldrv.COLSEL_W - ctrldrv.DRV_W) / t.COL_PITCH)
# top-level ports: (driver, its pin) -> port; the two PCHB_N inputs are routed by the macro
ABUT_PINS = {("gd_colsel", p): p for p in ("A0T", "A0C", "A1T", "A1C", "PCHB_N")}
ABUT_PINS.update({("gd_pchdrv", "PCHB_N"): "PCHB_NP", **{("gd_rowctl", p): p for p in ("WIN", "A2T", "A2C")}})
ABUT_PORTS = [*ABUT_PINS.values(), "VDD0", "VDD1", "VDD2", "VSS"]   # one VDD rail per row


def abut_grid(muxes: int = 2) -> list[list[str]]:
    """Mux row (gd_colsel | gd_colmux4p), precharge row (gd_pchdrv | gd_precharge) and the
    reference row (gd_rowctl | bits), drivers right-aligned as under the driver column."""
    n = 4 * muxes
    bits = ["gd_rombit_via" if k % 2 == 0 else "gd_rombit_blank" for k in range(n)]
    return [["gd_colsel", *["gd_colmux4p"] * muxes],
            [*[FILL] * EDGE_FILL, "gd_pchdrv", *["gd_precharge"] * n],
            [*[FILL] * EDGE_FILL, "gd_rowctl", *bits]]


def abut_net(cell: str, pin: str, r: int, col: int) -> str:
    if pin == "VDD":
        return f"VDD{r}"
    if cell == "gd_colmux4p":
        if pin.startswith("BL"):
            return f"BL{4 * (col - 1) + int(pin[2:])}"
        return {"DL": f"DL{col - 1}", "PCHB": "DLPCHB"}.get(pin, pin)
    if cell == "gd_colsel":
        return {"PCHB": "DLPCHB"}.get(pin, pin)
    if (cell, pin) in ABUT_PINS:
        return ABUT_PINS[cell, pin]
    if pin in ("SE0", "SE1") and cell != "gd_rowctl":
        return f"{pin}_PASS"             # the lines under gd_rowctl's spines: apart from them
    first = EDGE_FILL + 1                # the first bit column in the upper rows
    return {"BL": f"BL{col - first}", "WL": "RWL"}.get(pin, pin)


def abut_labels(grid) -> list:
    """Top-level port labels over the drivers' own pin labels (and the VDD / VSS rails)."""
    from guidedot.tile import cell_size

    out = [("VSS", 1, 0.5, 0.0)] + [(f"VDD{r}", 1, 0.5, r * t.ROW_PITCH + t.VDD_Y) for r in range(len(grid))]
    for r, row in enumerate(grid):
        x = 0.0
        for cell in row:
            if cell in ("gd_colsel", "gd_rowctl", "gd_pchdrv"):
                ly = db.Layout()
                ly.read(str(pytest.gds_dir / f"{cell}.gds"))
                for li in ly.layer_indexes():
                    for s in ly.top_cell().shapes(li).each():
                        port = ABUT_PINS.get((cell, s.text_string)) if s.is_text() else None
                        if port and ly.get_info(li).layer == t.METAL2_TEXT.layer:
                            out.append((port, 2, x + s.text.x * ly.dbu, r * t.ROW_PITCH + s.text.y * ly.dbu))
            x += cell_size(cell)[0]
    return out


@pytest.fixture(scope="module")
def abut_array(gds, tmp_path_factory):
    from guidedot.tile import tile_layout, tile_netlist

    pytest.gds_dir = gds
    out = tmp_path_factory.mktemp("abut")
    grid = abut_grid()
    labels = abut_labels(grid)
    assert sorted(lb[0] for lb in labels) == sorted(ABUT_PORTS)
    write_gds(tile_layout("gd_abut_ctrl", grid, labels), out / "gd_abut_ctrl.gds")
    (out / "gd_abut_ctrl.cdl").write_text(tile_netlist("gd_abut_ctrl", grid, abut_net, ABUT_PORTS))
    return out / "gd_abut_ctrl.gds", out / "gd_abut_ctrl.cdl"


def test_periphery_rows_drc(abut_array, tmp_path):
    r = drc(abut_array[0], "gd_abut_ctrl", tmp_path)
    assert r.clean, r.violations


def test_periphery_rows_lvs(abut_array, tmp_path):
    """SELB0..3 and the DL precharge reach the muxes, PCHB the precharge cells, RWL the bits and
    VG passes the three drivers, all by abutment; gd_rowctl's SE spines stay off the lines below."""
    r = lvs(abut_array[0], abut_array[1], "gd_abut_ctrl", tmp_path, deep=True)
    assert r.matched, r.log.read_text()[-2000:]


def test_periphery_rows_lvs_catches_a_moved_select(abut_array, tmp_path):
    """Deliberate test bug: SELB1's line cut at the colsel's right edge in a copy of gd_abut_ctrl:
    the muxes' SELB1 loses its driver."""
    y = ctrldrv.SELB_Y[1]
    bad = Damaged(abut_array[0], "gd_colsel").cut(t.METAL3, ctrldrv.COLSEL_W - 0.3, y - 0.15,
                                                    ctrldrv.COLSEL_W, y + 0.15).write(tmp_path / "d.gds")
    assert not lvs(bad, abut_array[1], "gd_abut_ctrl", tmp_path / "lvs", deep=True).matched


def test_beside_stdcells_drc(gds, tmp_path):
    """Every control cell, as drawn and mirrored, among sg13g2_stdcell cells (rows beside, over
    and under it, as guidedot.signoff.abutment.build_std does for the other row cells)."""
    from guidedot.signoff.abutment import build_std

    (std,) = build_std(tmp_path, tuple(CELLS), "gd_abut_ctrl_std")
    r = drc(std, "gd_abut_ctrl_std", tmp_path / "drc")
    assert r.clean, r.violations
