"""Routed block: OpenROAD places and routes block/gd_block.v, every row cell with
sg13g2_stdcell glue; the merged GDS passes the kit DRC (--no_density) and deep LVS against the
netlist OpenROAD wrote. `make block` runs flow, merge and both checks; the tests run it once and
judge its outputs again, then show the LVS catches a damaged netlist. The cells come from the
committed views/lef; the read-path supply VCC is special wiring on Metal5 only, and VDD/VSS never
reach Metal5 (so no VDD/VSS via stack lands on the cells' Metal5 read-path rails)."""
from __future__ import annotations

import fcntl
import re
import subprocess
from pathlib import Path

import klayout.db as db
import pytest

from guidedot.views.lef import TECH_LEF
from guidedot.signoff.kit import drc_report, lvs, lvs_report

from conftest import BUILD, ROOT

OUT = BUILD / "block"
ROW_CELLS = {"gd_menand2", "gd_menand3", "gd_menand4_n1", "gd_menand4_n2", "gd_nand4_cmos",
             "gd_wldrv_1", "gd_wldrv_2", "gd_wldrvclk_1", "gd_wldrvclk_2", "gd_wldrv_cmos", "gd_senseamp", "gd_outlatch",
             "gd_clamp", "gd_febias", "gd_vgref", "gd_precharge", "gd_colmux4p"}


