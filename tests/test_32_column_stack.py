"""Column stack with the read path: gd_abut_colsa.

gd_outlatch | gd_senseamp | gd_colmux4 | gd_precharge | gd_edge_col | bits | gd_edge_col, two
muxes wide (guidedot.signoff.abutment.colsa_grid). The sense amp's Q / QB meet the latch's S / R,
and the amps' SAE / REF lines each other, by abutment; the NMOS mux's DL exit (Metal2, off the
sense amp's DL spine) is joined to the spine by a short Metal5 route drawn in the array cell.
(a) kit DRC of the stack (the sense amp's top VSS strap stack clears the mux's BL3);
(b) kit LVS (deep) against the netlist tile.tile_netlist writes, every port labelled;
(c) damaged copies: DL cut between mux and sense amp, and Q cut between sense amp and latch,
    must fail LVS.
"""
from __future__ import annotations

import re

import pytest

from guidedot import tech as t
from guidedot.signoff.abutment import DL_MUX_Y, colsa_grid, colsa_labels
from guidedot.cells import senseamp as sa
from guidedot.signoff.kit import drc, lvs

from conftest import ABUT
from damage import Damaged

TOP = "gd_abut_colsa"


@pytest.fixture(scope="module")
def colsa():
    gds, cdl = ABUT / f"{TOP}.gds", ABUT / f"{TOP}.cdl"
    assert gds.is_file() and cdl.is_file(), "run `make abut`"
    return gds, cdl


def test_every_port_labelled(colsa):
    _, cdl = colsa
    ports = re.search(rf"^\.SUBCKT {TOP} (.*)$", cdl.read_text(), re.M).group(1).split()
    labels = [lb[0] for lb in colsa_labels(colsa_grid())]
    assert sorted(ports) == sorted(labels) and len(set(labels)) == len(labels)
    assert not any(p.startswith("DL") for p in ports)   # DL is inside: mux -> sense amp
    assert {"DOUT0", "DOUT1", "REF", "SAE"} <= set(ports)   # one SAE / REF line for the row


def test_drc(colsa, tmp_path):
    r = drc(colsa[0], TOP, tmp_path)
    assert r.clean, r.violations


def test_lvs(colsa, tmp_path):
    r = lvs(colsa[0], colsa[1], TOP, tmp_path, deep=True)
    assert r.matched, r.log.read_text()[-2000:]


def test_dl_cut_between_mux_and_senseamp_fails_lvs(colsa, tmp_path):
    """Deliberate test bug: the drawn Metal5 DL route of mux 0 cut in a copy of the stack where it
    comes down onto the sense amp's spine: the mux's DL and the sense amp's input become two nets."""
    x, y = sa.DL_X, 2 * sa.H + DL_MUX_Y / 2
    bad = Damaged(colsa[0]).cut(t.METAL5, x - 0.3, y - 0.1, x + 0.3, y + 0.1).write(tmp_path / "d.gds")
    assert not lvs(bad, colsa[1], TOP, tmp_path / "lvs", deep=True).matched


def test_q_cut_between_senseamp_and_latch_fails_lvs(colsa, tmp_path):
    """Deliberate test bug: the Metal5 Q spine of column 0 cut in a copy of the stack, in the sense
    amp just above the latch's top edge."""
    x, y = sa.Q_X, sa.H
    bad = Damaged(colsa[0]).flatten_at(x, y + 0.5).cut(t.METAL5, x - 0.3, y, x + 0.3, y + 0.3) \
        .write(tmp_path / "d.gds")
    assert not lvs(bad, colsa[1], TOP, tmp_path / "lvs", deep=True).matched
