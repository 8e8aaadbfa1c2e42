# Deliberate test bugs: the index

A deliberate test bug is a fault a test plants on purpose to show that a check catches what it
exists for: a damaged copy of a layout, netlist, deck, model or view, a garbled report, log or
waveform, a bad input file, a stand-in tool, bench or environment. None lives in guidedot/: each is
applied to a copy (in the test's own folder, or in memory), never to the design as built. The faults
come from tests/damage.py (layouts), tests/faults/*.py (netlists, decks, models), tests/cases/bad/
(input files) or the test itself (its docstring says which).

One row per test function whose docstring says "deliberate test bug" (a parametrized function
once); two rows are the controls of such faults, an undamaged copy that must pass.
tests/test_00_project.py::test_every_deliberate_test_bug_is_labelled_and_indexed checks that this
table and those docstrings agree.

| test | deliberate test bug | check that catches it |
|---|---|---|
| `tests/test_00_project.py::test_python_other_than_312_is_not_taken` | PY312 naming a 3.11 or 3.13 | Makefile's PYTHON312: passed over, empty |
| `tests/test_00_project.py::test_no_python312_stops_with_one_clear_line` | a PATH without Python 3.12 | `make venv`: one error line, nothing created |
| `tests/test_00_project.py::test_ci_fails_a_run_that_writes_into_home` | a stand-in `make test` writing into HOME | .ci/run: fails, naming the file |
| `tests/test_00_project.py::test_ci_fails_a_run_whose_home_cannot_be_searched` | HOME removed by the run | .ci/run: fails, cannot search HOME |
| `tests/test_00_project.py::test_an_empty_parameter_list_fails_the_run` | a parametrize list that came out empty | pytest settings: the run fails at collection |
| `tests/test_00_project.py::test_a_cell_list_that_fails_checks_nothing_and_fails` | a stand-in Python whose cell listing fails or is empty; a CDL folder without devices (drc, lvs, pex) | make drc / lvs / pex: fails naming why |
| `tests/test_00_project.py::test_an_unbuilt_part_left_out_of_the_list_is_caught` | copies of reports/unmet.md with an unbuilt part's row cut, its 'not built' gone, or the row twice | unbuilt_missing: names the part |
| `tests/test_00_project.py::test_missing_machine_tool_named` | a PATH without ngspice, openroad or klayout | `make tools`: fails naming the tool |
| `tests/test_00_project.py::test_missing_kit_named` | PDK_ROOT pointing at no kit | `make tools`: fails naming the kit |
| `tests/test_00_project.py::test_kit_python_without_klayout_named` | the kit's Python set to /usr/bin/python3 | `make tools`: fails if it cannot import klayout |
| `tests/test_00_project.py::test_clock_limit_is_caught` | a line giving a run a wall-clock limit (seven forms) | clock_limits: names the line |
| `tests/test_00_project.py::test_import_circle_is_caught` | a package whose modules import each other inside functions | circles: names the pair |
| `tests/test_00_project.py::test_unlabelled_or_unindexed_deliberate_test_bug_is_caught` | planting tests without the label, an index row naming no test, a second table, a wrong head, a row twice (in text) | deliberate_bug_problems: names each |
| `tests/test_02_drc.py::test_a_second_run_into_the_same_folder_gives_its_own_verdict` | a copy of gd_nand4_cmos with input A's Metal1 pad grown (damage.NAND4_PAD_A_GROWN), run into a folder holding the leaf gallery's earlier (clean) run | kit DRC into a used folder: its own M1.b, the earlier report gone |
| `tests/test_02_drc.py::test_empty_layout_is_refused` | a top cell without shapes; a file that is no layout | drc: ToolDidNotRun before the kit runs |
| `tests/test_02_drc.py::test_garbled_drc_run_is_not_a_verdict` | a real DRC run's report or log garbled (ten garbles; the leaf gallery's run and test_02's lone run) | drc_report: ToolDidNotRun, no verdict |
| `tests/test_02_drc.py::test_crashed_tool_is_run_again_then_not_a_verdict` | stand-in tools printing KLayout's crash lines | kit._run: reruns, then ToolDidNotRun |
| `tests/test_02_drc.py::test_gallery_fault_found_as_alone` | input A's Metal1 pad grown in a copy of gd_nand4_cmos (damage.NAND4_PAD_A_GROWN), in the tests' shared gallery | DRC gallery: the lone run's M1.b markers, neighbours clean |
| `tests/test_02_drc.py::test_gallery_too_close_sees_across_cells` | a gallery built with a 0.1 um gap (damage.PAIR_TOO_CLOSE) | kit DRC (shared gallery): not clean |
| `tests/test_03_lvs.py::test_leaf_fault_fails_the_make_rule` | LEAF_FAULTS: a device 5 nm off, two ports swapped, in a copy of a CDL | `make lvs` rule: fails, compare differed |
| `tests/test_03_lvs.py::test_undamaged_copy_passes_the_make_rule` | none: the control, an undamaged copy of each faulted CDL | `make lvs` rule: passes |
| `tests/test_03_lvs.py::test_pin_order_of_a_lef_and_a_verilog_view` | order views written wrong (another MACRO, no ports, plain text, unclosed list) | view_pin_order: PinOrderError |
| `tests/test_03_lvs.py::test_a_second_run_into_the_same_folders_gives_its_own_verdict` | MN1 5 nm wider in a copy of gd_nand4_cmos's CDL | kit LVS into one folder: differs, then matches |
| `tests/test_03_lvs.py::test_a_view_with_other_pins_is_refused` | a pin order with a pin missing, extra or twice | order_wrapper: PinOrderError, no wrapper |
| `tests/test_03_lvs.py::test_garbled_lvs_run_is_not_a_verdict` | a real LVS run's folder garbled (nine garbles, match and differ) | lvs_report: ToolDidNotRun, no verdict |
| `tests/test_03_lvs.py::test_lvs_without_its_netlist_or_layout_is_an_error` | a CDL that does not exist; a layout without shapes | lvs: ToolDidNotRun |
| `tests/test_04_kit_xor.py::test_a_renamed_kit_cell_is_found` | sg13g2_nand4_1 copied and renamed gd_fake_nand4 | kit XOR copies(): names the kit cell |
| `tests/test_05_damaged_copies.py::test_spacing_below_rule_fails_drc` | input A's Metal1 pad grown 0.06 um in a copy of gd_nand4_cmos (damage.NAND4_PAD_A_GROWN) | kit DRC (shared gallery): M1.b |
| `tests/test_05_damaged_copies.py::test_only_contact_of_a_node_removed_fails_lvs` | gd_rombit_via's source contact removed | kit LVS: no match |
| `tests/test_05_damaged_copies.py::test_swapped_inputs_of_nand4_fail_lvs` | labels A and D swapped in gd_nand4_cmos | kit LVS: no match |
| `tests/test_05_damaged_copies.py::test_inner_node_cut_fails_lvs` | gd_nand4_cmos's output bar cut | kit LVS: no match |
| `tests/test_05_damaged_copies.py::test_rom_via_removed_fails_lvs` | gd_rombit_via's programming Via1 removed | kit LVS: no match |
| `tests/test_05_damaged_copies.py::test_blank_bit_is_not_a_via_bit` | gd_rombit_blank renamed gd_rombit_via | kit LVS against the via bit's CDL: no match |
| `tests/test_05_damaged_copies.py::test_wordline_cut_in_tap_fails_array_lvs` | the Metal3 wordline cut inside gd_tap in gd_abut_lvs | deep LVS of the array: no match |
| `tests/test_05_damaged_copies.py::test_dotted_emitter_off_the_dot_fails_lvs` | a follower's emitter Via2 removed in gd_menand4_n1 | kit LVS: no match |
| `tests/test_05_damaged_copies.py::test_clamp_diode_cut_fails_lvs` | gd_clamp's diode-to-VCL Metal3 cut | kit LVS: no match |
| `tests/test_05_damaged_copies.py::test_dot_cut_between_slice_and_driver_fails_array_lvs` | the dot's Metal3 cut in gd_wldrv_2 in gd_abut_me_lvs | deep LVS of the array: no match |
| `tests/test_05_damaged_copies.py::test_tie_gap_beside_a_kit_cell_fails_drc` | gd_nand4_cmos's VDD tie 0.09 um short of its edge, among kit cells (damage.STD_NAND4_TIE_GAP) | kit DRC (shared gallery): Act.b |
| `tests/test_06_half_bits.py::test_damaged_bit_without_its_via_fails_lvs` | gd_rombit2_via's programming Via1 removed | kit LVS: no match |
| `tests/test_06_half_bits.py::test_damaged_tap_with_straps_too_close_fails_drc` | gd_tap2's VSS strap widened 0.1 um (damage.TAP2_STRAPS_CLOSE) | kit DRC (shared gallery): M4.b |
| `tests/test_06_half_bits.py::test_damaged_blank_with_a_second_difference_is_caught` | gd_rombit2_blank without its source contact | rom_via_problems: Cont differs |
| `tests/test_06_half_bits.py::test_damaged_cell_with_a_tie_gap_is_not_the_row_frame` | the NWell tie 0.09 short of the edge (gd_edge_row2, gd_tap2) | frame_diff: Activ differs |
| `tests/test_06_half_bits.py::test_patch_grid_is_the_intent` | the patch grid with an upper half row unmirrored | grid_problems: names the row |
| `tests/test_06_half_bits.py::test_damaged_patch_with_one_rom_via_removed_fails_lvs` | a programmed bit of gd_abut_half made blank (R0 and MX row) | deep LVS: no match |
| `tests/test_06_half_bits.py::test_damaged_patch_with_a_tie_gap_fails_drc` | gd_tap2's NWell tie 0.09 short, alone and in gd_abut_half (damage.TAP2_TIE_GAP, HALF_TIE_GAP_IN_PATCH) | kit DRC (shared gallery): clean alone, Act.b in the patch |
| `tests/test_06_half_bits.py::test_damaged_mix_with_half_rows_off_by_one_fails_drc` | the half-row block of gd_abut_half_mix moved up a half row (damage.HALF_MIX_SHIFTED) | kit DRC (shared gallery): NW.d and pSD.c |
| `tests/test_06_half_bits.py::test_damaged_column_with_the_selected_bit_blank_is_caught` | the selected bit blank in the bench's column (blank_sel) | read_problems: the bitline stays up |
| `tests/test_07_areg.py::test_a_run_without_an_edge_has_no_timing` | a function run's values with one clock-to-output left out | edges(): SpiceError |
| `tests/test_07_areg.py::test_slave_feedback_cut_fails_lvs` | gd_areg's slave feedback wires cut (Metal1) | kit LVS: no match |
| `tests/test_07_areg.py::test_slave_feedback_cut_fails_retention` | cut_slave_feedback in a copy of gd_areg's netlist | retention check: slave samples fail |
| `tests/test_07_areg.py::test_d_clk_swapped_fails_function` | swap_d_clk in a copy of gd_areg's netlist | function check fails; setup bisection and leakage states refuse |
| `tests/test_07_areg.py::test_weak_drivers_fail_the_edge_check` | weaken_drivers: three fingers of each output driver removed | edge check: four edges too slow |
| `tests/test_07_areg.py::test_metal3_shape_is_caught` | a Metal3 shape in a copy of gd_areg | metal_problems: Metal3 |
| `tests/test_07_areg.py::test_cut_back_pin_is_caught` | gd_areg's D pin Metal2 cut back | pin_problems: no Via2 landing on a track |
| `tests/test_07_areg.py::test_tie_short_of_the_edge_fails_abutted_drc` | gd_areg's VDD tie 0.09 um short of its edge (kit and row neighbours; damage.AREG_TIE_GAP, STD_AREG_TIE_GAP, ROWS_AREG_TIE_GAP) | kit DRC (shared gallery): clean alone, Act.b abutted |
| `tests/test_07_areg.py::test_function_check_refuses_a_run_with_samples_missing` | a run's values with one sample's Q or QB missing; no samples | function_errors: ValueError naming the sample |
| `tests/test_08_ctrl.py::test_timer_reset_pad_via_removed_fails_lvs` | gd_timer's RSTB pad Via1 removed | kit LVS: no match |
| `tests/test_08_ctrl.py::test_colsel_decode_swapped_fails_lvs` | labels A0T and A0C swapped in gd_colsel | kit LVS: no match |
| `tests/test_08_ctrl.py::test_rowctl_win_bar_cut_fails_lvs` | gd_rowctl's WIN Metal2 bar cut | kit LVS: no match |
| `tests/test_08_ctrl.py::test_upper_final_stage_cut_off_fails_lvs` | the upper final-stage pad's Via1 removed (gd_pchdrv, gd_saedrv) | kit LVS: no match |
| `tests/test_08_ctrl.py::test_iref_riser_cut_fails_lvs` | gd_iref's Metal2 riser to the resistor cut | kit LVS: no match |
| `tests/test_08_ctrl.py::test_min_clk_high_needs_a_bracket` | stand-in timers whose edge lies outside the bracket | min_clk_high: ValueError, no number |
| `tests/test_08_ctrl.py::test_timer_bench_catches_win_saef_swap` | swap_pins WIN / SAEF in gd_timer's netlist | timer check on read a alone: lines out of order |
| `tests/test_08_ctrl.py::test_timer_bench_catches_csq_ignored` | csq_ignored: CSQ tied to VDD in gd_timer's wrapper | timer check on read c alone: the lines move with CSQ low |
| `tests/test_08_ctrl.py::test_timer_bench_catches_level_sensitive_set` | level_sensitive_set in gd_timer's CDL | timer check on reads a, b: the short-CLK read differs from read a |
| `tests/test_08_ctrl.py::test_colsel_bench_catches_decode_swap` | swap_pins A0T / A0C in gd_colsel's netlist | colsel truth-table check fails |
| `tests/test_08_ctrl.py::test_rowctl_bench_catches_se_swap` | swap_pins SE0 / SE1 in gd_rowctl's netlist | rowctl window check fails |
| `tests/test_08_ctrl.py::test_iref_bench_catches_switch_bypassed` | iref_switch_bypassed in gd_iref's CDL | EN-low current above 10 nA |
| `tests/test_08_ctrl.py::test_garbled_report_fails` | copies of reports/ctrl.md missing, stale, cut or garbled (27 garbles: tests/kept.py's (digest, run line, heading, a row cut or twice, NaN / inf / dash / no number, a column gone or renamed, a row short, the timer table emptied), a row of each other table, an unknown corner or read, a level past its limit, the least-margin table changed or cut) | ctrl.proof_values / gate_faults: ProofError or a gate fault |
| `tests/test_08_ctrl.py::test_gate_faults_name_each_bench_and_corner` | kept figures with one past its limit (timer, colsel, rowctl, iref), each corner | ctrl.gate_faults: names that bench and corner alone |
| `tests/test_08_ctrl.py::test_timer_limits_just_past_and_inside` | kept timer figures with one figure moved 1 fs (1 uV) past or inside each limit, each corner | timer_check: the limit named past (alone where the rest hold), not inside |
| `tests/test_08_ctrl.py::test_earlier_of_two_in_either_order` | kept read a with PCHB's or the DL precharge's return, SE0 or the wordline 1 fs past its limit, the other kept | timer_check: names the one that misses |
| `tests/test_08_ctrl.py::test_colsel_limits_just_past_and_inside` | kept colsel levels 1 uV past, at or inside 10 / 90 % of VDD, or NaN | colsel_check: that step and line alone past and NaN |
| `tests/test_08_ctrl.py::test_rowctl_limits_just_past_and_inside` | kept rowctl levels 1 uV past, at or inside their limit, or NaN | rowctl_check: that pulse alone past and NaN |
| `tests/test_08_ctrl.py::test_iref_limits_just_past_and_inside` | kept IREF figures: VDD points swapped or equal, EN-low currents 1 pA past 10 nA or NaN, typ 1 pA past 150 uA +- 10 % | iref_check: fails past, passes inside |
| `tests/test_08_ctrl.py::test_tightest_corner_in_either_order` | kept timer figures with each corner's least margin made the least, in both orders | tightest_corner: that corner |
| `tests/test_08_ctrl.py::test_comparison_catches_a_changed_figure` | kept figures changed past the tolerance, doubled, edges swapped, another corner's, step's or point's, a figure missing | ctrl.mismatches: not empty |
| `tests/test_08_ctrl.py::test_periphery_rows_lvs_catches_a_moved_select` | SELB1's Metal3 line cut at gd_colsel's edge in gd_abut_ctrl | deep LVS: no match |
| `tests/test_09_me_taps.py::test_damaged_track_plan_is_caught` | the track plan with VB off grid or on VG's track, stubs too close or near the dot bar | plan_problems: names each |
| `tests/test_09_me_taps.py::test_damaged_spine_near_a_track_is_caught` | gd_menand4_n1's VCL spine widened 0.1 um | track_intrusions: on the A3 true track |
| `tests/test_09_me_taps.py::test_damaged_narrow_vcc_rail_is_caught` | gd_menand2's VCC Metal5 rail narrowed | vcc_rail_problems: reported |
| `tests/test_09_me_taps.py::test_damaged_tap_on_the_wrong_line_fails_lvs` | a Via3 tap moved onto the true line in the decoder column | deep LVS: no match |
| `tests/test_09_me_taps.py::test_damaged_a0_a2_lines_swapped_fails_lvs` | labels A0 and A2 swapped in the decoder column | deep LVS: no match |
| `tests/test_09_me_taps.py::test_damaged_vcl_spine_cut_in_vgref_fails_lvs` | gd_vgref's VCL spine cut in the decoder column | deep LVS: no match |
| `tests/test_09_me_taps.py::test_damaged_narrow_vcc_rail_fails_column_drc` | the slices' VCC rail back at 0.50 um in the decoder column (damage.DEC_VCC_NARROW) | kit DRC (shared gallery): TV1.c |
| `tests/test_10_romfile.py::test_bad_content_file_names_file_and_line` | each bad content file of tests/cases/bad (BAD_HEX) | read_rom: RomInputError naming file and line |
| `tests/test_10_romfile.py::test_bad_content_file_through_cli_writes_nothing` | each bad content file (BAD_HEX) through the CLI | CLI: exit 2, file and line, nothing written |
| `tests/test_10_romfile.py::test_bad_configuration_names_file_and_line` | each bad configuration of tests/cases/bad (BAD_YAML) | CLI: exit 2, the blamed file and line, nothing written |
| `tests/test_10_romfile.py::test_cli_error_is_one_line_without_traceback` | tests/cases/bad/content_is_bad.yaml | `python -m guidedot.rom.macro`: one error line, exit 2 |
| `tests/test_11_extraction.py::test_garbled_extraction_is_refused` | gd_menand2's kpex output garbled (eight GARBLES) | pexwrap.wrap: SystemExit, nothing written |
| `tests/test_11_extraction.py::test_stack_extracted_in_its_hierarchy_is_refused` | gd_abut_lvs extracted inside its hierarchy | extraction_problems: no capacitance, a net floats |
| `tests/test_11_extraction.py::test_total_check_catches_lost_capacitance` | every second capacitor dropped from the flat extraction | total_mismatch: reported |
| `tests/test_11_extraction.py::test_a_net_reached_through_a_resistor_does_not_float` | a small extraction with a net on R and C only, a net on a capacitor only, a resistor outside the subcircuit | extraction_problems: only the capacitor-only net floats |
| `tests/test_11_extraction.py::test_a_line_that_is_no_element_inside_a_subcircuit_is_refused` | a diode line, a truncated capacitor line in a small extraction | extraction_problems: a line that is no element |
| `tests/test_12_macro.py::test_readback_refuses_a_layout_without_via1` | the Via1 layer deleted from the all-zeros image | read_words: ReadbackError |
| `tests/test_12_macro.py::test_readback_refuses_a_lost_replica_via` | a replica-column via turned blank | read_words: ReadbackError naming the wordline |
| `tests/test_12_macro.py::test_removed_rom_via_is_caught` | a stored 1's via turned blank in the 64x16 | read-back shows the bit; macro LVS: no match |
| `tests/test_12_macro.py::test_dotted_emitter_contact_removed_is_caught` | a follower's emitter Via2 removed in the 64x16 | macro LVS: no match |
| `tests/test_12_macro.py::test_swapped_address_bits_are_caught` | labels A0 and A3 swapped in the 64x16 | macro LVS: no match |
| `tests/test_12_macro.py::test_cut_clamp_diode_is_caught` | the clamp's anode-to-VCL Via2 removed in the 64x16 | macro LVS: no match |
| `tests/test_12_macro.py::test_untouched_copy_passes` | none: the control, a copy written through Damaged with no edit | macro LVS: matches |
| `tests/test_12_macro.py::test_macro_fault_fails_the_signoff` | MACRO_FAULTS: rom4x1's ports swapped, a leaf device 5 nm off | `make macro-signoff` sign-off: fails, compare differed |
| `tests/test_12_macro.py::test_one_shape_more_gives_another_key` | one Metal1 square more in a copy of rom16x4's layout | macro_read.pex_key: another key |
| `tests/test_13_macro_read.py::test_swapped_content_fails_the_comparison` | words 1 and 2 swapped in the expectation | errors(): reads 1, 2, 2 |
| `tests/test_13_macro_read.py::test_a_read_without_its_crossing_is_undecided` | SAE or DOUT0 held low in a copy of the waveforms | analysis: undecided, UndecidedRead |
| `tests/test_13_macro_read.py::test_garbled_waveforms_are_refused` | the wave file with a column gone, a NaN, cut short, a garbled line | analysis: SpiceError |
| `tests/test_13_macro_read.py::test_bad_vector_file_names_file_and_line` | vector files with a bad field, CS, address or an extra field | read_vectors: file and line |
| `tests/test_13_macro_read.py::test_empty_vector_file_is_an_error` | a vector file with no read | read_vectors: RomInputError |
| `tests/test_13_macro_read.py::test_search_step_with_an_undecided_read_fails` | a stand-in read-back undecided below 2.3 ns | search: such a step fails |
| `tests/test_13_macro_read.py::test_a_run_names_its_commit_or_fails` | ROOT outside any repository | commit(): RuntimeError |
| `tests/test_14_macro_corners.py::test_64x16_with_two_words_swapped_fails` | two differing words of a 64x16 image swapped in the expectation of its rerun reads | errors(): exactly the reads of those addresses |
| `tests/test_14_macro_corners.py::test_garbled_read_proof_is_refused` | a written read-proof report garbled (tests/kept.py's garbles: missing, a stale digest, the digest or run line gone, the reads table's heading renamed, a row cut or twice, a NaN / inf / dash for a side the word has / no number, a column gone or renamed, a row short, the table emptied) or a group's margin misstated | proof.stated / report_problems / check_current: each caught |
| `tests/test_14_macro_corners.py::test_garbled_sigma_samples_are_refused` | a written read-proof report with a sigma sample row cut, a seed out of order, a corner's samples gone, a sigma misstated, a NaN sample | report_terms: ProofError |
| `tests/test_15_sense_margin.py::test_sae_before_the_wordline_fails_the_gate` | replica_on_precharge_signal in rom16x4's CDL | 6-sigma gate on the first two reads of default_vectors: they fall short (the design's same reads, in test_13's run, pass) |
| `tests/test_15_sense_margin.py::test_sae_a_stage_early_is_an_unmet_row` | replica_on_reference_bitline in rom16x4's CDL | not caught since 8fcf56b (its covering reads clear 6 sigma): a row of reports/unmet.md, checked to hold |
| `tests/test_15_sense_margin.py::test_judge_refuses_what_it_cannot_judge` | stand-in sweeps: no run, no compared read, undecided, a wrong word, a corner without terms | judge: a miss naming the run |
| `tests/test_15_sense_margin.py::test_command_exit_status` | stand-in sweeps short of the gate or with no read | sense_margin command: exit 1 naming the run |
| `tests/test_15_sense_margin.py::test_amp_sigma_refuses_undecided_or_repeated_samples` | stand-in Monte Carlo batches: an undecided sample, two alike | sa_sigma: ValueError |
| `tests/test_16_macro_extracted.py::test_coupling_put_back_fails_the_gate` | coupled_lines: 2.5 fF from the bitline of the least stored-0 margin to its neighbours in the extraction | 6-sigma gate: that read's stored 0 falls short |
| `tests/test_16_macro_extracted.py::test_garbled_extraction_is_refused` | kpex's macro netlist garbled (four GARBLES) | name_nets: RuntimeError in its own words |
| `tests/test_16_macro_extracted.py::test_lvs_that_did_not_match_is_refused` | a device 5 nm wider in a copy of gd_rombit2_via's CDL | kit LVS: no match; schematic_names refuses |
| `tests/test_18_macro_verilog.py::test_model_with_address_bits_swapped_fails` | A0 and A1 swapped in a copy of rom16x4's behavioural model (its read of mem) | Icarus against ngspice, edge by edge: exactly the edges whose word the swap changes |
| `tests/test_20_safety.py::test_report_check_catches_a_bad_report` | reports/safety.md with a case VIOLATION; a case removed | report_faults: both flagged |
| `tests/test_20_safety.py::test_garbled_report_is_refused` | reports/safety.md garbled (six garbles) | report_rows: ValueError naming the file |
| `tests/test_20_safety.py::test_reproduction_check_catches_a_changed_number` | a report row's reverse Vbe 5 mV off | row_mismatches: caught |
| `tests/test_20_safety.py::test_clamp_diode_cut_is_caught` | cut_clamp_diode in gd_clamp's netlist | safety bench functional check: selected dot stays high |
| `tests/test_20_safety.py::test_open_dotted_emitter_is_caught` | open_emitter(1) in the slice's netlist | functional truth table: exactly A=1011 |
| `tests/test_20_safety.py::test_runner_refuses_a_deck_that_did_not_run` | a good deck edited inline: no model, a missing value, no end, a failed measure | run_deck: SpiceError |
| `tests/test_20_safety.py::test_digest_refuses_an_ngspice_that_names_no_version` | a stand-in ngspice first on PATH | simulator_inputs: SpiceError |
| `tests/test_20_safety.py::test_stated_dot_high_is_the_minimum_over_the_bias_range` | a safety report of the weak-sink bias alone | dot_levels: its dot high above the operating point's |
| `tests/test_22_decap.py::test_floor_just_under_fails` | drop_one_pmos_finger in the cell's kpex netlist | capacitance floor: under it |
| `tests/test_22_decap.py::test_vg_cell_with_gate_on_vdd_is_caught` | decap_gate_on_vdd in gd_decap_vg's CDL | capacitance floor: under it |
| `tests/test_22_decap.py::test_cut_gate_riser_fails_lvs` | gd_decap_vcl's gate riser cut | kit LVS: no match |
| `tests/test_30_column_cells.py::test_mux_dl_bar_cut_fails_lvs` | gd_colmux4's DL bar cut | kit LVS: no match |
| `tests/test_30_column_cells.py::test_precharge_gate_strap_cut_fails_lvs` | gd_precharge's gate strap cut | kit LVS: no match |
| `tests/test_30_column_cells.py::test_mux_sel0_sel1_swapped_fails_lvs` | labels SEL0 and SEL1 swapped in gd_colmux4 | kit LVS: no match |
| `tests/test_30_column_cells.py::test_dc_test_sees_a_dead_pass_gate` | sel2_gate_on_vss in gd_colmux4's kpex netlist | DC pass-gate resistance: over the limit |
| `tests/test_31_senseamp.py::test_swapped_inputs_fail_lvs_and_invert_the_decision` | labels DL and REF swapped in gd_senseamp | kit LVS: no match; the decision inverts |
| `tests/test_31_senseamp.py::test_inner_node_cut_fails_lvs` | gd_senseamp's TAIL Metal3 cut | kit LVS: no match |
| `tests/test_31_senseamp.py::test_outlatch_feedback_cut_fails_lvs` | gd_outlatch's QI riser cut | kit LVS: no match |
| `tests/test_32_column_stack.py::test_dl_cut_between_mux_and_senseamp_fails_lvs` | the Metal5 DL route cut in gd_abut_colsa | deep LVS: no match |
| `tests/test_32_column_stack.py::test_q_cut_between_senseamp_and_latch_fails_lvs` | the Metal5 Q spine cut in gd_abut_colsa | deep LVS: no match |
| `tests/test_33_wldrv.py::test_bench_sees_a_dead_restorer` | wldrv_vg_on_vss in gd_wldrv_1's netlist; the undamaged copy as control | wordline bench (typ, 16 columns): selected WL stays low; the control passes and gives the report's row |
| `tests/test_33_wldrv.py::test_garbled_static_table_fails` | copies of reports/wldrv_clk.md with the static table garbled (tests/kept.py's table garbles: heading renamed, a row cut or twice, NaN / inf / dash / no number, a column gone or renamed, a row short, the table emptied) | wldrv.read_static: ProofError |
| `tests/test_33_wldrv.py::test_figure_at_its_limit` | a static row's figure one step past / inside each limit (first, middle, last row) | wldrv.limit_faults: names that row alone / passes |
| `tests/test_33_wldrv.py::test_tightest_is_found_in_either_order` | the first or last static row made the closest to a limit | wldrv.tightest: picks it in either order |
| `tests/test_33_wldrv.py::test_rerun_comparison_catches` | a rerun row with a figure doubled, select and deselect swapped | wldrv.mismatches: names each |
| `tests/test_33_wldrv.py::test_cg_gate_contact_removed_fails_lvs` | the common-gate contact removed (gd_wldrv_1, _2) | kit LVS: no match |
| `tests/test_33_wldrv.py::test_stage_output_strap_cut_fails_lvs` | an inverter stage's output strap cut (stages 1 and 2, three drivers) | kit LVS: no match |
| `tests/test_34_column_read.py::test_dl_ref_swapped_fails` | swap_dl_ref in the sense amp's extracted netlist | column read: decision or margin fails |
| `tests/test_34_column_read.py::test_reference_at_wrong_level_fails` | ref_held_at_vdd in the column read's deck | column read: a stored 0 without margin |
| `tests/test_34_column_read.py::test_garbled_report_fails` | reports/column_proof.md missing, stale or garbled (eighteen garbles: tests/kept.py's and three of its own) | proof reading and gate_faults: ProofError or a fault |
| `tests/test_34_column_read.py::test_margin_just_past_and_inside_the_limit` | a kept row's margin 1 mV under, at and 0.1 mV over 3 sigma, each row in turn | gate_faults: under and at fail, over passes (MISSES the other way) |
| `tests/test_34_column_read.py::test_wrong_or_no_decision_fails_with_any_margin` | a kept row's decision wrong or unresolved, margin 100 mV over | gate_faults: names the row |
| `tests/test_34_column_read.py::test_one_failing_row_among_passing_ones_is_named` | one kept row 1 mV under the limit among passing rows | gate_faults: exactly that row |
| `tests/test_34_column_read.py::test_comparison_catches_a_changed_figure` | a kept row's figures off by 1.1 mV / 2.1 ps, doubled, of the other sign, another read's | mismatches: caught; 0.9 mV / 1.9 ps pass |
| `tests/test_35_colmux_p.py::test_pin_off_track_is_caught` | gd_colmux4p's DL pad moved 0.10 um | off_track_pins: DL |
| `tests/test_35_colmux_p.py::test_selb0_selb1_swapped_fails_lvs` | labels SELB0 and SELB1 swapped in gd_colmux4p | kit LVS: no match |
| `tests/test_35_colmux_p.py::test_dl_riser_cut_fails_lvs` | gd_colmux4p's DL riser cut | kit LVS: no match |
| `tests/test_36_restorer_study.py::test_swapped_latch_inputs_caught` | swap_latch_inputs in gd_rclk's netlist | restorer check: both rows fail |
| `tests/test_37_wldrvclk.py::test_smallest_bench_sees_the_damage` | restorer_vg_on_vss, drop_precharge in gd_wldrvclk_1's netlist; the undamaged copy as control | restorer check on the one-row bench fails; the control passes |
| `tests/test_37_wldrvclk.py::test_garbled_table_fails_the_gate` | copies of reports/wldrv_clk.md with the clocked table garbled (tests/kept.py's table garbles: heading renamed, a row cut or twice, NaN / inf / dash / no number, a column gone or renamed, a row short, the table emptied) | limits and rerun gates: ProofError |
| `tests/test_37_wldrvclk.py::test_garbled_digest_fails_the_gate` | a copy of reports/wldrv_clk.md missing, with another digest, without its digest or run line | proof.check_current: ProofError |
| `tests/test_37_wldrvclk.py::test_figure_at_its_limit` | a clocked row's figure one step past / inside its limit (first, middle, last row) | wldrv.limit_faults: names that row alone / passes |
| `tests/test_37_wldrvclk.py::test_past_limit_through_the_text` | a report copy's last clocked row written one step past a limit | read_clk + limit_faults: names it |
| `tests/test_37_wldrvclk.py::test_tightest_is_found_in_either_order` | the first or last clocked row made the closest to a limit | wldrv.tightest: picks it in either order |
| `tests/test_37_wldrvclk.py::test_rerun_comparison_catches` | a rerun row with a figure doubled, select and deselect swapped | wldrv.mismatches: names each |
| `tests/test_37_wldrvclk.py::test_nx_strap_cut_fails_lvs` | the NX strap cut (gd_wldrvclk_1, _2) | kit LVS: no match |
| `tests/test_37_wldrvclk.py::test_se_contact_removed_fails_lvs` | the SE gate contact removed (gd_wldrvclk_1, _2) | kit LVS: no match |
| `tests/test_38_wldrvclkh.py::test_lower_cell_is_not_the_upper_one` | gd_wldrvclkh_0 renamed gd_wldrvclkh_1 | kit LVS against _1's CDL: no match |
| `tests/test_38_wldrvclkh.py::test_damaged_abutment_shapes_are_caught` | DAMAGES in gd_wldrvclkh_0: Metal5, DOT riser short, SE1 spine cut, WL short | edge_problems: names the pin |
| `tests/test_38_wldrvclkh.py::test_array_with_upper_cell_built_as_lower_fails_lvs` | the driver array with one upper cell built as _0 | deep LVS: no match |
| `tests/test_38_wldrvclkh.py::test_smallest_bench_sees_the_damage` | swap_pins SE0 / SE1 in _1; wrapper_pin_on VG to VSS in _0; the undamaged copies as control | check on bench.CHEAP fails, delays() refuses; the control passes |
| `tests/test_38_wldrvclkh.py::test_garbled_table_fails` | copies of reports/wldrv_clkh.md with a kept table garbled (tests/kept.py's table garbles: heading renamed, a row cut or twice, NaN / inf / dash / no number, a column gone or renamed, a row short, the table emptied) | wldrvh.read: ProofError |
| `tests/test_38_wldrvclkh.py::test_garbled_digest_fails` | a copy of reports/wldrv_clkh.md missing, with another digest, without its digest or run line | proof.check_current: ProofError |
| `tests/test_38_wldrvclkh.py::test_figure_at_its_limit` | a row's figure one step past / inside each limit (first, middle, last row of its table) | wldrvh.limit_faults: names that row alone / passes |
| `tests/test_38_wldrvclkh.py::test_tightest_is_found_in_either_order` | the first or last row of a gate's table made the closest to its limit | tightest: picks it in either order |
| `tests/test_38_wldrvclkh.py::test_rerun_comparison_catches` | report rows with a figure doubled, select and deselect swapped | mismatches: names each |
| `tests/test_38_wldrvclkh.py::test_max_taken_as_min_is_caught` | the unselected-wordline figure made from the least lo_ level | mismatches against the report: names it |
| `tests/test_39_col_abut.py::test_a_spine_stopped_short_of_the_edge_is_caught` | gd_senseamp's Q spine and gd_colfill's SAE line short of the edge | abutment_problems: both |
| `tests/test_39_col_abut.py::test_dl_cut_at_senseamp_top_edge_fails_lvs` | a sense amp's DL spine cut at its top edge in gd_abut_colper | deep LVS: no match |
| `tests/test_39_col_abut.py::test_sae_cut_in_the_tap_column_fails_lvs` | the SAE line cut in gd_colfill in gd_abut_colper | deep LVS: no match |
| `tests/test_39_col_abut.py::test_dummy_dl_off_ref_fails_lvs` | gd_sa_ref's spine cut above REF in gd_abut_colper | deep LVS: no match |
| `tests/test_40_lef.py::test_damaged_pin_rect_moved_off_its_shape_is_caught` | pin A's Metal1 rect moved 0.5 um in gd_nand4_cmos's LEF | geometry_problems: not on the drawn metal |
| `tests/test_40_lef.py::test_damaged_pin_without_its_joined_metal_is_caught` | gd_febias EN's joined Metal2 written as OBS | geometry_problems: metal not all in the pin |
| `tests/test_40_lef.py::test_damaged_missing_cut_obstruction_is_caught` | a Via1 OBS rect removed from gd_febias's LEF | geometry_problems: OBS differs from the cuts |
| `tests/test_40_lef.py::test_damaged_missing_pin_is_caught` | pin VB removed from gd_menand2's LEF | pin_problems: VB missing |
| `tests/test_40_lef.py::test_damaged_wrong_use_is_caught` | USE changed for VCC, VSS, VB in gd_menand2's LEF | pin_problems: names the USE |
| `tests/test_40_lef.py::test_damaged_pin_off_track_is_caught` | gd_rombit_via's WL pin moved off its Metal3 track | off_track: WL |
| `tests/test_40_lef.py::test_damaged_rails_swapped_is_caught` | VDD and VSS pins swapped (gd_edge_row2, gd_edge_row) | rail_problems: no VSS rail at the bottom |
| `tests/test_40_lef.py::test_damaged_lef_with_unknown_layer_is_caught_by_openroad` | LAYER Metal9 in a copy of gd_nand4_cmos's LEF | OpenROAD: complains |
| `tests/test_40_lef.py::test_damaged_gds_with_a_label_off_metal_stops_the_writer` | the Metal1 under label A removed from a GDS copy | LEF writer: ValueError |
| `tests/test_40_lef.py::test_damaged_abutment_pin_off_the_column_grid_is_caught` | a bitline pin moved 0.24 um (gd_rombit_via BL, gd_colmux4 BL2) | abutment_problems: off the column grid |
| `tests/test_40_lef.py::test_damaged_abutment_pin_short_of_the_edge_is_caught` | BL's Metal2 rect 0.1 um short of the bottom or top edge (four cells) | abutment_problems: no edge-to-edge wire |
| `tests/test_40_lef.py::test_damaged_abutment_list_naming_no_pin_is_caught` | a misspelt entry monkeypatched into tech.ABUTMENT_PINS | abutment_problems: names it |
| `tests/test_40_lef.py::test_a_pin_without_its_label_is_caught` | gd_rombit_via's labels less WL or BL | off_track, abutment_problems: pin not judged |
| `tests/test_40_lef.py::test_damaged_input_pad_cut_back_to_the_contact_row_is_caught` | an input pad cut back to the contact row (six pins) | off_track: the pin |
| `tests/test_41_liberty.py::test_digest_sees_a_changed_netlist` | a device width changed in a copy of an extracted netlist | inputs digest: changes |
| `tests/test_41_liberty.py::test_extracted_netlist_is_canonical` | a device made wider in a copy of the extraction | wrapped netlist: differs |
| `tests/test_41_liberty.py::test_missing_pin_is_caught` | pin A1 removed from gd_menand2 in a copy of the library | parsed equality: differences name the pin |
| `tests/test_41_liberty.py::test_halved_delay_table_is_caught` | gd_menand2's checked delay table halved | direct re-simulation: both points off |
| `tests/test_41_liberty.py::test_tolerance_edge` | the checked table scaled 0.5 % past 10 % (high, low side) | direct re-simulation: fails past, passes inside |
| `tests/test_41_liberty.py::test_opensta_sees_a_broken_library` | a delay table a row short of its index_1 | OpenSTA: complains |
| `tests/test_41_liberty.py::test_writer_refuses_a_value_that_is_not_a_finite_number` | a NaN or infinite table value (nan, inf, -inf) | both Liberty writers: LibertyValueError |
| `tests/test_41_liberty.py::test_writer_names_the_cell_of_a_bad_value` | one arc's delay NaN in a copy of gd_wldrv_cmos's arcs | cell_group: LibertyValueError naming the cell |
| `tests/test_42_char_seq.py::test_clk_to_q_matches_resim` | the clock-to-Q table halved (table and interpolated points) | re-simulation: more than 10 % off |
| `tests/test_42_char_seq.py::test_swapped_dl_ref_is_caught` | wrapper_pin_on DL / REF swapped in gd_senseamp's wrapper | characterize: CharError, polarity |
| `tests/test_42_char_seq.py::test_opensta_reads_the_groups` | the groups' library without its table templates | OpenSTA: fails or complains |
| `tests/test_42_char_seq.py::test_energy_is_physical` | a rising energy table less C * VDD^2 once more | _energy_faults: reported |
| `tests/test_42_char_seq.py::test_internal_cap_costs_energy` | extra_cap: 5 fF on an inner node (gd_senseamp, gd_outlatch) | energy tables: at least half C * VDD^2 more |
| `tests/test_43_verilog.py::test_port_check_catches_a_wrong_direction` | REF made inout in gd_senseamp's model | model_ports: differs from the CDL |
| `tests/test_43_verilog.py::test_arc_compare_catches_damaged_models` | _damaged_arcs: a specify arc dropped, unateness flipped | specify_arcs: differs from the Liberty |
| `tests/test_43_verilog.py::test_arc_readers_agree_on_a_known_pair` | a small model with unateness flipped, a clock edge reversed | specify_arcs: differs from the Liberty |
| `tests/test_43_verilog.py::test_model_with_an_input_inverted_fails` | invert_input in each cell's model | Icarus against ngspice: logic mismatch |
| `tests/test_43_verilog.py::test_icarus_sample_count_is_checked` | a model that stops the simulation early | run_icarus: RuntimeError |
| `tests/test_43_verilog.py::test_damaged_netlist_fails` | NETLIST_DAMAGE: swap_pins or cut_pin in the kpex netlist | Icarus against ngspice: logic mismatch |
| `tests/test_44_sta.py::test_report_parser_refuses_a_garbled_path` | the path report garbled (four garbles); an SAE line with a field too many | parse_path, clock_slew: AssertionError |
| `tests/test_44_sta.py::test_halved_delay_is_caught` | halve_delays for one cell (gd_wldrv_cmos, gd_menand4_n1, gd_outlatch) | check_path: names the cell |
| `tests/test_50_block.py::test_garbled_block_line_is_refused` | flow logs with no BLOCK line, a count that is no number, a line cut short, two lines | routed_violations: AssertionError |
| `tests/test_50_block.py::test_missing_cell_is_noticed` | gd_clamp deleted from a copy of the block GDS | missing_row_cells: gd_clamp |
| `tests/test_50_block.py::test_swapped_nets_in_block_netlist_fail_lvs` | iref and en_b swapped on Xfebias in the block netlist | deep LVS: no match |
| `tests/test_50_block.py::test_damaged_supply_layer_is_caught` | _damage_net: a VDD, VSS or vcc wire on a layer it may not use | supply_problems: names the layer |
| `tests/test_50_block.py::test_damaged_supply_via_onto_metal5_is_caught` | a Via4 via on a VDD wire in the block DEF | supply_problems: Via4 |
| `tests/test_19_datasheet.py::test_changed_report_number_is_caught` | one number of a cited row changed in a copy of reports/readback.md (the 64x16 clock-to-DOUT rise at typ) | compare_to_report: names that figure alone |
| `tests/test_19_datasheet.py::test_garbled_report_row_is_refused` | a row of a copy of reports/readback.md garbled (six garbles: a cell dropped, a range no number, a corner unknown, an energy cut, a limit line cut, a limit line of the extraction) | read_figures: ReportError naming the copy and the line |
| `tests/test_17_macro_lef.py::test_a_moved_pin_is_caught` | rom16x4's A0 pin moved one track (0.48 um) or half a track (0.24 um) in a copy of its block LEF | the pin-shape check against the GDS (both); the track check (the half-track move) |
| `tests/test_17_macro_lef.py::test_a_size_cut_short_is_caught` | the 64x16's block LEF with SIZE 0.42 um shorter and ORIGIN at the footprint's bottom | the SIZE-box check: GDS shapes outside the box |
| `tests/test_17_macro_lef.py::test_obs_over_a_pin_is_caught` | an OBS rectangle of Metal2 over rom16x4's DOUT0 pin | the OBS check: OBS within spacing of a pin |
| `tests/test_13_macro_read.py::test_stage_times_of_a_read` | a stand-in wave whose wordline never rises | stages.stage_times: names the read and the missing wordline crossing |
