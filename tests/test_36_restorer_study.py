"""Clocked dot restorer study: the candidate of sim/restorer_clk.cdl works at typ.

The ME slice gd_menand4_n1 and its bias cells gd_clamp / gd_febias from their kpex netlists,
biased as guidedot/bench/me_vs_cmos.py does, drive gd_rclk (PMOS-input StrongARM latch against the
bank's REF from gd_rref, then gd_wldrv_1's buffer) into 16 columns of wordline (sim/restorer_tran.sp).
The wordline must stay low in the access windows of a deselected row (before and just after the
selection), go high in the selected row's window and fall when the window ends. The damaged copy
(the latch's inputs swapped: DOT on the reference side, REF on the dot side) must fail that check.
"""
from __future__ import annotations

import pytest

from guidedot.bench import restorer as sr

from conftest import pex_netlist
from faults import damaged
from faults.netlists import swap_latch_inputs

CORNER, NCOL = "typ", 16


@pytest.fixture(scope="module")
def nets():
    out = {c: pex_netlist(c) for c in sr.FRONT}
    out[sr.RESTORER] = sr.SIM / f"{sr.RESTORER}.cdl"
    return out


def test_function_typ(nets):
    v = sr.simulate(CORNER, NCOL, nets=nets, tag="_test", delays=True)
    vdd = sr.SUPPLY[CORNER]
    print(f"\nrestorer typ {NCOL} col: dot hi/lo {v['dot_hi']:.3f}/{v['dot_lo']:.3f} V, REF {v['ref_lvl']:.3f} V, "
          f"SEB->WL select {v['t_sel_c'] * 1e12:.0f} ps, deselect {v['t_desel'] * 1e12:.0f} ps")
    assert not sr.check(v, vdd), sr.check(v, vdd)
    # the comparison has margin on both sides, so the test is not passing on a knife edge
    assert v["dot_lo"] + 0.05 < v["ref_lvl"] < v["dot_hi"] - 0.05


def test_swapped_latch_inputs_caught(nets, tmp_path):
    """Deliberate test bug: DOT and REF swapped on gd_rclk's latch input pair in a copy of its
    netlist (swap_latch_inputs, shown first on two lines); the restorer check must fail the selected
    and the deselected row."""
    assert swap_latch_inputs("MPD X1 DOT TAIL VDD m\nMPR X2 REF TAIL VDD m\n") == \
        "MPD X1 REF TAIL VDD m\nMPR X2 DOT TAIL VDD m\n"
    v = sr.simulate(CORNER, NCOL, nets=damaged(sr.RESTORER, swap_latch_inputs, tmp_path, nets), tag="_swapped")
    bad = sr.check(v, sr.SUPPLY[CORNER])
    assert any("selected row (w1)" in b for b in bad) and any("deselected row (w0)" in b for b in bad), bad
