"""Damaged copies: each fault must be caught by the check named for it."""
from guidedot import tech as t
from guidedot.cells import menand, nand4_cmos as nand4
from guidedot.cells import rombit
from guidedot.devices import npn13g2_ports
from guidedot.signoff.kit import lvs

from conftest import CDL
from damage import NAND4_PAD_A_GROWN, STD_NAND4_TIE_GAP, Damaged
from drc_batch import batch_drc  # noqa: F401  (a fixture: the tests' layouts in one kit run)


def _lvs(path, cell, tmp_path, cdl=None, deep=False):
    return lvs(path, cdl or CDL / f"{cell}.cdl", cell, tmp_path / "lvs", deep)


def test_spacing_below_rule_fails_drc(batch_drc):
    """Deliberate test bug: input A's Metal1 pad in a copy of gd_nand4_cmos grown 0.06 um to the
    right (NAND4_PAD_A_GROWN); the kit DRC must flag M1.b on it (the shared gallery of
    tests/drc_batch.py)."""
    r = batch_drc[NAND4_PAD_A_GROWN]
    assert "M1.b" in r.violations, r.violations


def test_only_contact_of_a_node_removed_fails_lvs(gds, tmp_path):
    """Deliberate test bug: the source contact (a node's only contact) removed from a copy of
    gd_rombit_via; the kit LVS must not match."""
    bad = Damaged(gds / "gd_rombit_via.gds").remove(t.CONT, rombit.CNT_X, rombit.SRC_Y).write(tmp_path / "d.gds")
    assert not _lvs(bad, "gd_rombit_via", tmp_path).matched


def test_swapped_inputs_of_nand4_fail_lvs(gds, tmp_path):
    """Deliberate test bug: labels A and D swapped in a copy of gd_nand4_cmos; the kit LVS must not
    match."""
    bad = Damaged(gds / "gd_nand4_cmos.gds").swap_labels("A", "D").write(tmp_path / "d.gds")
    assert not _lvs(bad, "gd_nand4_cmos", tmp_path).matched


def test_inner_node_cut_fails_lvs(gds, tmp_path):
    """Deliberate test bug: the output bar between the PMOS drains cut in a copy of gd_nand4_cmos;
    the kit LVS must not match."""
    x = nand4._col(3)  # the output bar between the PMOS drains of columns 2 and 4
    bad = Damaged(gds / "gd_nand4_cmos.gds").cut(t.METAL1, x - 0.1, nand4.BAR_Y0 - 0.01, x + 0.1,
                                                  nand4.BAR_Y1 + 0.01).write(tmp_path / "d.gds")
    assert not _lvs(bad, "gd_nand4_cmos", tmp_path).matched


def test_rom_via_removed_fails_lvs(gds, tmp_path):
    """Deliberate test bug: the programming Via1 removed from a copy of gd_rombit_via; the kit LVS
    must not match."""
    bad = Damaged(gds / "gd_rombit_via.gds").remove(t.VIA1, t.BL_X, rombit.DRN_Y).write(tmp_path / "d.gds")
    assert not _lvs(bad, "gd_rombit_via", tmp_path).matched


def test_blank_bit_is_not_a_via_bit(gds, tmp_path):
    """Deliberate test bug: gd_rombit_blank renamed gd_rombit_via in a copy. The two variants differ
    by the via alone, and LVS tells them apart."""
    blank = Damaged(gds / "gd_rombit_blank.gds").rename_top("gd_rombit_via").write(tmp_path / "b.gds")
    assert not _lvs(blank, "gd_rombit_via", tmp_path).matched


def test_wordline_cut_in_tap_fails_array_lvs(abut, tmp_path):
    """Deliberate test bug: the Metal3 wordline cut inside gd_tap in a copy of gd_abut_lvs; the
    array's deep LVS must not match."""
    y = t.WL_Y
    bad = Damaged(abut / "gd_abut_lvs.gds", "gd_tap").cut(t.METAL3, 0.05, y - 0.2, 0.25, y + 0.2) \
        .write(tmp_path / "d.gds")
    assert not _lvs(bad, "gd_abut_lvs", tmp_path, cdl=abut / "gd_abut_lvs.cdl", deep=True).matched


def test_dotted_emitter_off_the_dot_fails_lvs(gds, tmp_path):
    """Deliberate test bug: in a copy of gd_menand4_n1 one follower's emitter loses its Via2 to the
    dot: one address term is lost, and the kit LVS must not match."""
    left = npn13g2_ports(1).bbox[0]
    x = menand.CMOS_W + menand.NPN_GAP - left
    bad = Damaged(gds / "gd_menand4_n1.gds").remove(t.VIA2, x, menand.DOT_Y).write(tmp_path / "d.gds")
    assert not _lvs(bad, "gd_menand4_n1", tmp_path).matched


def test_clamp_diode_cut_fails_lvs(gds, tmp_path):
    """Deliberate test bug: the Metal3 that joins the clamp's reference diode to VCL cut in a copy
    of gd_clamp; the kit LVS must not match."""
    from guidedot.cells import clamp

    x = clamp.anode_x()
    bad = Damaged(gds / "gd_clamp.gds").cut(t.METAL3, x - 0.2, 1.2, x + 0.2, 1.5).write(tmp_path / "d.gds")
    assert not _lvs(bad, "gd_clamp", tmp_path).matched


def test_dot_cut_between_slice_and_driver_fails_array_lvs(abut, tmp_path):
    """Deliberate test bug: the dot's Metal3 cut in gd_wldrv_2 next to the ME slice, in a copy of
    gd_abut_me_lvs: the driver sees no dot."""
    bad = Damaged(abut / "gd_abut_me_lvs.gds", "gd_wldrv_2").cut(t.METAL3, 0.05, menand.DOT_Y - 0.25, 0.25,
                                                                 menand.DOT_Y + 0.25).write(tmp_path / "d.gds")
    assert not _lvs(bad, "gd_abut_me_lvs", tmp_path, cdl=abut / "gd_abut_me_lvs.cdl", deep=True).matched


def test_tie_gap_beside_a_kit_cell_fails_drc(batch_drc):
    """Deliberate test bug: a copy of gd_nand4_cmos among kit cells (gd_abut_std_nand4) with its VDD
    (NWell) tie stopped 0.09 um short of its left edge again (as it was drawn before the stdcell
    abutment, STD_NAND4_TIE_GAP): clean alone, but the kit cell's tie beside it breaks Act.b; the
    island as drawn has no Act.b. (The VSS ties are not used: the kit row under the cell shares
    that rail and fills a gap.) Both in the shared gallery of tests/drc_batch.py."""
    assert "Act.b" not in batch_drc[STD_NAND4_TIE_GAP.top].violations
    assert "Act.b" in batch_drc[STD_NAND4_TIE_GAP].violations
