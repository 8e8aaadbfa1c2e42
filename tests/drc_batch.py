"""The tests' small layouts checked by the kit DRC in one run: the clean abutted arrays and patches
of tests 05, 06, 07, 09, 30 and 39 and the damaged copies of damage.DRC_FAULTS, in one gallery
(guidedot.signoff.kit.drc_cells: each layout GALLERY_GAP from the next, each marker given to its
layout). A kit run costs 11-13 s of start-up whatever the layout's size; here it is paid once.

Every test worker that asks builds the same layouts, byte for byte (draw.write_gds,
damage.Damaged.write), and the verdict is kept by their digest (guidedot.cache.memo): the first
worker runs the gallery, the others read its markers. tests/test_02_drc.py shows that a layout in
the gallery gets the markers of its lone run. Layouts past the gallery's limits run alone
(gd_abut_std, 1.2 mm tall: tests/test_02_drc.py); test_12's macros share a gallery of their own
(gallery_drc), made where they are built. The gallery, which holds the damaged copies, and its
report stay in a run folder of their own (build/drc_batch/<digest>), never read as a design."""
from __future__ import annotations

from pathlib import Path

import pytest

from guidedot.cache import BUILD, digest
from guidedot.signoff import kit

from conftest import ABUT, GDS
from damage import DRC_FAULTS, LayoutFault

AREG = "gd_areg"
# gd_areg between our row cells, one copy mirrored (tests/test_07_areg.py)
AREG_ROWS = [["gd_nand4_cmos", AREG, AREG, "gd_wldrv_1"],
             [f"{AREG}:MX", "gd_wldrvclk_1", AREG, "gd_nand4_cmos", "gd_tap", "gd_edge_row"]]
# the fault whose markers test_02 compares with its lone run, placed between two clean layouts
PROOF = "nand4_pad_a_grown"
PROOF_BETWEEN = ("gd_abut_col", "gd_abut_colper")


def _build_clean(out: Path) -> dict[str, Path]:
    """The clean layouts, as their tests built them: top cell name -> GDS."""
    from guidedot.draw import write_gds
    from guidedot.signoff import abutment as ab
    from guidedot.tile import tile_layout

    ab.build_half(out)
    ab.build_dec(out)
    ab.build_colper(out)
    ab.build_std(out, ("gd_nand4_cmos",), "gd_abut_std_nand4")
    ab.build_std(out, (AREG,), "gd_abut_std_areg")
    write_gds(tile_layout("gd_abut_areg", AREG_ROWS), out / "gd_abut_areg.gds")
    names = ["gd_abut_half", "gd_abut_half_mix", *(f"gd_abut_dec_{s[3:]}" for s in ab.DEC_SLICES),
             "gd_abut_std_nand4", "gd_abut_std_areg", "gd_abut_areg", "gd_abut_col", "gd_abut_colper"]
    made = {n: ABUT / f"{n}.gds" if n == "gd_abut_col" else out / f"{n}.gds" for n in names}
    assert made["gd_abut_col"].is_file(), "abutment arrays not built (run `make abut`)"
    return made


class Batch:
    """The batch's verdicts: batch[name or fault] -> DrcResult; layout(name or fault) -> (GDS, top)."""

    def __init__(self, layouts: dict[str, tuple[Path, str]], results: dict[str, kit.DrcResult]):
        self.layouts, self.results = layouts, results

    @staticmethod
    def _key(x: str | LayoutFault) -> str:
        return x.name if isinstance(x, LayoutFault) else x

    def __getitem__(self, x: str | LayoutFault) -> kit.DrcResult:
        return self.results[self._key(x)]

    def layout(self, x: str | LayoutFault) -> tuple[Path, str]:
        return self.layouts[self._key(x)]

    def neighbours(self, x: str | LayoutFault) -> list[str]:
        names = list(self.layouts)
        i = names.index(self._key(x))
        return names[max(i - 1, 0):i] + names[i + 1:i + 2]


def gallery_drc(layouts: dict[str, tuple[Path, str]]) -> dict[str, kit.DrcResult]:
    """kit.drc_cells of the layouts into a folder of their own digest under build/drc_batch: kept
    past this session (a kept verdict's report stays readable), never shared by two contents."""
    run_dir = BUILD / "drc_batch" / digest([x for n, (p, top) in layouts.items() for x in (n, Path(p), top)])[:16]
    return kit.drc_cells(layouts, run_dir)


def layouts(out: Path) -> dict[str, tuple[Path, str]]:
    """Every layout of the batch, built into out: name -> (GDS, top cell), in gallery order (the
    clean ones, PROOF between PROOF_BETWEEN, the other faults)."""
    clean = _build_clean(out / "clean")

    def base(name: str) -> Path:
        return clean.get(name, GDS / f"{name}.gds")

    faults = {f.name: (f.make(base, out / "faults" / f"{f.name}.gds"), f.top) for f in DRC_FAULTS}
    names = list(clean)
    assert names.index(PROOF_BETWEEN[1]) == names.index(PROOF_BETWEEN[0]) + 1, PROOF_BETWEEN
    names.insert(names.index(PROOF_BETWEEN[1]), PROOF)
    return {n: faults[n] if n == PROOF else (clean[n], n) for n in names} | faults


_BATCH: list[Batch] = []    # this process's batch (built once)


def results(tmp_path_factory) -> Batch:
    if not _BATCH:
        lay = layouts(tmp_path_factory.mktemp("drc_batch"))
        _BATCH.append(Batch(lay, gallery_drc(lay)))
    return _BATCH[0]


@pytest.fixture(scope="session")
def batch_drc(tmp_path_factory) -> Batch:
    """The kit DRC of the batch (one gallery run per CI run); import it into a test module."""
    return results(tmp_path_factory)
