"""Kit LVS matches each cell with devices against its CDL (written from the circuit), read through the pin
order wrapper (the CDL's .SUBCKT line in the order of the cell's LEF, as `make lvs` runs it);
the device-less slices (tap, edges, corner) are matched in context, in the gd_abut_lvs array (the
half-row ones in gd_abut_half, tests/test_06_half_bits.py; the column periphery's gd_colfill,
gd_colfill7, gd_edge_sa in gd_abut_colper, tests/test_39_col_abut.py; gd_wlpass in the macros,
tests/test_12_macro.py).

The deliberate faults of tests/faults/lvs.py (a device 5 nm off, two ports swapped in a
.SUBCKT line) each fail `make`'s own rule for the cell, with a compare that ran; the same copies
undamaged pass it. Pins a cell's docstring calls interchangeable match when swapped."""
import itertools
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from guidedot.rom.config import read_config
from guidedot.rom.macro import floorplan
from guidedot.rom.plan import plan
from guidedot.signoff.abutment import colper_grid, half_grid, lvs_grid
from guidedot.cells import CELLS
from guidedot.signoff import kit
from guidedot.signoff.kit import PinOrderError, ToolDidNotRun, lvs, lvs_in_order, order_wrapper, subckt_ports, view_pin_order
from guidedot.tile import leaf

from conftest import CDL, DEVICE_CELLS, GDS, PLAIN_CELLS, ROOT
from faults.lvs import LEAF_FAULTS

LEF = ROOT / "views" / "lef"
MISMATCH = "Netlists don't match"
MATCH = "Congratulations! Netlists match"


@pytest.mark.parametrize("cell", DEVICE_CELLS)
def test_cell_lvs_matches(gds, cell, tmp_path):
    r = lvs_in_order(gds / f"{cell}.gds", CDL / f"{cell}.cdl", cell, LEF / f"{cell}.lef", tmp_path)
    assert r.matched, r.log.read_text()[-2000:]


# --- the rule of `make lvs` on damaged and undamaged copies --------------------------------------
def make_lvs(cell: str, cdl_dir: Path, build: Path) -> tuple[bool, str]:
    """`make BUILD=build CDL_DIR=cdl_dir build/lvs/<cell>.ok` (the built cell's GDS linked in):
    whether the rule passed (exit 0 and the .ok written, or neither), and the log of the compare
    it reports."""
    (build / "gds").mkdir(parents=True, exist_ok=True)
    (build / "gds" / f"{cell}.gds").symlink_to(GDS / f"{cell}.gds")
    ok = build / "lvs" / f"{cell}.ok"
    r = subprocess.run(["make", "-s", f"BUILD={build}", f"CDL_DIR={cdl_dir}", str(ok)], cwd=ROOT,
                       capture_output=True, text=True)
    assert (r.returncode == 0) == ok.is_file(), f"exit {r.returncode}, .ok {ok.is_file()}\n{r.stdout}{r.stderr}"
    m = re.search(rf"^LVS {cell}: (?:match|MISMATCH) \((.+)\)$", r.stdout, re.M)
    assert m, f"the rule printed no verdict (exit {r.returncode}):\n{r.stdout}{r.stderr}"
    return r.returncode == 0, (ROOT / m.group(1)).read_text()


@pytest.mark.parametrize("fault", LEAF_FAULTS, ids=lambda f: f.name)
def test_leaf_fault_fails_the_make_rule(gds, fault, tmp_path):
    """Deliberate test bug: each leaf fault of tests/faults/lvs.py (a device 5 nm off, two ports
    swapped) in a copy of the cell's CDL; `make lvs`'s rule must fail, with a compare that ran and
    differed."""
    bad = fault.apply(CDL / f"{fault.cell}.cdl", tmp_path / "cdl")
    passed, log = make_lvs(fault.cell, bad.parent, tmp_path / "build")
    assert not passed
    assert MISMATCH in log and MATCH not in log, log[-2000:]      # compared, and differed


