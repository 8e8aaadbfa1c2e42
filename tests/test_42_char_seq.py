"""Characterization of gd_senseamp and gd_outlatch (guidedot/views/char_seq.py): the committed
library's tables against an independent re-simulation (sim/sa_tran.sp, the periphery bench), its
setup criterion against runs either side of it, a sense amp with DL and REF swapped caught, and
OpenSTA reading a library of just these groups. The committed groups are read back
(char_seq.from_group); tests/test_41_liberty.py checks they are what `make lib` makes today."""
from __future__ import annotations

import re
from pathlib import Path
import subprocess

import numpy as np
import pytest
from liberty.parser import parse_liberty

from guidedot.views import char_seq as cs
from guidedot.bench.spice import CORNERS, run_deck, template

from conftest import ROOT, pex_netlist
from faults import damaged
from faults.netlists import extra_cap, wrapper_pin_on

CORNER = "typ_1p20V_25C"


@pytest.fixture(scope="module")
def nets():
    return {c: pex_netlist(c) for c in cs.SEQ_CELLS}


def _committed(cell: str) -> cs.SeqChar:
    lib = parse_liberty((ROOT / "views" / "lib" / f"guidedot_{CORNER}.lib").read_text())
    return cs.from_group(lib.get_group("cell", cell), CORNER)


@pytest.fixture(scope="module")
def sa():
    return _committed("gd_senseamp")


@pytest.fixture(scope="module")
def ol():
    return _committed("gd_outlatch")


def _bilinear(x: tuple, y: tuple, z: np.ndarray, xi: float, yi: float) -> float:
    """Table lookup as an STA tool does it inside the table (bilinear)."""
    i = int(np.clip(np.searchsorted(x, xi) - 1, 0, len(x) - 2))
    j = int(np.clip(np.searchsorted(y, yi) - 1, 0, len(y) - 2))
    u = (xi - x[i]) / (x[i + 1] - x[i])
    v = (yi - y[j]) / (y[j + 1] - y[j])
    return float((1 - u) * (1 - v) * z[i, j] + u * (1 - v) * z[i + 1, j] + (1 - u) * v * z[i, j + 1]
                 + u * v * z[i + 1, j + 1])


def _resim_clk_to_q(nets, slew_ns: float, load_pf: float) -> float:
    """SAE rising -> Q (DL low) in the periphery bench sim/sa_tran.sp: another deck, DC DL, its own
    measurement (SAE 50 % to Q + QB crossing VDD / 2); its SAE edge is 0-100 %, so slew / 0.6."""
    sc, vdd = cs.LIB_CORNERS[CORNER]
    c = CORNERS[sc]
    edge = slew_ns * 1e-9 / 0.6
    deck = template("sa_tran.sp", title=f"resim {slew_ns} ns {load_pf} pF", libs=c.lib_lines(), temp=c.temp,
                    vdd=vdd, dl=vdd - cs.BL_SWING, ref=vdd - cs.BL_SWING / 2, t_on=1e-9 - edge / 2,
                    t_on_e=1e-9 + edge / 2, cload=f"{load_pf}p", tstop=2.5e-9, t_pre=0.5e-9, vhalf=vdd / 2)
    r = run_deck(f"t42_resim_{slew_ns:g}_{load_pf:g}", deck, cells=["gd_senseamp"], netlists=nets,
                 need=["t_res", "q_end", "qb_end"])
    assert r["q_end"] > 0.9 * vdd and r["qb_end"] < 0.1 * vdd, r.values
    return r["t_res"] * 1e9


@pytest.mark.parametrize("slew, load", [(0.05, 0.004), (0.075, 0.003)], ids=["table", "interpolated"])
def test_clk_to_q_matches_resim(sa, nets, slew, load):
    """Deliberate test bug beside the check: the clock-to-Q table halved must miss the re-simulation
    that the committed table meets within 10 %."""
    lib = _bilinear(cs.SA_SLEWS, cs.SA_LOADS, sa.tables["q_cell_rise"], slew, load)
    sim = _resim_clk_to_q(nets, slew, load)
    assert abs(lib - sim) <= 0.1 * sim, (lib, sim)
    assert abs(lib / 2 - sim) > 0.1 * sim, "a halved table would pass too: the check is blind"


def test_tables_are_physical(sa, ol):
    for t in list(sa.tables.values()) + list(ol.tables.values()):
        assert np.all(t > 0) and np.all(np.diff(t, axis=1) > 0), t    # more load, more delay
    assert all(0 < v < 1.0 for v in sa.constraints.values() if v > 0)
    assert 1e-4 < sa.cap["sae"][0] < 0.05 and 1e-4 < ol.cap["s"][0] < 0.02


