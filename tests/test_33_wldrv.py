"""Wordline drivers: gd_wldrv_1, gd_wldrv_2, gd_wldrv_cmos on their kpex netlists.

(a) bench (sim/wl_drv.sp) at typ and slow, driving 16 and 64 columns of wordline
    (spice.row_load with the measured bit-cell gate capacitance): gd_wldrv_1 / _2 take an ME dot
    from an ideal PWL source between the dot-high level of reports/safety.md at that corner
    (deselected; the lowest dot high over DUTs, supplies and loads, the worst case for the
    common-gate input) and 0 V (selected), VG = 0.75 V ideal; gd_wldrv_cmos takes a full-swing A.
    The far end of the wordline must reach > 0.9 VDD selected and < 0.1 VDD deselected (before
    the selection and after it); the delays are recorded (printed, and in build/sim/wl_*).
(b) damaged copies that must fail kit LVS: the common-gate transistor's gate contact removed,
    and the output strap of an inverter stage cut (stage 1 and the last stage, one copy each).
"""
from __future__ import annotations

import subprocess
from pathlib import Path

import pytest

from guidedot import tech as t
from guidedot.signoff.kit import lvs
from guidedot.bench.spice import CORNERS, gate_cap, row_load, run_deck, template

from conftest import CDL, ROOT, pex_netlist
from damage import Damaged
from faults import damaged
from faults.netlists import wldrv_vg_on_vss

CELLS = ("gd_wldrv_1", "gd_wldrv_2", "gd_wldrv_cmos")
ME_CELLS = ("gd_wldrv_1", "gd_wldrv_2")
SUPPLY = {"typ": t.VDD_NOM, "slow": t.VDD_NOM * (1 - t.VDD_TOL)}
VG = 0.75
NCOLS = (16, 64)
T1, T2, EDGE, TSTOP = 3e-9, 8e-9, 50e-12, 16e-9
SEGS = 8
SAFETY = ROOT / "reports" / "safety.md"


def dot_high(corner: str) -> float:
    """Lowest dot-high level of the corner, with the clamp, from reports/safety.md."""
    for ln in SAFETY.read_text().splitlines():
        cols = [c.strip() for c in ln.strip().strip("|").split("|")]
        if len(cols) > 6 and cols[0] == corner and cols[1] == "yes":
            return float(cols[6].split("/")[0])
    raise AssertionError(f"{SAFETY}: no worst-case row for corner {corner} with the clamp")




@pytest.fixture(scope="session")
def wl_pex():
    return {c: pex_netlist(c) for c in CELLS}


def run_wl(cell: str, corner: str, ncol: int, netlists=None, tag: str = "pex") -> dict:
    """The levels (needed) and the delays t_sel / t_desel (absent where WL never switches)."""
    c, vdd = CORNERS[corner], SUPPLY[corner]
    if cell in ME_CELLS:
        vin_hi = dot_high(corner)
        fixture = f"VVG vg 0 {VG}\nXDUT in vg wl vdd 0 {cell}"
    else:
        vin_hi = vdd
        fixture = f"XDUT in wl vdd 0 {cell}"
    far = f"wl_{min(SEGS, ncol)}"
    deck = template("wl_drv.sp", title=f"{cell} {corner} {ncol} columns ({tag})", libs=c.lib_lines(),
                    temp=c.temp, cell=cell, vdd=vdd, vin_hi=vin_hi, vin_mid=vin_hi / 2, vhalf=vdd / 2,
                    t1=T1, t1e=T1 + EDGE, t2=T2, t2e=T2 + EDGE, tstop=TSTOP, fixture=fixture, ncol=ncol,
                    load=row_load("wl", ncol, gate_cap(corner, vdd), segs=SEGS), far=far,
                    t_selq0=T2 - 1.5e-9, t_selq=T2 - 0.1e-9, t_idle0=T1 - 1.5e-9)
    need = ["wl_hi", "wl_lo", "wl_lo0", "i_vdd_sel", "i_vdd_desel"]
    r = run_deck(f"wl_{cell}_{corner}_{ncol}_{tag}", deck, cells=[cell], netlists=netlists, need=need,
                 optional=["t_sel", "t_desel"])
    return r.values


