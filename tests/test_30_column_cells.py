"""Column periphery: gd_precharge and gd_colmux4.

(a) kit DRC alone and abutted (gd_abut_col: 2 muxes, 8 precharge columns, column ends, bits);
(b) kit LVS alone and of the array against its tiled netlist;
(c) a stated DC test on the kpex netlist at typ and slow (the cells have no logic):
    precharge on-resistance at BL = VDD/2, its off leakage, and the BL voltage 1 ns after PCHB
    falls from BL = 0 V into CBL = 50 fF (a 16-row bitline is ~121 um of Metal2 and 16 drains,
    about 30 fF; 50 fF leaves margin); mux on-resistance of each selected path (0.1 V across,
    at the low end and near mid-rail) and the leakage of every unselected path with VDD across;
(d) damaged copies: an inner node cut and SEL0/SEL1 swapped must fail LVS.
"""
from __future__ import annotations

import subprocess

import pytest

from guidedot import tech as t
from guidedot.cells import colmux, precharge
from guidedot.signoff.kit import lvs
from guidedot.bench.spice import CORNERS, run_deck, template

from conftest import ABUT, CDL, ROOT, pex_netlist
from damage import Damaged
from drc_batch import batch_drc  # noqa: F401  (a fixture: the tests' layouts in one kit run)

CELLS = ("gd_precharge", "gd_colmux4")
CBL = "50f"
TCHECK = 1e-9          # after the PCHB edge
PCHB_EDGE = 110e-12    # middle of the PCHB fall in the deck
SUPPLY = {"typ": t.VDD_NOM, "slow": t.VDD_NOM * (1 - t.VDD_TOL)}

# Limits the DC test holds the cells to (typ / slow)
R_PCH_MAX = {"typ": 8e3, "slow": 16e3}      # precharge Ron at BL = VDD/2
V_BL_MIN = 0.90                             # fraction of VDD reached 1 ns after PCHB falls
R_MUX_MAX = {"typ": 2.5e3, "slow": 5e3}     # pass gate Ron, 0.1 V across, low end
I_OFF_MAX = {"typ": 1e-9, "slow": 50e-9}    # leakage of one unselected path (A), VDD across


@pytest.fixture(scope="module")
def col_gds(gds):
    return gds


@pytest.fixture(scope="module")
def col_abut():
    f = ABUT / "gd_abut_col.gds"
    assert f.is_file() and (ABUT / "gd_abut_col.cdl").is_file(), "run `make abut`"
    return ABUT


# --- (a) DRC -------------------------------------------------------------------------------
@pytest.mark.parametrize("cell", CELLS)
def test_drc_alone(leaf_drc, cell):
    r = leaf_drc[cell]
    assert r.clean, r.violations


def test_drc_abutted(col_abut, batch_drc):
    """gd_abut_col (build/abut), in the shared gallery of tests/drc_batch.py."""
    r = batch_drc["gd_abut_col"]
    assert batch_drc.layout("gd_abut_col")[0] == col_abut / "gd_abut_col.gds"
    assert r.clean, r.violations


# --- (b) LVS -------------------------------------------------------------------------------
@pytest.mark.parametrize("cell", CELLS)
def test_lvs_alone(col_gds, cell, tmp_path):
    r = lvs(col_gds / f"{cell}.gds", CDL / f"{cell}.cdl", cell, tmp_path)
    assert r.matched, r.log.read_text()[-2000:]


def test_lvs_array(col_abut, tmp_path):
    r = lvs(col_abut / "gd_abut_col.gds", col_abut / "gd_abut_col.cdl", "gd_abut_col", tmp_path, deep=True)
    assert r.matched, r.log.read_text()[-2000:]


# --- (d) damaged copies --------------------------------------------------------------------
def test_mux_dl_bar_cut_fails_lvs(col_gds, tmp_path):
    """Deliberate test bug: the DL bar between the two diffusion pairs cut in a copy of gd_colmux4:
    DL splits into two nodes."""
    x = (colmux._cx(0, 2) + colmux._cx(1, 0)) / 2
    bad = Damaged(col_gds / "gd_colmux4.gds").cut(t.METAL1, x - 0.1, colmux.DL_BAR[0] - 0.01, x + 0.1,
                                                   colmux.DL_BAR[1] + 0.01).write(tmp_path / "d.gds")
    assert not lvs(bad, CDL / "gd_colmux4.cdl", "gd_colmux4", tmp_path / "lvs").matched


def test_precharge_gate_strap_cut_fails_lvs(col_gds, tmp_path):
    """Deliberate test bug: the Metal2 strap joining the two PMOS gates cut above the PCHB via in a
    copy of gd_precharge: the upper gate floats."""
    x, y = precharge.PAD_X, t.VDD_Y
    bad = Damaged(col_gds / "gd_precharge.gds").cut(t.METAL2, x - 0.15, y - 0.1, x + 0.15, y + 0.1) \
        .write(tmp_path / "d.gds")
    assert not lvs(bad, CDL / "gd_precharge.cdl", "gd_precharge", tmp_path / "lvs").matched


def test_mux_sel0_sel1_swapped_fails_lvs(col_gds, tmp_path):
    """Deliberate test bug: labels SEL0 and SEL1 swapped in a copy of gd_colmux4; the kit LVS must
    not match."""
    bad = Damaged(col_gds / "gd_colmux4.gds").swap_labels("SEL0", "SEL1").write(tmp_path / "d.gds")
    assert not lvs(bad, CDL / "gd_colmux4.cdl", "gd_colmux4", tmp_path / "lvs").matched