@pytest.mark.parametrize("cell", sorted({f.cell for f in LEAF_FAULTS}))
def test_undamaged_copy_passes_the_make_rule(gds, cell, tmp_path):
    """Control of the deliberate test bugs of LEAF_FAULTS: an undamaged copy of each faulted cell's
    CDL passes the same rule, so their failures are the faults'."""
    (tmp_path / "cdl").mkdir()
    (tmp_path / "cdl" / f"{cell}.cdl").write_text((CDL / f"{cell}.cdl").read_text())
    passed, log = make_lvs(cell, tmp_path / "cdl", tmp_path / "build")
    assert passed and MATCH in log, log[-2000:]


# --- pins that are the same circuit either way -------------------------------------------------
def interchangeable(cell: str) -> list[list[str]]:
    """The groups a cell's docstring lists on its 'Interchangeable pins:' lines."""
    doc = CELLS[cell].__doc__ or ""
    return [re.findall(r"\w+", ln.split(":", 1)[1].split("(")[0]) for ln in doc.splitlines()
            if ln.strip().startswith("Interchangeable pins:")]


def generators(group: list[str]) -> list[dict[str, str]]:
    """Two port maps that generate every order of the group: its first two exchanged, and (for
    three or more) each moved one place round."""
    maps = [{group[0]: group[1], group[1]: group[0]}]
    if len(group) > 2:
        maps.append(dict(zip(group, group[1:] + group[:1])))
    return maps


SWAPS = [(c, "-".join(f"{a}>{b}" for a, b in m.items()), m)
         for c in DEVICE_CELLS for group in interchangeable(c) for m in generators(group)]


def test_interchangeable_pins_are_listed():
    """The cells found by swapping every pair of ports of every cell with devices through the
    wrapper (773 kit LVS runs at the commit that brought the wrapper): only these matched; since,
    gd_sa_ref's TBL passes through it beside SAE, both without a device there."""
    assert {c for c, _, _ in SWAPS} == {"gd_menand2", "gd_menand3", "gd_menand4_n1", "gd_menand4_n2",
                                         "gd_colmux4p_ref", "gd_colsel", "gd_pchdrv",
                                         "gd_rombit_blank", "gd_rombit2_blank", "gd_sa_ref"}
    for c in {c for c, _, _ in SWAPS}:
        listed = [q for group in interchangeable(c) for q in group]
        assert len(set(listed)) == len(listed) > 1 and set(listed) <= set(subckt_ports(CDL / f"{c}.cdl", c)), c


@pytest.mark.parametrize("cell,moves,ports_map", SWAPS, ids=[f"{c}:{m}" for c, m, _ in SWAPS])
def test_interchangeable_pins_swapped_match(gds, cell, moves, ports_map, tmp_path):
    """Interchangeable pins exchanged inline (str.replace) in a copy's .SUBCKT line: not a fault,
    the copy must still match through the pin order wrapper."""
    ports = subckt_ports(CDL / f"{cell}.cdl", cell)
    moved = [ports_map.get(q, q) for q in ports]
    text = (CDL / f"{cell}.cdl").read_text().replace(f".SUBCKT {cell} {' '.join(ports)}",
                                                     f".SUBCKT {cell} {' '.join(moved)}")
    (tmp_path / f"{cell}.cdl").write_text(text)
    assert subckt_ports(tmp_path / f"{cell}.cdl", cell) == moved != ports
    r = lvs_in_order(gds / f"{cell}.gds", tmp_path / f"{cell}.cdl", cell, LEF / f"{cell}.lef", tmp_path / "lvs")
    assert r.matched, r.log.read_text()[-2000:]


