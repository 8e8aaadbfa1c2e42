"""DELIBERATE TEST BUGS for the kit LVS. Each fault below damages a copy of one netlist; none
touches guidedot/ or views/. Every one must be caught by the kit LVS as `make lvs` (a leaf cell,
flat, through the LEF's pin order) or `make macro-signoff` (a macro, deep, through the stub's pin
order) runs it: tests/test_03_lvs.py and tests/test_12_macro.py apply them and require a compare
that ran and did not match.

A device one grid step (5 nm) off in W, L or an npn13G2 emitter length; two ports that are not
the same circuit swapped in a .SUBCKT line (the devices untouched: only a user that instantiates
the CDL by position is miswired, and only the pin order wrapper sees it)."""
from __future__ import annotations

import re
from dataclasses import dataclass
from pathlib import Path


@dataclass(frozen=True)
class Fault:
    """Deliberate test bug: one text edit of a CDL (`old` -> `new`, once) in a copy, with the check
    that must catch it."""
    name: str
    cell: str        # the leaf cell whose CDL the fault edits (inside a macro: the included copy)
    old: str         # text the edit replaces: it must occur exactly once
    new: str
    caught_by: str

    def edit(self, text: str, where: Path) -> str:
        if text.count(self.old) != 1:
            raise AssertionError(f"fault {self.name}: {self.old!r} occurs {text.count(self.old)} times in {where}")
        return text.replace(self.old, self.new)

    def apply(self, cdl: Path, out: Path) -> Path:
        """A damaged copy of cdl in out/ (same file name)."""
        out.mkdir(parents=True, exist_ok=True)
        dst = out / cdl.name
        dst.write_text(self.edit(cdl.read_text(), cdl))
        return dst

    def apply_inside(self, macro_cdl: Path, out: Path) -> Path:
        """A copy of a macro's CDL whose .INCLUDE of this fault's leaf cell reads a damaged copy."""
        text = macro_cdl.read_text()
        inc = re.search(rf'^\.INCLUDE\s+"([^"]*/{self.cell}\.cdl)"\s*$', text, re.M)
        if not inc:
            raise AssertionError(f"fault {self.name}: {macro_cdl} includes no {self.cell}.cdl")
        leaf = self.apply(Path(inc.group(1)), out / "leaf")
        out.mkdir(parents=True, exist_ok=True)
        dst = out / macro_cdl.name
        dst.write_text(text.replace(inc.group(0), f'.INCLUDE "{leaf.resolve()}"'))
        return dst


LEAF = "the kit LVS of the cell (make lvs: build/lvs/<cell>.ok, flat, LEF pin order)"
MACRO = "the kit LVS of the macro (make macro-signoff: deep, the stub's pin order)"

# deliberate test bugs: faults in a leaf cell's CDL, each caught by the kit LVS of `make lvs`
# In a leaf cell's own CDL.
LEAF_FAULTS = [
    Fault("nand4_nmos_w_plus_5nm", "gd_nand4_cmos", "MN1 N1 B N2 VSS sg13_lv_nmos w=0.74u",
          "MN1 N1 B N2 VSS sg13_lv_nmos w=0.745u", LEAF),
    Fault("nand4_pmos_l_plus_5nm", "gd_nand4_cmos", "MP2 Y C VDD VDD sg13_lv_pmos w=1.0u l=0.13u",
          "MP2 Y C VDD VDD sg13_lv_pmos w=1.0u l=0.135u", LEAF),
    Fault("menand3_npn_le_plus_5nm", "gd_menand3", "Q1 VCC BASE1 DOT VSS npn13G2 le=0.9u",
          "Q1 VCC BASE1 DOT VSS npn13G2 le=0.905u", LEAF),
    Fault("outlatch_ports_s_dout_swapped", "gd_outlatch", ".SUBCKT gd_outlatch S R DOUT VDD VSS",
          ".SUBCKT gd_outlatch DOUT R S VDD VSS", LEAF),          # an input with the output
    Fault("nand4_ports_a_b_swapped", "gd_nand4_cmos", ".SUBCKT gd_nand4_cmos A B C D Y",
          ".SUBCKT gd_nand4_cmos B A C D Y", LEAF),               # A next to Y, B one down the stack
]

# deliberate test bugs: faults in a macro's CDL, each caught by the kit LVS of `make macro-signoff`
# In rom4x1 (the smallest macro): its top line, or a leaf CDL it includes.
MACRO_FAULTS = [
    Fault("macro_ports_a0_a1_swapped", "rom4x1", ".SUBCKT rom4x1 CLK CS A0 A1 DOUT0",
          ".SUBCKT rom4x1 CLK CS A1 A0 DOUT0", MACRO),
    Fault("macro_ports_a0_dout0_swapped", "rom4x1", ".SUBCKT rom4x1 CLK CS A0 A1 DOUT0",
          ".SUBCKT rom4x1 CLK CS DOUT0 A1 A0", MACRO),
    Fault("macro_outlatch_nmos_w_plus_5nm", "gd_outlatch", "MN4 DOUT QIB VSS VSS sg13_lv_nmos w=0.74u",
          "MN4 DOUT QIB VSS VSS sg13_lv_nmos w=0.745u", MACRO),
    Fault("macro_senseamp_nmos_l_plus_5nm", "gd_senseamp", "MN2 X1 DL TAIL VSS sg13_lv_nmos w=0.74u l=0.13u",
          "MN2 X1 DL TAIL VSS sg13_lv_nmos w=0.74u l=0.135u", MACRO),
]
