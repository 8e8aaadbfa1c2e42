"""Monte Carlo batch of the ME-NAND4 dot: a small batch that must really have run N
distinct mismatch samples, with both decision margins positive at mean - 6 sigma."""
from __future__ import annotations

from guidedot.bench.mc import SIGMA_CRIT, McSetup, run_mc

N = 20


def test_mc_batch_margin_at_six_sigma():
    r = run_mc(McSetup(corner="typ"), N, first_seed=1001)
    assert len(r.samples) == N
    assert r.distinct() == N, "samples repeat: the seed did not reach the mismatch"
    assert r.stats(r.vbe_all())[1] > 0.5e-3, "no Vbe spread: mismatch sections not in effect"
    assert r.criterion() > 0, (SIGMA_CRIT, r.stats(r.margin_high()), r.stats(r.margin_low()))


def test_mc_seed_is_reproducible():
    a = run_mc(McSetup(corner="typ"), 2, first_seed=77)
    b = run_mc(McSetup(corner="typ"), 2, first_seed=77)
    assert [x["only0_vbe"] for x in a.samples] == [x["only0_vbe"] for x in b.samples]
    assert a.samples[0]["only0_vbe"] != a.samples[1]["only0_vbe"]
