"""gd_senseamp and gd_outlatch: kit DRC and LVS alone, benches on the kpex netlist at
typ, slow and fast, a Monte Carlo batch of the sense amplifier's offset, and damaged copies."""
from __future__ import annotations

from pathlib import Path

import pytest

from guidedot import tech as t
from guidedot.cells import outlatch as ol, senseamp as sa
from guidedot.signoff.kit import drc, lvs
from guidedot.signoff.pexwrap import extract, wrap
from guidedot.bench.periph import (OFFSET_BUDGET, REF, VDD, OffsetError, decision, ol_function, sa_eval,
                                 sa_function, sa_offset)

from conftest import CDL, pex_netlist
from damage import Damaged

CELLS = ["gd_senseamp", "gd_outlatch"]
MC_N = 24


def _kpex(gds: Path, cell: str, tmp: Path) -> Path:
    """kpex of a (damaged) GDS, wrapped to the CDL's pin order as `make pex` does."""
    raw = tmp / f"{cell}.kpex.spice"
    extract(gds, cell, CDL / f"{cell}.cdl", raw, tmp / f"{cell}.kpex.log")
    out = tmp / f"{cell}.spice"
    wrap(cell, raw, out)
    return out


@pytest.fixture(scope="module")
def pex():
    return {c: pex_netlist(c) for c in CELLS}


@pytest.mark.parametrize("cell", CELLS)
def test_drc_clean(leaf_drc, cell):
    r = leaf_drc[cell]
    assert r.clean, r.violations


@pytest.mark.parametrize("cell", CELLS)
def test_lvs_match(gds, tmp_path, cell):
    assert lvs(gds / f"{cell}.gds", CDL / f"{cell}.cdl", cell, tmp_path).matched


@pytest.mark.parametrize("corner", ["typ", "slow", "fast"])
def test_senseamp_function_extracted(pex, corner):
    f = sa_function(corner, pex)
    for k, want in (("one", 1), ("zero", 0)):
        v = f[k]
        assert v["q_pre"] < 0.1 * VDD and v["qb_pre"] < 0.1 * VDD, v      # precharge: both low
        assert decision(v) == want, (k, v)
        assert 0 < v["t_res"] < 400e-12, v["t_res"]
    # 10 mV either side of REF still decides the right way (offset mean is a few mV)
    assert decision(sa_eval(corner, REF - 0.01, nets=pex, tag="_m10")) == 1
    assert decision(sa_eval(corner, REF + 0.01, nets=pex, tag="_p10")) == 0


@pytest.mark.parametrize("corner", ["typ", "slow", "fast"])
def test_outlatch_function_extracted(pex, corner):
    f = ol_function(corner, pex)
    assert f["01"]["dout_1"] < 0.1 * VDD and f["01"]["dout_2"] > 0.9 * VDD, f["01"]
    assert f["10"]["dout_1"] > 0.9 * VDD and f["10"]["dout_2"] < 0.1 * VDD, f["10"]
    for v in f.values():
        assert 0 < v["t_clkq"] < 600e-12, v["t_clkq"]


def test_offset_mc_batch(pex):
    o = sa_offset(MC_N, "typ", first_seed=2001, nets={"gd_senseamp": pex["gd_senseamp"]})
    assert len(o.samples) == MC_N
    assert o.distinct() == MC_N, "samples repeat: mismatch not in effect"
    assert o.undecided == 0
    assert 1e-3 < o.sigma < OFFSET_BUDGET, (o.sigma, o.samples)


def test_offset_outside_its_bracket_is_refused(pex):
    """The batch's sample farthest from zero, run again with the bisection's bracket 20 % narrower
    than its offset: refused, naming the seed (not returned as the bracket's end); 25 % wider:
    the same offset within the bisection's resolution."""
    nets = {"gd_senseamp": pex["gd_senseamp"]}
    o = sa_offset(MC_N, "typ", first_seed=2001, nets=nets)
    k = max(range(MC_N), key=lambda i: abs(o.samples[i]))
    off = o.samples[k]
    assert abs(off) > 0.01, o.samples
    with pytest.raises(OffsetError, match=f"outside the bracket in 1 of 1 samples: seed {2001 + k} "):
        sa_offset(1, "typ", first_seed=2001 + k, nets=nets, span=0.8 * abs(off))
    again = sa_offset(1, "typ", first_seed=2001 + k, nets=nets, span=1.25 * abs(off))
    assert again.samples[0] == pytest.approx(off, abs=2.5 * abs(off) / 2 ** 13)


def test_swapped_inputs_fail_lvs_and_invert_the_decision(gds, tmp_path):
    """Deliberate test bug: gd_senseamp's DL and REF labels swapped in a copy; LVS must fail and,
    extracted, the decision invert."""
    bad = Damaged(gds / "gd_senseamp.gds").swap_labels("DL", "REF").write(tmp_path / "gd_senseamp.gds")
    assert not lvs(bad, CDL / "gd_senseamp.cdl", "gd_senseamp", tmp_path / "lvs").matched
    net = _kpex(bad, "gd_senseamp", tmp_path)
    f = sa_function("typ", {"gd_senseamp": net}, tag="_swapped")
    assert decision(f["one"]) == 0 and decision(f["zero"]) == 1, f


def test_inner_node_cut_fails_lvs(gds, tmp_path):
    """Deliberate test bug: TAIL's Metal3 from the lower tail column to the Metal2 riser cut in a
    copy of gd_senseamp; the kit LVS must not match."""
    y = sa.Y(0, sa.VIA_N)
    x = (sa.cx(2) + sa.cx(3)) / 2
    bad = Damaged(gds / "gd_senseamp.gds").cut(t.METAL3, x - 0.1, y - 0.2, x + 0.1, y + 0.2) \
        .write(tmp_path / "d.gds")
    assert not lvs(bad, CDL / "gd_senseamp.cdl", "gd_senseamp", tmp_path / "lvs").matched


def test_outlatch_feedback_cut_fails_lvs(gds, tmp_path):
    """Deliberate test bug: QI's Metal2 riser (cross-coupling of the two NOR2) cut in a copy of
    gd_outlatch; the kit LVS must not match."""
    x, y = sa.cx(1), (sa.Y(ol.HR_R, sa.VIA_N) + sa.Y(ol.HR_S, sa.GPAD)) / 2
    bad = Damaged(gds / "gd_outlatch.gds").cut(t.METAL2, x - 0.2, y - 0.1, x + 0.2, y + 0.1) \
        .write(tmp_path / "d.gds")
    assert not lvs(bad, CDL / "gd_outlatch.cdl", "gd_outlatch", tmp_path / "lvs").matched
