"""The bias-node decoupling cells gd_decap_vcl / gd_decap_vg: the capacitance each holds at its
node pin (kpex) at typ, slow and fast over the range the node swings in a read, against the
kit's own oxide (Cox x gate area) and against the device alone (CDL); the floor with a case
just under it; a wrong bias and a cut gate caught. The macros do not place them (measured:
reports/readback.md, "Bias nodes")."""
from __future__ import annotations

import os
import re
from pathlib import Path

import pytest

from guidedot import tech as t
from guidedot.bench.decap import LEVELS, MIN_FF, capacitance, meets_floor
from guidedot.cells import decap
from guidedot.signoff.kit import lvs

from conftest import CDL, pex_netlist
from damage import Damaged
from faults import damaged
from faults.netlists import decap_gate_on_vdd, drop_one_pmos_finger

CELLS = list(LEVELS)
EPS0, EPS_OX = 8.854e-12, 3.9
FINGERS = 4


def kit_tox() -> float:
    """The thinnest toxo of sg13_lv_pmos in the kit's models (m): its nominal value times the
    smallest corner factor of cornerMOSlv.lib."""
    models = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/ngspice/models"
    found = set(re.findall(r"toxo\s*=\s*'([0-9.eE+-]+)\*sg13g2_lv_pmos_toxo'", (models / "sg13g2_moslv_parm.lib").read_text()))
    assert len(found) == 1, f"toxo of sg13g2_lv_pmos: {found}"
    factors = re.findall(r"sg13g2_lv_pmos_toxo\s*=\s*([0-9.]+)", (models / "cornerMOSlv.lib").read_text())
    assert factors
    return float(found.pop()) * min(map(float, factors))


def cox_area() -> float:
    """The capacitance the oxide alone would give over the drawn gates (F): Cox x W x L x fingers."""
    area = FINGERS * (decap.ACT_Y1 - decap.ACT_Y0) * decap.GATE_L * 1e-12
    return EPS_OX * EPS0 / kit_tox() * area


@pytest.mark.parametrize("corner", ["typ", "slow", "fast"])
@pytest.mark.parametrize("cell", CELLS)
def test_capacitance_over_the_swing(cell, corner):
    level, (lo, hi) = LEVELS[cell]
    ox = cox_area()
    for v in (lo, level, hi):
        c_pex = capacitance(cell, corner, v)
        c_dev = capacitance(cell, corner, v, pex=False)
        # inverted over the whole swing: at least half the oxide, never more than it
        assert 0.5 * ox < c_dev < ox, (cell, corner, v, c_dev, ox)
        # the wiring adds little; a factor of 2 or a lost finger shows
        assert c_dev < c_pex < c_dev + 5e-15, (cell, corner, v, c_pex, c_dev)
        assert meets_floor(cell, c_pex), (cell, corner, v, c_pex)


@pytest.mark.parametrize("cell", CELLS)
def test_floor_just_under_fails(cell, tmp_path):
    """Deliberate test bug: one PMOS finger dropped in a copy of the cell's kpex netlist
    (drop_one_pmos_finger). Three fingers of four (a cell 25 % short) are under the floor at the
    node's level, at the corner where the cell holds the most; all four are over it at the corner
    where it holds least."""
    level, (lo, hi) = LEVELS[cell]
    short = capacitance(cell, "fast", level, nets=damaged(cell, drop_one_pmos_finger, tmp_path, {cell: pex_netlist(cell)}),
                        tag="_3f")
    assert not meets_floor(cell, short), short
    least = min(capacitance(cell, c, v) for c in ("typ", "slow", "fast") for v in (lo, level, hi))
    assert meets_floor(cell, least), least


def test_vg_cell_with_gate_on_vdd_is_caught(tmp_path):
    """Deliberate test bug: gd_decap_vg with its gate on VDD instead of VSS, in a copy of its CDL
    (decap_gate_on_vdd), sees |Vgs| = VDD - VG: depleted, not inverted, far under the floor."""
    c = capacitance("gd_decap_vg", "typ", LEVELS["gd_decap_vg"][0], pex=False,
                    nets=damaged("gd_decap_vg", decap_gate_on_vdd, tmp_path), tag="_gvdd")
    assert not meets_floor("gd_decap_vg", c), c


def test_cut_gate_riser_fails_lvs(gds, tmp_path):
    """Deliberate test bug: a copy of gd_decap_vcl with the Metal2 riser from the VCL bus to its
    gates cut: the kit LVS sees it."""
    gx = (decap.SD_X[0] + decap.SD_X[1]) / 2
    bad = Damaged(gds / "gd_decap_vcl.gds").cut(t.METAL2, gx - 0.2, 1.0, gx + 0.2, 1.2).write(tmp_path / "d.gds")
    assert not lvs(bad, CDL / "gd_decap_vcl.cdl", "gd_decap_vcl", tmp_path / "lvs").matched