@pytest.mark.parametrize("kind", ["setup_fall", "hold_rise"])
def test_constraint_criterion_separates(sa, nets, kind):
    """A DL edge a little inside the constraint passes; one well outside fails (Q wrong or late)."""
    dl_slew, sae_slew = 0.2, 0.1
    d = sa.constraints[(kind, dl_slew, sae_slew)] * 1e-9
    cands = [d + 10e-12, d - 80e-12]
    r = run_deck(**cs.sa_constraint_job(CORNER, kind, dl_slew, sae_slew, cands, "t42", nets))
    ok = cs.sa_constraint_passed(CORNER)
    assert ok(r, "g0", 0), (kind, d, r.values)
    assert not ok(r, "g0", 1), (kind, d, r.values)


def test_swapped_dl_ref_is_caught(nets, tmp_path):
    """Deliberate test bug: DL and REF swapped where the wrapper feeds the extracted sense amp, in a
    copy (wrapper_pin_on): the characterization must refuse (Q polarity), not write tables of an
    inverted cell."""
    bad = damaged("gd_senseamp", wrapper_pin_on("gd_senseamp", "DL", "REF", swap=True), tmp_path, nets)
    with pytest.raises(cs.CharError, match="polarity"):
        cs.characterize("gd_senseamp", CORNER, bad)


def test_opensta_reads_the_groups(sa, ol, tmp_path):
    """Deliberate test bug: a copy of the groups' library without its table templates must not read
    cleanly; as written, OpenSTA reads it and times a path through both cells."""
    sc, vdd = cs.LIB_CORNERS[CORNER]
    lib = "\n".join([
        f"library (t42_{CORNER}) {{",
        "  delay_model : table_lookup;", '  time_unit : "1ns";', '  voltage_unit : "1V";',
        '  current_unit : "1uA";', '  leakage_power_unit : "1pW";', "  capacitive_load_unit (1, pf);",
        *(f"  {k} : {v};" for k, v in (("input_threshold_pct_rise", 50), ("input_threshold_pct_fall", 50),
                                        ("output_threshold_pct_rise", 50), ("output_threshold_pct_fall", 50),
                                        ("slew_lower_threshold_pct_rise", 20), ("slew_lower_threshold_pct_fall", 20),
                                        ("slew_upper_threshold_pct_rise", 80), ("slew_upper_threshold_pct_fall", 80),
                                        ("nom_voltage", vdd), ("nom_temperature", CORNERS[sc].temp))),
        f"  voltage_map (VDD, {vdd});", "  voltage_map (VSS, 0);",
        *(str(t) for t in cs.templates()),
        str(cs.group_from(sa)), str(cs.group_from(ol)), "}"]) + "\n"
    path = tmp_path / "seq.lib"
    path.write_text(lib)
    parse_liberty(lib)
    # a path through both: SAE -> sense amp Q/QB -> latch -> DOUT (clock-to-Q, then the latch arc)
    (tmp_path / "top.v").write_text(
        "module top (sae, dl, ref, dout);\n  input sae, dl, ref;\n  output dout;\n  wire q, qb;\n"
        "  gd_senseamp sa (.DL(dl), .REF(ref), .SAE(sae), .Q(q), .QB(qb));\n"
        "  gd_outlatch ol (.S(q), .R(qb), .DOUT(dout));\nendmodule\n")
    tcl = tmp_path / "read.tcl"
    tcl.write_text(f"read_liberty {path}\n"
                   f"foreach c {{gd_senseamp gd_outlatch}} {{ puts \"cell $c [get_full_name [get_lib_cells t42_{CORNER}/$c]]\"\n"
                   f"  report_lib_cell t42_{CORNER}/$c }}\n"
                   f"read_verilog {tmp_path / 'top.v'}\nlink_design top\n"
                   "create_clock -name sae -period 5 [get_ports sae]\nset_input_transition 0.1 [get_ports sae]\n"
                   "set_input_transition 0.2 [get_ports dl]\nset_input_delay 1 -clock sae [get_ports dl]\n"
                   "set_output_delay 0 -clock sae [get_ports dout]\nset_load 0.003 [get_ports dout]\n"
                   "report_checks -to [get_ports dout]\nreport_checks -to [get_pins sa/DL]\n"
                   "report_checks -path_delay min -to [get_pins sa/DL]\nexit\n")
    p = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(tcl)], capture_output=True, text=True)
    out = p.stdout + p.stderr
    assert p.returncode == 0, out
    assert "Error" not in out and "Warning" not in out and "No paths" not in out, out
    for c in cs.SEQ_CELLS:
        assert f"cell {c} t42_{CORNER}/{c}" in out, out
    assert "ol/DOUT (gd_outlatch)" in out and "library setup time" in out and "library hold time" in out, out
    # damaged copy: the same library without the table templates must not read cleanly
    bad = tmp_path / "bad.lib"
    bad.write_text(lib.replace(str(cs.templates()[0]), ""))
    (tmp_path / "bad.tcl").write_text(f"read_liberty {bad}\nexit\n")
    p = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(tmp_path / "bad.tcl")], capture_output=True,
                       text=True)
    assert p.returncode != 0 or "Error" in p.stdout + p.stderr or "Warning" in p.stdout + p.stderr