# --- the order view: read whole or refused ------------------------------------------------------
def test_pin_order_of_a_lef_and_a_verilog_view(tmp_path):
    """Deliberate test bugs: order views written wrong (another MACRO, a module without ports, a
    plain text file, an unclosed port list) are refused; the real LEF and Verilog views give their
    pin order."""
    assert view_pin_order(LEF / "gd_nand4_cmos.lef", "gd_nand4_cmos") == ["A", "B", "C", "D", "Y", "VDD", "VSS"]
    assert view_pin_order(ROOT / "views" / "verilog" / "gd_nand4_cmos.v", "gd_nand4_cmos") == \
        ["Y", "A", "B", "C", "D", "VDD", "VSS"]
    for name, text in {"x.lef": "MACRO other\n  PIN A\nEND other\n", "x.v": "module gd_nand4_cmos;\nendmodule\n",
                       "x.txt": "A B C D Y VDD VSS\n", "y.v": "module gd_nand4_cmos (A, B;\n"}.items():
        (tmp_path / name).write_text(text)
        with pytest.raises(PinOrderError):
            view_pin_order(tmp_path / name, "gd_nand4_cmos")


def test_a_second_run_into_the_same_folders_gives_its_own_verdict(gds, tmp_path):
    """Deliberate test bug: a copy of gd_nand4_cmos's CDL with MN1 5 nm wider (tests/faults/lvs.py).
    The order wrapper written twice into one folder is the same bytes; the kit LVS (the uncached
    runner, as `make lvs` reruns it) into one folder twice: first the damaged copy differs, then the
    CDL as written matches: the earlier run neither stops the second nor leaks into it."""
    cell = "gd_nand4_cmos"
    order = view_pin_order(LEF / f"{cell}.lef", cell)
    first = [p.read_bytes() for p in order_wrapper(gds / f"{cell}.gds", CDL / f"{cell}.cdl", cell, order, tmp_path / "w")[:2]]
    again = [p.read_bytes() for p in order_wrapper(gds / f"{cell}.gds", CDL / f"{cell}.cdl", cell, order, tmp_path / "w")[:2]]
    assert first == again
    fault = next(f for f in LEAF_FAULTS if f.name == "nand4_nmos_w_plus_5nm")
    bad = fault.apply(CDL / f"{cell}.cdl", tmp_path / "cdl")
    run = tmp_path / "run"
    assert not kit._run_lvs(gds / f"{cell}.gds", bad, cell, run).matched
    assert kit._run_lvs(gds / f"{cell}.gds", CDL / f"{cell}.cdl", cell, run).matched


def test_a_view_with_other_pins_is_refused(gds, tmp_path):
    """Deliberate test bugs: a pin order with a pin missing, one more, or one twice; no wrapper is
    written."""
    for order in (["A", "B", "C", "D", "Y", "VDD"], ["A", "B", "C", "D", "Y", "VDD", "VSS", "E"],
                  ["A", "A", "C", "D", "Y", "VDD", "VSS"]):
        with pytest.raises(PinOrderError):
            order_wrapper(gds / "gd_nand4_cmos.gds", CDL / "gd_nand4_cmos.cdl", "gd_nand4_cmos", order, tmp_path)
        assert not (tmp_path / "gd_nand4_cmos_pinorder.gds").exists()


@pytest.mark.parametrize("array", ["gd_abut_lvs", "gd_abut_me_lvs", "gd_abut_meclk_lvs"])
def test_abutment_array_lvs_matches(abut, array, tmp_path):
    r = lvs(abut / f"{array}.gds", abut / f"{array}.cdl", array, tmp_path, deep=True)
    assert r.matched, r.log.read_text()[-2000:]


def test_every_plain_cell_is_in_the_lvs_array():
    """gd_abut_lvs, gd_abut_half (the half-row cells: tests/test_06_half_bits.py),
    gd_abut_colper (the column periphery's fillers: tests/test_39_col_abut.py) or the 64x16 macro
    (tests/test_12_macro.py)."""
    placed = {leaf(n)[0] for row in [*lvs_grid(), *half_grid(), *colper_grid()] for n in row}
    placed |= {pl.cell for pl in floorplan(plan(read_config(ROOT / "tests/cases/rom64x16_checker.yaml")))[0].cells}
    assert PLAIN_CELLS and set(PLAIN_CELLS) <= placed