def check(v: dict, vdd: float) -> list[str]:
    bad = []
    if not v["wl_hi"] > 0.9 * vdd:
        bad.append(f"selected WL {v['wl_hi']:.3f} V not above 0.9 VDD")
    for k in ("wl_lo0", "wl_lo"):
        if not v[k] < 0.1 * vdd:
            bad.append(f"deselected WL ({k}) {v[k]:.3f} V not below 0.1 VDD")
    for k, limit in (("t_sel", T2 - T1), ("t_desel", TSTOP - T2)):
        if k not in v:
            bad.append(f"{k}: WL never crossed VDD/2")
        elif not 0 < v[k] < limit:
            bad.append(f"{k} = {v[k]} s outside (0, {limit})")
    return bad


@pytest.mark.parametrize("ncol", NCOLS)
@pytest.mark.parametrize("corner", ["typ", "slow"])
@pytest.mark.parametrize("cell", CELLS)
def test_bench_extracted(wl_pex, cell, corner, ncol):
    v, vdd = run_wl(cell, corner, ncol, wl_pex), SUPPLY[corner]
    assert {"t_sel", "t_desel"} <= set(v), sorted(v)        # both edges measured
    print(f"\n{cell} {corner} {ncol} col: t_sel {v['t_sel'] * 1e12:.1f} ps, t_desel {v['t_desel'] * 1e12:.1f} ps, "
          f"WL hi {v['wl_hi']:.3f} V, lo {v['wl_lo']:.4f} V, I(VDD) sel {-v['i_vdd_sel'] * 1e6:.2f} uA, "
          f"desel {-v['i_vdd_desel'] * 1e6:.3f} uA")
    bad = check(v, vdd)
    assert not bad, bad


def test_bench_sees_a_dead_restorer(wl_pex, tmp_path):
    """Deliberate test bug: gd_wldrv_1's common-gate device with its gate on VSS in a copy of its
    netlist (wldrv_vg_on_vss): it never conducts, and the bench's level check must fail: the
    selected wordline stays low."""
    v = run_wl("gd_wldrv_1", "typ", 16, damaged("gd_wldrv_1", wldrv_vg_on_vss, tmp_path, wl_pex), tag="dead")
    assert any("selected WL" in b for b in check(v, SUPPLY["typ"])), v


# --- (b) damaged copies ------------------------------------------------------------------------
def _stages(cell: str):
    """(input pad x, output strap end x, drain xs) of each inverter stage, as wldrv draws them."""
    import gdsfactory as gf

    from guidedot.cells import wldrv

    scratch = gf.Component()
    x = 1.0 if cell in ME_CELLS else 0.48
    if cell in ME_CELLS:
        _, x = wldrv.restorer(scratch, x)
    out = []
    for fingers in wldrv.STAGES[cell]:
        xin, strap_end, x1 = wldrv.inverter(scratch, x, fingers)
        drains = [wldrv._col(x, k) for k in range(1, fingers + 1, 2)]
        out.append((xin, strap_end, drains))
        x = x1 + wldrv.GAP
    return out


@pytest.mark.parametrize("cell", ME_CELLS)
def test_cg_gate_contact_removed_fails_lvs(gds, cell, tmp_path):
    """Deliberate test bug: the common-gate transistor's gate contact removed in a copy of the
    driver; the kit LVS must not match."""
    from guidedot.cells import wldrv

    gx = 1.0 - 0.45          # restorer(x0 = 1.0): gate contact at x0 - 0.45, on PAD_Y
    bad = Damaged(gds / f"{cell}.gds").remove(t.CONT, gx, wldrv.PAD_Y).write(tmp_path / "d.gds")
    assert not lvs(bad, CDL / f"{cell}.cdl", cell, tmp_path / "lvs").matched


@pytest.mark.parametrize("stage", [1, 2])
@pytest.mark.parametrize("cell", CELLS)
def test_stage_output_strap_cut_fails_lvs(gds, cell, stage, tmp_path):
    """Deliberate test bug: an inverter stage's output strap cut in a copy of the driver; the kit
    LVS must not match. Stage 1: its output link to the last stage's input is cut. Last stage: its
    Metal2 strap is cut between its first and second drain (the first finger's drain floats off WL)."""
    from guidedot.cells import wldrv

    st = _stages(cell)
    y0, y1 = wldrv.PAD_Y - 0.15, wldrv.PAD_Y + 0.15
    if stage < len(st) - 1:
        xa, xb = st[stage][1] + 0.03, st[stage + 1][0] - 0.25
    else:
        d = st[stage][2]
        xa, xb = d[0] + 0.2, d[1] - 0.2
    assert xb - xa > 0.05
    bad = Damaged(gds / f"{cell}.gds").cut(t.METAL2, xa, y0, xb, y1).write(tmp_path / "d.gds")
    assert not lvs(bad, CDL / f"{cell}.cdl", cell, tmp_path / "lvs").matched
