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
# sense amp's offset (its extracted netlist) and the REF level's spread, N_SIGMA_CI samples each
# (seeds 1..N) at the corner's nominal REF; the report's figures take 100 (reports/readback.md).
N_SIGMA_CI = 30


@pytest.fixture(scope="session")
def sense_sigma():
    """corner -> (sense amp offset sigma, REF sigma) in V, computed on first use."""
    from guidedot.bench import refmc, sense_margin

    cache: dict[str, tuple[float, float]] = {}

    def terms(corner: str) -> tuple[float, float]:
        if corner not in cache:
            r = refmc.ref_spread(N_SIGMA_CI, corner)
            cache[corner] = (sense_margin.sa_sigma(N_SIGMA_CI, corner, r.nominal), r.sigma)
        return cache[corner]
    return terms
