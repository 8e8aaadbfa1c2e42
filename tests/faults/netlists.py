"""DELIBERATE TEST BUGS in netlists a bench simulates. Each function takes the text of a cell's
netlist (its CDL, or the kpex wrapper pexwrap writes) and returns a damaged copy; a test writes
the copy with faults.damaged() and hands it to the bench as that cell's netlist. Every docstring
names the check that must catch the fault; none of them is reached from guidedot/.

  fault                         cell                 caught by
  cut_clamp_diode               gd_clamp             safety bench, functional check (test_20)
  open_emitter(1)               ME slices            safety bench, functional check: A=1011 (test_20)
  cut_slave_feedback            gd_areg              retention check (test_07)
  swap_d_clk                    gd_areg              function check, setup search, leakage states (test_07)
  weaken_drivers                gd_areg              edge-rate check (test_07)
  swap_pins(cell, a, b)         gd_timer, gd_colsel, gd_rowctl: their bench checks (test_08);
                                gd_wldrvclkh_1 SE0<->SE1: an upper wordline in an SE0 window (test_38);
                                gd_senseamp, gd_outlatch, gd_wldrv_1: Icarus vs ngspice (test_43)
  csq_ignored                   gd_timer             timer check, read c (test_08)
  level_sensitive_set           gd_timer             timer check, read a against the long CLK (test_08)
  replica_on_reference_bitline  a macro's CDL        not caught since 8fcf56b: the reads clear 6 sigma (a row
                                of reports/unmet.md; test_15 checks the row still holds)
  replica_on_precharge_signal   a macro's CDL        6-sigma margin at the SAE instant (test_15)
  coupled_lines(net, nbrs, ff)  a macro's extraction 6-sigma margin of the stored 0s after extraction (test_16)
  iref_switch_bypassed          gd_iref              EN-low current (test_08)
  drop_one_pmos_finger          gd_decap_*           capacitance floor (test_22)
  decap_gate_on_vdd             gd_decap_vg          capacitance floor (test_22)
  sel2_gate_on_vss              gd_colmux4           DC pass-gate resistance (test_30)
  wldrv_vg_on_vss               gd_wldrv_1           wordline bench check (test_33)
  swap_latch_inputs             gd_rclk (study)      restorer check, both rows (test_36)
  restorer_vg_on_vss            gd_wldrvclk_1        restorer check (test_37)
  drop_precharge                gd_wldrvclk_1        restorer check (test_37)
  wrapper_pin_on(cell, a, b)    gd_wldrvclkh_0 (VG->VSS): bench check, no access (test_38);
                                gd_senseamp (DL<->REF in the wrapper): polarity refusal (test_42)
  extra_cap(cell, node, ff)     gd_senseamp, gd_outlatch: energy tables (test_42)
  swap_dl_ref                   gd_senseamp          column read: the decision inverted (test_34)
  cut_pin(cell, pin)            gd_menand2/4_n2, gd_nand4_cmos, gd_wldrv_cmos: Icarus vs ngspice (test_43)
"""
from __future__ import annotations

import re
from typing import Callable

Edit = Callable[[str], str]


def _one(pattern: str, repl, text: str, what: str, flags: int = re.M) -> str:
    out, n = re.subn(pattern, repl, text, count=1, flags=flags)
    if n != 1:
        raise AssertionError(f"deliberate test bug: {what} not found")
    return out


def _named(name: str, edit: Edit) -> Edit:
    edit.__name__ = name
    return edit


# --- decoder slices, clamp (the safety bench) ----------------------------------------------------
def cut_clamp_diode(text: str) -> str:
    """Deliberate test bug: gd_clamp's diode cut off VCL (every terminal of the first diode / npn
    on VCL moved to an open node). Caught by: the safety bench's functional check (the selected
    dot stays high), not by its safety limits (the bases sit higher)."""
    lines = text.splitlines()
    for i, ln in enumerate(lines):
        tok = ln.split()
        if tok and tok[0][0].upper() in "DQ" and "VCL" in (t.upper() for t in tok[1:4]):
            lines[i] = " ".join([tok[0]] + ["CLAMP_OPEN" if t.upper() == "VCL" else t for t in tok[1:]])
            return "\n".join(lines) + "\n"
    raise AssertionError("deliberate test bug: no clamp diode on VCL found")


def open_emitter(k: int) -> Edit:
    """Deliberate test bug: follower Q<k>'s emitter off DOT (its contact removed). Caught by: the
    safety bench's functional check, at exactly the address whose term Q<k> carries."""
    return _named(f"open_emitter_q{k}", lambda text: _one(
        rf"^(Q{k}\s+\S+\s+\S+\s+)DOT\b", rf"\1Q{k}_E_OPEN", text, f"Q{k} on DOT", re.M | re.I))