# --- internal energy --------------------------------------------------------------------------
ENERGY = {"gd_senseamp": ("q_rise_power", "q_fall_power", "qb_rise_power", "qb_fall_power"),
          "gd_outlatch": ("s_rise_power", "r_fall_power")}


def _energy_faults(tables: dict[str, np.ndarray]) -> list[str]:
    """Positive everywhere; more load costs more at the fastest input transition and, on every
    row, at the heaviest load than at the lightest (between neighbouring light loads a slower
    input may save a little crossover current, so not strictly monotone on every row)."""
    bad = []
    for name, t in tables.items():
        if not np.all(t > 0):
            bad.append(f"{name}: not positive")
        if not np.all(np.diff(t[0]) > 0):
            bad.append(f"{name}: fastest row not increasing with load {t[0]}")
        if not np.all(t[:, -1] > t[:, 0]):
            bad.append(f"{name}: heaviest load not above lightest")
    return bad


def test_energy_is_physical(sa, ol):
    """Deliberate test bug: a copy of a rising energy table with the load's C * VDD^2 taken off once
    more must be seen; the committed tables are physical."""
    for ch in (sa, ol):
        tables = {k: ch.energy[k] for k in ENERGY[ch.cell]}
        assert not _energy_faults(tables), _energy_faults(tables)
    # blind check: the load's C * VDD^2 taken off a rising table once more must be seen
    _, vdd = cs.LIB_CORNERS[CORNER]
    twice = sa.energy["q_rise_power"] - np.array(cs.SA_LOADS)[None, :] * vdd * vdd
    assert _energy_faults({"q_rise_power": twice})


def _inverter_input(netlist: Path, cell: str, out: str) -> str:
    """The gate net (as kpex spells it) of the NMOS whose drain or source is the pin `out`: the
    input of the inverter driving it. Found by connectivity, since kpex numbers the inner nets
    anew whenever the layout changes."""
    text = netlist.read_text().replace("\n+", " ")
    body = re.search(rf"^\.SUBCKT {cell}_pex .*?^\.ENDS", text, re.M | re.S | re.I).group(0)
    gates = {ln.split()[2] for ln in body.splitlines()
             if "sg13_lv_nmos" in ln and out in ln.split()[1:4:2]}
    assert len(gates) == 1, (cell, out, gates)
    return gates.pop()


@pytest.mark.parametrize("cell, out, table", [("gd_senseamp", "Q", "q_fall_power"),
                                              ("gd_outlatch", "DOUT", "r_fall_power")],
                         ids=["sa_q_driver_gate", "ol_qib"])
def test_internal_cap_costs_energy(sa, ol, nets, cell, out, table, tmp_path):
    """Deliberate test bug: 5 fF more, in a copy of the kpex netlist (extra_cap), on the node the
    edge recharges (sense amp: Q's inverter input, charged on the precharge; latch: QIB, DOUT's
    inverter input, charged on the reset) must cost >= half of C * VDD^2 more, everywhere."""
    _, vdd = cs.LIB_CORNERS[CORNER]
    c_ff = 5.0
    bad = damaged(cell, extra_cap(cell, _inverter_input(nets[cell], cell, out), c_ff), tmp_path, nets)
    if cell == "gd_senseamp":
        clean, loaded = sa.energy[table], cs.sa_energy(CORNER, cs._ok(cs._run_all(
            cs.sa_delay_jobs(CORNER, bad), 2)))[table]
    else:
        clean, loaded = ol.energy[table], cs.ol_energy(CORNER, cs._ok(cs._run_all(
            [cs.ol_delay_job(CORNER, bad)], 1)))[table]
    more = loaded - clean
    assert np.all(more > 0.5 * c_ff * 1e-3 * vdd * vdd), (cell, more)