# --- (c) DC test on the extracted netlists -------------------------------------------------
def _mux_block(vdd: float) -> tuple[str, str]:
    """Mux fixtures: instance M<k><i> selects path i with BLi at vs and DL at vs - 0.1 (k=0: vs
    = 0.1 V, k=1: vs = 0.6 V); instance I<i> selects path i with BLi and DL at 0 V and every
    other bitline at VDD (leakage of the unselected paths into DL)."""
    lines, prints = [], []
    for k, vs in enumerate((0.1, 0.6)):
        for i in range(4):
            n = f"m{k}{i}"
            bls = [f"{n}_bl{j}" for j in range(4)]
            sels = [f"{vdd}" if j == i else "0" for j in range(4)]
            lines.append(f"X{n} {' '.join(bls)} {n}_dl {' '.join(f'{n}_s{j}' for j in range(4))} vdd 0 gd_colmux4")
            lines += [f"V{n}_s{j} {n}_s{j} 0 {sels[j]}" for j in range(4)]
            lines.append(f"V{n}_dl {n}_dl 0 {vs - 0.1:.3f}")
            lines += [f"V{n}_bl{j} {n}_bl{j} 0 {vs if j == i else vs - 0.1:.3f}" for j in range(4)]
            prints.append(f"let r_mux{k}_{i} = 0.1 / abs(i(v{n}_bl{i}))")
            prints.append(f"print r_mux{k}_{i}")
    for i in range(4):
        n = f"iso{i}"
        lines.append(f"X{n} {' '.join(f'{n}_bl{j}' for j in range(4))} {n}_dl "
                     f"{' '.join(f'{n}_s{j}' for j in range(4))} vdd 0 gd_colmux4")
        lines += [f"V{n}_s{j} {n}_s{j} 0 {vdd if j == i else 0}" for j in range(4)]
        lines.append(f"V{n}_dl {n}_dl 0 0")
        lines += [f"V{n}_bl{j} {n}_bl{j} 0 {0 if j == i else vdd}" for j in range(4)]
        for j in range(4):
            if j != i:
                prints.append(f"let ioff{i}_{j} = abs(i(v{n}_bl{j}))")
                prints.append(f"print ioff{i}_{j}")
    return "\n".join(lines), "\n".join(prints)




def run_col_dc(corner: str, netlists=None, run_tag: str = "pex") -> dict:
    c, vdd = CORNERS[corner], SUPPLY[corner]
    mux, muxprint = _mux_block(vdd)
    deck = template("col_dc.sp", title=f"{corner} {run_tag}", netlists=run_tag, vdd=vdd, temp=c.temp,
                    libs=c.lib_lines(), cbl=CBL, tcheck=f"{TCHECK * 1e9:g} ns",
                    tcheck_abs=f"{(PCHB_EDGE + TCHECK) * 1e12:.0f}p", tstop=f"{(PCHB_EDGE + 2 * TCHECK) * 1e12:.0f}p",
                    vhalf=vdd / 2, v90=0.9 * vdd, mux=mux, muxprint=muxprint)
    need = ["r_pch", "ioff_pch", "v_bl_tcheck", "t_pch90",
            *(f"r_mux{k}_{i}" for k in range(2) for i in range(4)),
            *(f"ioff{i}_{j}" for i in range(4) for j in range(4) if i != j)]
    r = run_deck(f"col_dc_{corner}_{run_tag}", deck, cells=CELLS, netlists=netlists, need=need)
    return r.values


@pytest.fixture(scope="module")
def pex_netlists():
    return {c: pex_netlist(c) for c in CELLS}


@pytest.mark.parametrize("corner", ["typ", "slow"])
def test_dc_extracted(pex_netlists, corner):
    v, vdd = run_col_dc(corner, pex_netlists), SUPPLY[corner]
    print(f"\n{corner}: " + ", ".join(f"{k}={val:.4g}" for k, val in sorted(v.items())))
    assert 0 < v["r_pch"] < R_PCH_MAX[corner]
    assert v["v_bl_tcheck"] > V_BL_MIN * vdd, v["v_bl_tcheck"]
    assert v["ioff_pch"] < I_OFF_MAX[corner]
    rs = [v[f"r_mux0_{i}"] for i in range(4)]
    assert all(0 < r < R_MUX_MAX[corner] for r in rs), rs
    assert max(rs) / min(rs) < 1.2, rs      # the four paths are alike
    assert all(v[f"r_mux1_{i}"] > v[f"r_mux0_{i}"] for i in range(4))  # NMOS: weaker near mid-rail
    offs = [v[f"ioff{i}_{j}"] for i in range(4) for j in range(4) if i != j]
    assert max(offs) < I_OFF_MAX[corner], offs


def test_dc_test_sees_a_dead_pass_gate(pex_netlists, tmp_path):
    """Deliberate test bug: the SEL2 pass gate's gate tied to VSS in a copy of gd_colmux4's kpex
    netlist (sel2_gate_on_vss); it does not conduct, and the DC test must fail."""
    from faults import damaged
    from faults.netlists import sel2_gate_on_vss

    c, vdd = CORNERS["typ"], SUPPLY["typ"]
    mux, muxprint = _mux_block(vdd)
    deck = template("col_dc.sp", title="typ dead gate", netlists="pex, SEL2 gate on VSS", vdd=vdd, temp=c.temp,
                    libs=c.lib_lines(), cbl=CBL, tcheck="1 ns", tcheck_abs="1110p", tstop="2110p",
                    vhalf=vdd / 2, v90=0.9 * vdd, mux=mux, muxprint=muxprint)
    v = run_deck("col_dc_dead", deck, cells=CELLS, netlists=damaged("gd_colmux4", sel2_gate_on_vss, tmp_path, pex_netlists),
                 need=["r_mux0_2"]).values
    assert v["r_mux0_2"] > R_MUX_MAX["typ"]