# --- address register (gd_areg) ------------------------------------------------------------------
def _areg_devices(text: str) -> list[tuple[str, str, str, str, str]]:
    """(name, drain, gate, source, model) of every kit MOS in gd_areg's kpex netlist."""
    out = []
    for ln in re.sub(r"\n\+", " ", text).splitlines():
        tok = ln.split()
        if tok and tok[0].startswith("X") and len(tok) > 5 and tok[5].startswith("sg13_lv_"):
            out.append((tok[0], tok[1], tok[2], tok[3], tok[5]))
    return out


def _nmos_gate_of(devs, drain: str) -> str:
    """The gate net of the NMOS devices with `drain` on one side and VSS on the other."""
    (g,) = {g for _, d, g, s, m in devs if m == "sg13_lv_nmos" and {d, s} == {drain, "VSS"}}
    return g


def _set_terminal(text: str, dev: str, old: str, new: str) -> str:
    return _one(rf"^({re.escape(dev)}\s(?:\S+\s){{0,2}}){re.escape(old)}(\s)", rf"\g<1>{new}\2", text,
                f"{dev} terminal {old}")


def cut_slave_feedback(text: str) -> str:
    """Deliberate test bug: gd_areg's slave loses its clocked feedback inverter's output (S1 = the
    predriver input under QI, S2 = the one under QBI, CKB = CLK's inverter output). Caught by: the
    retention check (only slave samples fail)."""
    devs = _areg_devices(text)
    s1 = _nmos_gate_of(devs, _nmos_gate_of(devs, "Q"))
    s2 = _nmos_gate_of(devs, _nmos_gate_of(devs, "QB"))
    (ckb,) = {d if s == "VSS" else s for _, d, g, s, m in devs if m == "sg13_lv_nmos" and g == "CLK"}
    fb = [(n, s1) for n, d, g, s, m in devs if s1 in (d, s) and
          ((m == "sg13_lv_nmos" and g == ckb) or (m == "sg13_lv_pmos" and g == s2))]
    if len(fb) != 2:
        raise AssertionError(f"deliberate test bug: feedback devices {fb}")
    for dev, net in fb:
        text = _set_terminal(text, dev, net, "S1_CUT")
    return text


def swap_d_clk(text: str) -> str:
    """Deliberate test bug: gd_areg's D and CLK swapped in its .SUBCKT line. Caught by: the
    function check, the setup search (no bracket) and the leakage states."""
    return _one(r"^(\.SUBCKT gd_areg) D CLK ", r"\1 CLK D ", text, "gd_areg D CLK")


def weaken_drivers(fingers: int) -> Edit:
    """Deliberate test bug: three of the `fingers` fingers of each gd_areg output driver (Q and
    QB, NMOS and PMOS) removed. Caught by: the edge-rate check (the function still passes)."""
    def edit(text: str) -> str:
        devs = _areg_devices(text)
        for out in ("Q", "QB"):
            for model in ("sg13_lv_nmos", "sg13_lv_pmos"):
                names = [n for n, d, g, s, m in devs if m == model and out in (d, s)]
                if len(names) != fingers:
                    raise AssertionError(f"deliberate test bug: {out} {model} fingers {names}")
                for n in names[:3]:
                    text = _one(rf"^{re.escape(n)}\s[^\n]*\n(\+[^\n]*\n)*", "", text, n)
        return text
    return _named("weaken_drivers", edit)


# --- control cells -------------------------------------------------------------------------------
def _boundary(text: str, cell: str) -> re.Match:
    """The cell's last .SUBCKT line (the CDL's, or pexwrap's wrapper after its _pex subcircuit)."""
    ms = list(re.finditer(rf"^\.SUBCKT\s+{cell}\s+(.*)$", text, re.M | re.I))
    if not ms:
        raise AssertionError(f"deliberate test bug: no .SUBCKT {cell}")
    return ms[-1]


def swap_pins(cell: str, a: str, b: str) -> Edit:
    """Deliberate test bug: the cell's pins a and b swapped at its boundary. Caught by: the
    cell's bench check (test_08, test_38), or Icarus against ngspice (test_43)."""
    def edit(text: str) -> str:
        m = _boundary(text, cell)
        pins = m.group(1).split()
        ia, ib = pins.index(a), pins.index(b)
        pins[ia], pins[ib] = pins[ib], pins[ia]
        return text[:m.start(1)] + " ".join(pins) + text[m.end(1):]
    return _named(f"swap_{a}_{b}", edit)


