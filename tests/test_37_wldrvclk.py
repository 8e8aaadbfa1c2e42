"""Clocked wordline drivers gd_wldrvclk_1 / _2: the cg restorer of
reports/restorer_study.md, laid out.

(a) bench (sim/restorer_tran.sp through guidedot.bench.restorer) on kpex netlists only: the ME slice
    gd_menand4_n1 with gd_clamp / gd_febias / gd_vgref and a 16-row bank of the cell on one SE
    clock and VG (every row its kpex netlist), at typ and slow; gd_wldrvclk_1 into 16 columns,
    gd_wldrvclk_2 into 64. The far end of the wordline stays low in a deselected row's window and
    in the window after the selection, is high at the end of the selected row's window and low
    after the access. The clock opens SETUP after the address (the study's operating point).
(b) damaged copies: the bench fails with the common-gate device's gate on VSS (no restore) and
    with the precharge MPRE removed (X not restored between windows); kit LVS fails with the NX
    strap cut (an inner node: one foot finger's source floats) and with the SE gate contact
    removed.
"""
from __future__ import annotations


import pytest

from guidedot.bench import restorer as sr
from guidedot import tech as t
from guidedot.cells import wldrv
from guidedot.signoff.kit import lvs

from conftest import CDL, pex_netlist
from damage import Damaged
from faults import damaged
from faults.netlists import drop_precharge, restorer_vg_on_vss

LOADS = {"gd_wldrvclk_1": 16, "gd_wldrvclk_2": 64}
SETUP = 100e-12


@pytest.fixture(scope="module")
def nets():
    out = {c: pex_netlist(c) for c in (*sr.FRONT, "gd_vgref", *LOADS)}
    out[sr.RESTORER] = sr.SIM / f"{sr.RESTORER}.cdl"
    return out


def run(cell: str, corner: str, nets, **kw) -> dict:
    return sr.simulate(corner, LOADS[cell], nets=nets, cand=cell, setup1=SETUP, setup2=SETUP, **kw)


@pytest.mark.parametrize("corner", ["typ", "slow"])
@pytest.mark.parametrize("cell", LOADS)
def test_bench_extracted(nets, cell, corner):
    v = run(cell, corner, nets, tag="_test", delays=True)
    bad = sr.check(v, sr.SUPPLY[corner])
    print(f"\n{cell} {corner} {LOADS[cell]} col: A0->WL {v['t_sel_a'] * 1e12:.0f} ps, "
          f"SE->WL {(v['t_sel_c'] - sr.EDGE / 2) * 1e12:.0f} ps, deselect {(v['t_desel'] - sr.EDGE / 2) * 1e12:.0f} ps, "
          f"dot {v['dot_hi']:.3f}/{v['dot_lo']:.3f} V, VG {v['ref_lvl']:.3f} V, idle {-v['i_vddr_idle'] * 1e9:.2f} nA")
    assert not bad, bad


@pytest.mark.parametrize("edit", [restorer_vg_on_vss, drop_precharge], ids=["dead_restorer", "no_precharge"])
def test_bench_sees_the_damage(nets, edit, tmp_path):
    """Deliberate test bugs: gd_wldrvclk_1's common-gate device gate on VSS, or its precharge MPRE
    removed, in a copy of its netlist (restorer_vg_on_vss, drop_precharge); the restorer check must
    fail."""
    cell = "gd_wldrvclk_1"
    v = run(cell, "typ", damaged(cell, edit, tmp_path, nets), tag=f"_{edit.__name__}")
    assert sr.check(v, sr.SUPPLY["typ"]), v


def _foot() -> tuple[float, float, float]:
    """The MFT columns (NX, X, NX) as wldrv.clock_foot draws them for the clocked cells."""
    drn = wldrv._col(wldrv.CLK_X0, 1)
    xu = drn - t.CNT / 2 - t.CNT_ACT_ENC
    return tuple(wldrv._col(xu, k) for k in range(3))


@pytest.mark.parametrize("cell", LOADS)
def test_nx_strap_cut_fails_lvs(gds, cell, tmp_path):
    """Deliberate test bug: the NX Metal2 strap cut in a copy of the cell (one foot finger's source
    floats); the kit LVS must not match."""
    u0, u1, u2 = _foot()
    bad = Damaged(gds / f"{cell}.gds").cut(t.METAL2, u1 + 0.15, wldrv.NX_Y - 0.15, u2 - 0.2,
                                           wldrv.NX_Y + 0.15).write(tmp_path / "d.gds")
    assert not lvs(bad, CDL / f"{cell}.cdl", cell, tmp_path / "lvs").matched


@pytest.mark.parametrize("cell", LOADS)
def test_se_contact_removed_fails_lvs(gds, cell, tmp_path):
    """Deliberate test bug: the SE gate contact removed in a copy of the cell; the kit LVS must not
    match."""
    bad = Damaged(gds / f"{cell}.gds").remove(t.CONT, wldrv.SE_X, wldrv.U_PAD).write(tmp_path / "d.gds")
    assert not lvs(bad, CDL / f"{cell}.cdl", cell, tmp_path / "lvs").matched