@pytest.fixture(scope="module")
def block() -> subprocess.CompletedProcess:
    """`make block` under one lock for every test worker (one flow writes build/block/)."""
    OUT.mkdir(parents=True, exist_ok=True)
    with open(BUILD / ".block.lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        return subprocess.run(["make", "-s", "block"], cwd=ROOT, capture_output=True, text=True)


LEF_DIR = ROOT / "views" / "lef"

# What each supply net of the block may be drawn on (layers and via cut layers of its SPECIALNETS).
SUPPLY_LAYERS = {"VDD": {"Metal1", "Metal2", "Metal3", "Metal4", "Via1", "Via2", "Via3"},
                 "VSS": {"Metal1", "Metal2", "Metal3", "Metal4", "Via1", "Via2", "Via3"},
                 "vcc": {"Metal5"}}


def _via_layers(def_text: str) -> dict[str, set[str]]:
    """Via name -> its layers, from the DEF's VIAS section and the tech LEF's VIA definitions."""
    vias = {m[1]: set(m[2].split()) for m in re.finditer(r"^\s*- (\S+) .*?\+ LAYERS ((?:\S+ ){2}\S+)", def_text, re.M)}
    # the kit writes these as "Via  Via1_XX DEFAULT ... END Via1_XX" (any case, indented END)
    for m in re.finditer(r"^VIA\s+(\S+).*?\n(.*?)^\s*END \1\b", TECH_LEF.read_text(), re.M | re.S | re.I):
        vias.setdefault(m[1], set(re.findall(r"LAYER (\S+) ;", m[2])))
    return vias


def supply_layers(def_text: str) -> dict[str, set[str]]:
    """Special net -> every layer its routing uses (wires and the layers of its vias)."""
    sec = re.search(r"^SPECIALNETS.*?^END SPECIALNETS", def_text, re.M | re.S).group(0)
    vias = _via_layers(def_text)
    out: dict[str, set[str]] = {}
    for m in re.finditer(r"^\s*- (\S+)(.*?);\s*$", sec, re.M | re.S):
        used = out.setdefault(m[1], set())
        for wire in re.finditer(r"(?:ROUTED|FIXED|NEW) (\S+) ([^+\n]*(?:\+ SHAPE \S+ )?[^\n]*)", m[2]):
            used.add(wire[1])
            used.update(*(vias[tok] for tok in wire[2].split() if tok in vias))
    return out


def supply_problems(def_text: str) -> list[str]:
    got = supply_layers(def_text)
    bad = [f"{net}: not a special net" for net in SUPPLY_LAYERS if net not in got]
    bad += [f"{net}: on {sorted(got[net] - allowed)}" for net, allowed in SUPPLY_LAYERS.items()
            if net in got and got[net] - allowed]
    bad += [f"{net}: no routing" for net in SUPPLY_LAYERS if net in got and not got[net]]
    return bad


def missing_row_cells(gds: Path) -> set[str]:
    """Row cells not instantiated in the top cell of the merged block GDS."""
    ly = db.Layout()
    ly.read(str(gds))
    placed = {ly.cell(i.cell_index).name for i in ly.cell("gd_block").each_inst()}
    return ROW_CELLS - placed


def routed_violations(log: str) -> int:
    """The detailed router's violation count from the flow's one BLOCK line (block/flow.tcl);
    no such line, two of them or a count that is not a whole number is an error."""
    lines = [ln for ln in log.splitlines() if ln.startswith("BLOCK ")]
    assert len(lines) == 1, f"{len(lines)} BLOCK lines in the flow log"
    m = re.fullmatch(r"BLOCK die .* core .* drvs (\d+) runtime_s (\d+)", lines[0].strip())
    assert m, f"unparsed BLOCK line: {lines[0]!r}"
    return int(m.group(1))


def test_flow_runs_and_routes_clean(block):
    assert block.returncode == 0, block.stdout[-3000:] + block.stderr[-3000:]
    assert routed_violations((OUT / "flow.log").read_text()) == 0, "detailed router left violations"


@pytest.mark.parametrize("log", ["", "BLOCK die {0 0 60 60} core {2 2 58 58} drvs x runtime_s 30",
                                 "BLOCK die {0 0 60 60} core {2 2 58 58} drvs 0\n",
                                 "BLOCK die {0 0 60 60} core {2 2 58 58} drvs 0 runtime_s 30\n"
                                 "BLOCK die {0 0 60 60} core {2 2 58 58} drvs 3 runtime_s 31"])
def test_garbled_block_line_is_refused(log):
    """Deliberate test bugs: flow logs with no BLOCK line, a count that is no number, a line cut
    short, two lines: each an error; the line as the flow writes it gives its count."""
    assert routed_violations("x\nBLOCK die {0 0 60 60} core {2 2 58 58} drvs 7 runtime_s 30\n") == 7
    with pytest.raises(AssertionError):
        routed_violations(log)


def test_every_row_cell_instantiated(block):
    assert not missing_row_cells(OUT / "gd_block.gds")


def test_missing_cell_is_noticed(block, tmp_path):
    """Deliberate test bug: every gd_clamp instance deleted from a copy of the block's GDS;
    missing_row_cells must name gd_clamp."""
    ly = db.Layout()
    ly.read(str(OUT / "gd_block.gds"))
    top = ly.cell("gd_block")
    for inst in list(top.each_inst()):
        if inst.cell.name == "gd_clamp":
            inst.delete()
    ly.write(str(tmp_path / "d.gds"))
    assert missing_row_cells(tmp_path / "d.gds") == {"gd_clamp"}


def test_merged_block_drc_clean(block):
    """The kit DRC that `make block` ran on the merged GDS (its report, read again here)."""
    r = drc_report(OUT / "drc", "gd_block")
    assert r.clean, r.violations


def test_merged_block_lvs_matches(block):
    """The kit deep LVS that `make block` ran against the netlist OpenROAD wrote."""
    assert lvs_report(OUT / "lvs", "gd_block").matched


def test_swapped_nets_in_block_netlist_fail_lvs(block, tmp_path):
    """Deliberate test bug: the bias current input and the enable of gd_febias exchanged inline in a
    copy of the block netlist; the deep LVS must not match."""
    text = (OUT / "gd_block.cdl").read_text()
    line = re.search(r"^Xfebias iref en_b .*$", text, re.M)
    assert line, "gd_febias instance line not found"
    bad = tmp_path / "d.cdl"
    bad.write_text(text.replace(line.group(0), line.group(0).replace("iref en_b", "en_b iref", 1)))
    assert not lvs(OUT / "gd_block.gds", bad, "gd_block", tmp_path / "lvs", deep=True).matched


def test_flow_reads_the_committed_lefs(block):
    """Every row cell's master comes from views/lef (no other LEF of ours in the flow)."""
    read = re.findall(r"ODB-0227\] LEF file: (\S+),", (OUT / "flow.log").read_text())
    ours = {Path(f).stem: Path(f).parent for f in read if Path(f).stem.startswith("gd_")}
    assert set(ours) == ROW_CELLS and all(d == LEF_DIR for d in ours.values()), ours


def test_supplies_apart_vcc_on_metal5_only(block):
    assert supply_problems((OUT / "gd_block.def").read_text()) == []


def _damage_net(def_text: str, net: str, old: str, new: str) -> str:
    """Deliberate test bug: the first `old` layer token in the net's SPECIALNETS entry replaced by
    `new`."""
    sec = re.search(r"^SPECIALNETS.*?^END SPECIALNETS", def_text, re.M | re.S)
    entry = re.search(rf"^\s*- {net} .*?;\s*$", sec.group(0), re.M | re.S)
    assert entry and f" {old} " in entry.group(0), f"{net}: no {old} wire to damage"
    a = sec.start() + entry.start()
    return def_text[:a] + entry.group(0).replace(f" {old} ", f" {new} ", 1) + def_text[a + len(entry.group(0)):]


@pytest.mark.parametrize("net, old, new", [("VDD", "Metal4", "Metal5"), ("VSS", "Metal1", "TopMetal1"),
                                           ("vcc", "Metal5", "Metal4")])
def test_damaged_supply_layer_is_caught(block, net, old, new):
    """Deliberate test bug: a supply wire moved to a layer its net may not use, in a copy of the
    block's DEF (_damage_net); supply_problems must name it."""
    bad = supply_problems(_damage_net((OUT / "gd_block.def").read_text(), net, old, new))
    assert len(bad) == 1 and bad[0].startswith(f"{net}: on ") and new in bad[0], bad


def test_damaged_supply_via_onto_metal5_is_caught(block):
    """Deliberate test bug: a VDD via stack up to Metal5 (a Via4 via of the tech LEF on one VDD
    wire) in a copy of the block's DEF; supply_problems must name Via4."""
    text = (OUT / "gd_block.def").read_text()
    via4 = next(n for n, ls in _via_layers(text).items() if "Via4" in ls)
    sec = re.search(r"^SPECIALNETS.*?^END SPECIALNETS", text, re.M | re.S)
    entry = re.search(r"^\s*- VDD .*?;\s*$", sec.group(0), re.M | re.S).group(0)
    wire = re.search(r"NEW Metal4 \S+ \+ SHAPE \S+ \( (\S+) (\S+) \)", entry) or \
        re.search(r"ROUTED Metal4 \S+ \+ SHAPE \S+ \( (\S+) (\S+) \)", entry)
    assert wire, entry
    bad_entry = entry.replace(wire.group(0), wire.group(0) + f"\n      NEW Metal4 0 ( {wire[1]} {wire[2]} ) {via4}", 1)
    bad = supply_problems(text.replace(entry, bad_entry))
    assert bad and bad[0].startswith("VDD: on ") and "Via4" in bad[0], bad