def cut_pin(cell: str, pin: str) -> Edit:
    """Deliberate test bug: the cell's pin disconnected inside (the port goes to a new, empty
    node). Caught by: Icarus against ngspice (test_43)."""
    def edit(text: str) -> str:
        m = _boundary(text, cell)
        pins = [f"{q}_cut" if q == pin else q for q in m.group(1).split()]
        return text[:m.start(1)] + " ".join(pins) + text[m.end(1):]
    return _named(f"cut_{pin}", edit)


def csq_ignored(text: str) -> str:
    """Deliberate test bug: gd_timer's CSQ tied to VDD inside the wrapper (the pin left open).
    Caught by: the timer check (read c, CS low, still fires)."""
    return _one(r"^(Xpex .*)$", lambda m: re.sub(r"\bCSQ\b", "VDD", m.group(1)), text, "Xpex with CSQ")


def level_sensitive_set(text: str) -> str:
    """Deliberate test bug: gd_timer's N1 delayed-CLK input on VDD (SETB = !CLK: the latch is set
    as long as CLK is high). Caught by: the timer check (the long-CLK read differs from read a)."""
    return _one(r"^(MN1N0 \S+ )CKDB( )", r"\1VDD\2", text, "MN1N0 on CKDB")


def replica_on_reference_bitline(text: str) -> str:
    """Deliberate test bug: in a macro's CDL, gd_timer's replica input TBL on the reference row's
    bitline RBL0 instead of the replica bitline RBL3. The reference row opens a wordline-driver
    stage before the data wordlines, so SAE fires that much early. Caught by: the 6-sigma margin
    at the SAE instant."""
    return _one(r"^(Xtimer \S+ \S+ )RBL3( )", r"\1RBL0\2", text, "Xtimer with TBL on RBL3")


def replica_on_precharge_signal(text: str) -> str:
    """Deliberate test bug: in a macro's CDL, gd_timer's replica input TBL on its own PCHB_N
    instead of the replica bitline RBL3. PCHB_N falls as the read begins, before any wordline
    opens, so SAE fires before the bitlines have moved. Caught by: the 6-sigma margin at the SAE
    instant."""
    return _one(r"^(Xtimer \S+ \S+ )RBL3( )", r"\1PCHB_N\2", text, "Xtimer with TBL on RBL3")


def coupled_lines(net: str, neighbours: tuple[str, ...], ff: float) -> Edit:
    """Deliberate test bug: in a macro's flat extraction (macro_read.pex_macro), `ff` fF of
    coupling added between bitline `net` and each of `neighbours`, the side-wall coupling a
    bitline had to each neighbour before the bit cells' shield (2.0 fF in all over 16 rows, of
    which the shield leaves 0.6-0.7). A stored-0 line between two neighbours that discharge
    is pulled down at the sense instant. Caught by: the 6-sigma margin of the stored 0s
    after extraction (test_16)."""
    def edit(text: str) -> str:
        caps = "".join(f"Cdeliberate_bug_{k} {net} {n} {ff:g}f\n" for k, n in enumerate(neighbours))
        for n in (net, *neighbours):
            if not re.search(rf"\s{re.escape(n)}\s", text):
                raise AssertionError(f"deliberate test bug: no net {n} in the extraction")
        text = _one(r"^(\.ENDS\b.*)$", lambda m: caps + m.group(1), text, ".ENDS of the macro")
        return (f"* DELIBERATE TEST BUG (tests/faults/netlists.py, coupled_lines): {ff:g} fF from {net} "
                f"to each of {', '.join(neighbours)}\n" + text)
    return _named(f"coupled_{net}", edit)


def iref_switch_bypassed(text: str) -> str:
    """Deliberate test bug: gd_iref's six switch gates on VSS. Caught by: the EN-low current."""
    out, n = re.subn(r"^(MS_\d \S+ )ENB( )", r"\1VSS\2", text, flags=re.M)
    if n != 6:
        raise AssertionError(f"deliberate test bug: {n} switch gates on ENB, not 6")
    return out


# --- decoupling, column, drivers -----------------------------------------------------------------
def drop_one_pmos_finger(text: str) -> str:
    """Deliberate test bug: a decoupling cell one PMOS finger short (three of four). Caught by: the
    capacitance floor at the node's level."""
    lines = text.splitlines()
    i = next((k for k, ln in enumerate(lines) if ln.upper().startswith(("X", "M")) and "sg13_lv_pmos" in ln), None)
    if i is None:
        raise AssertionError("deliberate test bug: no PMOS finger")
    return "\n".join(lines[:i] + lines[i + 1:]) + "\n"