@pytest.fixture(scope="module")
def lvs_run(tmp_path_factory):
    """Deliberate test bug: a copy of gd_nand4_cmos's CDL 5 nm off (LEAF_FAULTS[0]). Real kit LVS
    runs of gd_nand4_cmos against its CDL (match) and against that copy (differ); run here, not kept
    verdicts, so the folders hold their own logs."""
    d = tmp_path_factory.mktemp("lvs_run")
    good = kit._run_lvs(GDS / "gd_nand4_cmos.gds", CDL / "gd_nand4_cmos.cdl", "gd_nand4_cmos", d / "match")
    bad_cdl = LEAF_FAULTS[0].apply(CDL / "gd_nand4_cmos.cdl", d / "cdl")
    bad = kit._run_lvs(GDS / "gd_nand4_cmos.gds", bad_cdl, "gd_nand4_cmos", d / "differ")
    assert good.matched and not bad.matched
    return good, bad


@pytest.mark.parametrize("garble", ["no log", "no extracted netlist", "empty extracted netlist", "no verdict",
                                    "both verdicts", "other top cell", "no top cell", "run failed", "exit 1"])
@pytest.mark.parametrize("which", ["match", "differ"])
def test_garbled_lvs_run_is_not_a_verdict(lvs_run, tmp_path, garble, which):
    """Deliberate test bugs: each garble of a real LVS run's folder (the log or the extracted
    netlist gone or emptied, the verdict gone or doubled, another or no top cell, a failed run, exit
    1), of a match and of a difference: no verdict at all."""
    src = lvs_run[which == "differ"].log.parent
    d = tmp_path / "run"
    shutil.copytree(src, d)
    assert kit.lvs_report(d, "gd_nand4_cmos").matched == (which == "match")     # the copy as it is
    log, rc = d / "run_lvs.out", None
    text = log.read_text()
    verdict = kit.LVS_MATCH if which == "match" else kit.LVS_DIFFER
    if garble == "no log":
        log.unlink()
    elif garble.endswith("extracted netlist"):
        for f in d.glob("*_extracted.cir"):
            f.unlink() if garble.startswith("no") else f.write_text("")
    elif garble == "no verdict":
        log.write_text(text.replace(verdict, "Netlists compared"))
    elif garble == "both verdicts":
        log.write_text(text + f"\n{kit.LVS_MATCH}\n{kit.LVS_DIFFER}\n")
    elif garble == "other top cell":
        log.write_text(re.sub(r"(\|\s*Top Cell\s*\|\s*)gd_nand4_cmos", r"\1gd_other", text))
    elif garble == "no top cell":
        log.write_text(re.sub(r"\|\s*Top Cell\s*\|[^\n]*", "", text))
    elif garble == "run failed":
        log.write_text(text + "\nKLayout run failed\n")
    else:
        rc = 1
    with pytest.raises(ToolDidNotRun):
        kit.lvs_report(d, "gd_nand4_cmos", rc)


def test_lvs_without_its_netlist_or_layout_is_an_error(gds, tmp_path):
    """Deliberate test bugs: an LVS against a CDL that does not exist, and one of a layout whose top
    cell holds no shapes; each is an error, never a verdict."""
    import klayout.db as db

    with pytest.raises(ToolDidNotRun):
        lvs(gds / "gd_nand4_cmos.gds", tmp_path / "missing.cdl", "gd_nand4_cmos", tmp_path / "a")
    ly = db.Layout()
    ly.create_cell("gd_nand4_cmos")
    ly.write(str(tmp_path / "empty.gds"))
    with pytest.raises(ToolDidNotRun):
        lvs(tmp_path / "empty.gds", CDL / "gd_nand4_cmos.cdl", "gd_nand4_cmos", tmp_path / "b")


def test_lvs_that_did_not_run_is_an_error(gds, tmp_path):
    with pytest.raises(ToolDidNotRun):
        lvs(gds / "gd_rombit_via.gds", CDL / "gd_rombit_via.cdl", "no_such_cell", tmp_path)
