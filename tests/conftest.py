"""Shared fixtures: the built cells (from `make cells abut`) and a scratch dir per test."""
from __future__ import annotations

from pathlib import Path

import pytest

from guidedot.cache import pex_netlist  # noqa: F401  (the tests' one way to a kpex netlist)
from guidedot.cells import CELLS

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build"
GDS = BUILD / "gds"
ABUT = BUILD / "abut"
CDL = ROOT / "views" / "cdl"


def has_devices(cell: str) -> bool:
    return any(ln[:1].upper() in "MXQRCD" for ln in (CDL / f"{cell}.cdl").read_text().splitlines())


DEVICE_CELLS = [c for c in CELLS if has_devices(c)]
PLAIN_CELLS = [c for c in CELLS if not has_devices(c)]


@pytest.fixture(scope="session")
def gds():
    missing = [c for c in CELLS if not (GDS / f"{c}.gds").is_file()]
    assert CELLS and not missing, f"cells not built (run `make cells`): {missing}"
    return GDS


@pytest.fixture(scope="session")
def abut():
    from guidedot.signoff.abutment import ME_SLICES

    names = ["gd_abut_mix.gds", "gd_abut_std.gds", "gd_abut_lvs.gds", "gd_abut_lvs.cdl", "gd_abut_me_lvs.gds", "gd_abut_me_lvs.cdl", "gd_abut_meclk_lvs.gds", "gd_abut_meclk_lvs.cdl", *(f"gd_abut_{s[3:]}.gds" for s in ME_SLICES)]
    files = [ABUT / n for n in names]
    assert all(f.is_file() for f in files), "abutment arrays not built (run `make abut`)"
    return ABUT



# Abutment arrays checked by DRC beside the leaf cells (gd_abut_std, 1.2 mm tall, alone: a
# gallery holding it would pass the deck's tiling area and run rules a lone layout does not).
def drc_arrays() -> list[str]:
    from guidedot.signoff.abutment import ME_SLICES

    return ["gd_abut_mix", "gd_abut_me_lvs", "gd_abut_meclk_lvs", *(f"gd_abut_{s[3:]}" for s in ME_SLICES)]


@pytest.fixture(scope="session")
def leaf_drc(gds, abut):
    """Kit DRC of every leaf cell and of drc_arrays(), in one gallery run (guidedot.signoff.kit.drc_cells),
    shared by every worker: name -> DrcResult."""
    from guidedot.cache import run_root
    from guidedot.signoff.kit import drc_cells

    layouts = {c: gds / f"{c}.gds" for c in CELLS} | {a: abut / f"{a}.gds" for a in drc_arrays()}
    return drc_cells(layouts, run_root(BUILD / "drc_gallery"))


# The longest modules first (the flat kpex of the adverse macro and its reads, the column stacks,
# the macro read-backs, characterization, the safety matrix, the routed block), so that no worker
# is left with one of them at the end.
LONG_FIRST = ("test_16_macro_extracted.py", "test_34_column_read.py", "test_14_macro_corners.py", "test_13_macro_read.py",
              "test_08_ctrl.py", "test_41_liberty.py", "test_20_safety.py", "test_42_char_seq.py", "test_50_block.py",
              "test_31_senseamp.py", "test_07_areg.py", "test_36_restorer_study.py", "test_38_wldrvclkh.py",
              "test_30_column_cells.py", "test_37_wldrvclk.py")


def pytest_collection_modifyitems(items):
    rank = {name: i for i, name in enumerate(LONG_FIRST)}
    items.sort(key=lambda it: rank.get(it.path.name, len(LONG_FIRST)))


# The combined sigma's terms that do not depend on the run (guidedot.bench.sense_margin): the
# sense amp's offset (its extracted netlist) and REF's spread, kept by digest with every sample in
# reports/read_proof.md (100 samples per term and corner, `make read-proof`). A run checks the
# digest and makes the first read_proof.MC_RERUN samples of each term and REF's nominal level again,
# which must equal the report's (MC_TOL, mV: the report's rounding; the same deck gives the same
# numbers); the terms are then the report's.
MC_TOL = 0.0002


def sigma_mismatches(corner: str, stated, sa_mv: list[float], ref_mv: list[float], nominal: float) -> list[str]:
    """Rerun samples (seeds 1..) against the report's: each beyond MC_TOL, one line each."""
    bad = [] if abs(nominal - stated.nominal) <= 1e-6 else [f"{corner}: REF nominal {nominal:.6f} V, report {stated.nominal:.6f}"]
    for name, got, want in (("sense amp offset", sa_mv, stated.sa), ("REF", ref_mv, stated.ref)):
        bad += [f"{corner}: {name} seed {k + 1}: {g:.4f} mV, report {w:.4f}" for k, (g, w) in enumerate(zip(got, want))
                if not abs(g - w) <= MC_TOL]
    return bad


@pytest.fixture(scope="session")
def sense_sigma():
    """corner -> (sense amp offset sigma, REF sigma) in V: the report's, once its digest is today's
    and its first samples were made again equal."""
    from guidedot.bench import proof, refmc
    from guidedot.bench import read_proof as R
    from guidedot.bench import sense_margin as S

    proof.check_current(R.REPORT, R.inputs_digest())
    terms = R.report_terms()
    cache: dict[str, tuple[float, float]] = {}

    def get(corner: str) -> tuple[float, float]:
        if corner not in cache:
            t = terms[corner]
            r = refmc.ref_spread(R.MC_RERUN, corner)
            off = S.sa_samples(R.MC_RERUN, corner, r.nominal)
            bad = sigma_mismatches(corner, t, [x * 1e3 for x in off.samples], [x * 1e3 for x in r.samples], r.nominal)
            assert not bad, "the report's Monte Carlo samples are not made again: " + "; ".join(bad)
            cache[corner] = (t.sa_sigma * 1e-3, t.ref_sigma * 1e-3)
        return cache[corner]
    return get