def decap_gate_on_vdd(text: str) -> str:
    """Deliberate test bug: gd_decap_vg's gates on VDD instead of VSS (|Vgs| = VDD - VG: depleted,
    not inverted). Caught by: the capacitance floor."""
    out, n = re.subn(r"^(M\S+ VG) VSS (VG VDD)", r"\1 VDD \2", text, flags=re.M)
    if not n:
        raise AssertionError("deliberate test bug: no gate on VSS")
    return out


def sel2_gate_on_vss(text: str) -> str:
    """Deliberate test bug: the extracted gd_colmux4 pass gate on SEL2 gets its gate on VSS.
    Caught by: the DC pass-gate resistance check."""
    return _one(r"^(X\S+\s+\S+\s+)SEL2(\s)", r"\1VSS\2", text, "a device gate on SEL2")


def wldrv_vg_on_vss(text: str) -> str:
    """Deliberate test bug: gd_wldrv_1's common-gate NMOS (gate VG) gets its gate on VSS: it never
    conducts. Caught by: the wordline bench check."""
    return _one(r"^(X\S+\s+\S+\s+)VG(\s+\S+\s+\S+\s+sg13_lv_nmos)", r"\1VSS\2", text, "the VG gate", re.M | re.I)


def swap_latch_inputs(text: str) -> str:
    """Deliberate test bug: DOT and REF swapped on the gates of gd_rclk's latch input pair (MPD,
    MPR). Caught by: the restorer check on the selected and the deselected row."""
    text = _one(r"^(MPD\s+X1\s+)DOT(\s)", r"\1@REF@\2", text, "MPD on DOT")
    text = _one(r"^(MPR\s+X2\s+)REF(\s)", r"\1DOT\2", text, "MPR on REF")
    return text.replace("@REF@", "REF")


def restorer_vg_on_vss(text: str) -> str:
    """Deliberate test bug: the clocked driver's common-gate NMOS (gate VG, source DOT) gets its
    gate on VSS. Caught by: the restorer check."""
    return _one(r"^(X\S+\s+\S+\s+)VG(\s+DOT\s+VSS\s+sg13_lv_nmos)", r"\1VSS\2", text, "the common-gate device")


def drop_precharge(text: str) -> str:
    """Deliberate test bug: the clocked driver's MPRE (PMOS, gate SE, source VDD) removed. Caught
    by: the restorer check."""
    return _one(r"^X\S+\s+\S+\s+SE\s+VDD\s+VDD\s+sg13_lv_pmos[^\n]*\n", "", text, "the precharge device")


def wrapper_pin_on(cell: str, a: str, b: str, swap: bool = False) -> Edit:
    """Deliberate test bug: in pexwrap's wrapper line (Xpex) of `cell`, the extraction's pin a tied
    to net b (swap: a and b exchanged). Caught by: gd_wldrvclkh_0 VG on VSS, the bench check
    (no access fires, test_38); gd_senseamp DL <-> REF, the characterization's polarity refusal
    (test_42)."""
    def edit(text: str) -> str:
        lines = text.splitlines()
        idx = [k for k, ln in enumerate(lines) if ln.startswith("Xpex ")]
        if len(idx) != 1 or a not in lines[idx[0]].split():
            raise AssertionError(f"deliberate test bug: no Xpex line with {a} in {cell}'s wrapper")
        k = idx[0]
        if swap:
            lines[k] = " ".join({a: b, b: a}.get(x, x) for x in lines[k].split())
        else:
            lines[k] = " ".join(b if x == a else x for x in lines[k].split())
        return "\n".join(lines) + "\n"
    return _named(f"{cell}_{a}_{'swap' if swap else 'on'}_{b}", edit)


def extra_cap(cell: str, node: str, ff: float) -> Edit:
    """Deliberate test bug: ff fF more on an inner node of the extracted netlist (node as kpex
    spells it). Caught by: the energy tables of the characterization (test_42)."""
    return _named(f"extra_cap_{ff:g}f", lambda text: _one(
        rf"^\.SUBCKT {cell}_pex .*$", lambda m: f"{m.group(0)}\nCdmg {node} VSS {ff}f", text, f"{cell}_pex"))


def swap_dl_ref(text: str) -> str:
    """Deliberate test bug: the sense amp's DL and REF pins swapped (the comparator's inputs
    crossed). Caught by: the column read (the decision inverted)."""
    return _one(r"^(\.SUBCKT\s+gd_senseamp\s+)DL\s+REF\b", r"\1REF DL", text, "gd_senseamp DL REF", re.M | re.I)
