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
    gd_iref's current at VDD 1.08 / 1.2 / 1.32 V and with EN low;
(d) damaged netlists fail the benches: WIN and SAEF swapped, CSQ ignored, the edge detector made
    level-sensitive (gd_timer); A0T / A0C swapped (gd_colsel); SE0 / SE1 swapped (gd_rowctl); the
    EN switch bypassed (gd_iref).
"""
from __future__ import annotations


import gdsfactory as gf
import klayout.db as db
import pytest

from guidedot import tech as t
from guidedot.bench import ctrl as B
from guidedot.draw import write_gds
from guidedot.cells import ctrl, ctrldrv
from guidedot.signoff.kit import drc, lvs

from conftest import CDL, pex_netlist
from damage import Damaged
from faults import damaged
from faults.netlists import csq_ignored, iref_switch_bypassed, level_sensitive_set, swap_pins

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


# --- (c) benches -----------------------------------------------------------------------------
@pytest.mark.parametrize("corner", CORNERS)
def test_timer_sequence(nets, corner):
    v = B.timer(corner, nets)
    ps = {k: round(v[k] * 1e12) for k in v if k.endswith("_a")}
    print(f"\ngd_timer {corner}: D1 {ps['d1_a']} D2 {ps['d2_a']} D3 {ps['d3_a']} ps (PCHB_N falls {ps['d0_a']}); "
          f"lines: PCHB off {ps['pch_off_a']}, RWL {ps['rwl_a']}, SE0 {ps['se0_a']}, SAE {ps['sae_a']}..{ps['sae_end_a']}, "
          f"PCHB on {ps['pch_on_a']} ps")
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
def test_colsel_truth_table(nets, corner):
    v = B.colsel(corner, nets)
    print(f"\ngd_colsel {corner}: address -> SELB {[round(v[f't_sel_{i}'] * 1e12) for i in range(1, 5)]} ps")
    assert B.colsel_check(v, B.SUPPLY[corner]) == []


@pytest.mark.parametrize("corner", CORNERS)
def test_rowctl_windows(nets, corner):
    v = B.rowctl(corner, nets)
    print(f"\ngd_rowctl {corner}: WIN -> SE rise/fall {v['t_se_rise_0'] * 1e12:.0f}/{v['t_se_fall_0'] * 1e12:.0f} ps "
          f"(10-90 {v['tr_se_0'] * 1e12:.0f}/{v['tf_se_0'] * 1e12:.0f}), WIN -> RWL far end "
          f"{v['t_rwl_rise_0'] * 1e12:.0f}/{v['t_rwl_fall_0'] * 1e12:.0f} ps")
    assert B.rowctl_check(v, B.SUPPLY[corner]) == []


IREF_TYP, IREF_TOL = 150e-6, 0.10
IREF_OFF = 10e-9


@pytest.mark.parametrize("corner", CORNERS)
def test_iref_current(nets, corner):
    on = {vdd: B.iref(corner, vdd, nets=nets)["iref"] for vdd in (1.08, 1.2, 1.32)}
    off = B.iref(corner, 1.32, en=False, nets=nets)
    print(f"\ngd_iref {corner}: IREF {', '.join(f'{v:g} V {i * 1e6:.1f} uA' for v, i in on.items())}; "
          f"EN low {off['iref'] * 1e9:.2f} nA")
    assert 0 < on[1.08] < on[1.2] < on[1.32]
    assert off["iref"] < IREF_OFF and off["i_vdd"] < IREF_OFF
    if corner == "typ":
        assert abs(on[1.2] - IREF_TYP) < IREF_TOL * IREF_TYP


# --- (d) damaged netlists --------------------------------------------------------------------
def test_timer_bench_catches_win_saef_swap(nets, tmp_path):
    """Deliberate test bug: gd_timer's WIN and SAEF swapped in a copy of its netlist (swap_pins);
    the timer check must find its lines out of order."""
    v = B.timer("typ", damaged("gd_timer", swap_pins("gd_timer", "WIN", "SAEF"), tmp_path, nets), tag="_swap")
    assert any("out of order" in p for p in B.timer_check(v, B.SUPPLY["typ"]))


def test_timer_bench_catches_csq_ignored(nets, tmp_path):
    """Deliberate test bug: gd_timer's CSQ tied to VDD in a copy of its wrapper (csq_ignored); the
    timer check must fail read c."""
    v = B.timer("typ", damaged("gd_timer", csq_ignored, tmp_path, nets), tag="_csq")
    assert any(p.startswith("read c") for p in B.timer_check(v, B.SUPPLY["typ"]))


def test_timer_bench_catches_level_sensitive_set(nets, tmp_path):
    """Deliberate test bug: gd_timer's set made level-sensitive in a copy of its CDL
    (level_sensitive_set). On the cell's CDL (its device names to edit): intact it passes,
    level-sensitive the long-CLK read runs for as long as CLK is high."""
    cdl = dict(nets, gd_timer=CDL / "gd_timer.cdl")
    assert B.timer_check(B.timer("typ", cdl, tag="_cdl"), B.SUPPLY["typ"]) == []
    v = B.timer("typ", damaged("gd_timer", level_sensitive_set, tmp_path, cdl), tag="_level")
    assert any("differs from read a" in p for p in B.timer_check(v, B.SUPPLY["typ"]))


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


# --- (e) abutment: the driver column's periphery rows, and beside sg13g2_stdcell cells ---------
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
