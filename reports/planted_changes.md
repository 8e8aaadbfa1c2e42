# Changes planted in a copy of the tree: does a test catch each?

A score, not a gate: each change below was applied alone to a worktree of the commit named, the
tests named were run (`.venv/bin/python -m pytest -q -x -p no:cacheprovider TESTS`), and the
change was taken back before the next. "caught" means at least one of those tests failed. A
change no test catches is a row of reports/unmet.md until one does. None of these changes lives
in the tree; the tests that catch them are in it.

## Round of 2026-12-18 (worktrees of ebd5751 and 69fe867)

The five changes found uncaught at 02be2cf (in the order they were reported), then one change
to each check this round added or mended.

| change | file | tests run | result |
|---|---|---|---|
| `N_SIGMA = 6` made 3 | guidedot/bench/sense_margin.py | tests/test_15_sense_margin.py (not the simulation) | caught (the gate's edge cases are written from docs/macro.md's 6 sigma) |
| `TOL = 0.10` made 0.20 | tests/test_41_liberty.py | test_41 `stated` | caught (edge cases from the README's 10 %) |
| resistor ends no longer joined (was: the R branch's `and` made `or`; the reader is rewritten) | guidedot/signoff/pexwrap.py | test_11 resistor / no_element / canonical_names | caught |
| a line outside every subcircuit read into one | guidedot/signoff/pexwrap.py | same | caught |
| a line inside a subcircuit that is none of X, C, R passed over | guidedot/signoff/pexwrap.py | same | caught |
| the canonical signature without the capacitors' values (`!=` made `==`) | guidedot/signoff/pexwrap.py | test_11 canonical_names | caught |
| the order wrapper's folder `exist_ok=True` made False | guidedot/signoff/kit.py | test_03 second_run | caught |
| an earlier LVS run's logs and databases left in its folder | guidedot/signoff/kit.py | test_03 second_run | caught (the kit read both runs' verdicts) |
| the Liberty number refusing NaN / inf switched off | guidedot/views/char_seq.py | test_41 finite_number | caught |
| a configuration's float not checked finite | guidedot/rom/config.py | test_10 | caught |
| the read-back's replica-via check switched off | guidedot/rom/readback.py | test_12 readback | caught |
| the read-back's missing-Via1 check switched off | guidedot/rom/readback.py | test_12 readback | caught |
| undecided Monte Carlo samples let into the amp's sigma | guidedot/bench/sense_margin.py | test_15 amp_sigma | caught |
| no run at all judged a pass | guidedot/bench/sense_margin.py | test_15 judge | caught |
| a run with undecided reads judged | guidedot/bench/sense_margin.py | test_15 judge | caught |
| the offset bisection's bracket check switched off | guidedot/bench/periph.py | test_31 bracket | caught |
| min_clk_high's bracket check `or` made `and` | guidedot/bench/ctrl.py | test_08 min_clk | caught |
| the areg check's missing-sample error switched off | guidedot/bench/areg.py | test_07 samples_missing | caught |
| commit() without its git check | guidedot/bench/macro_read.py | test_13 commit | caught |
| `ngspice -v`'s exit status not read | guidedot/bench/spice.py | test_20 ngspice_that | caught (by the case that prints a version and exits 1) |
| the LEF checks' unlabelled-pin line removed (track check; abutment check) | tests/test_40_lef.py | test_40 label | caught, each |
| the Makefile's cell list without its empty-list check | Makefile | test_00 cell_list | caught |
| .ci/run's HOME search as before (errors to /dev/null) | .ci/run | test_00 cannot_be_searched | caught |
| pytest's `empty_parameter_set_mark` removed | pyproject.toml | test_00 empty_parameter | caught |

Not planted this round: a change in every other check of the tree; the list above is what was run.

## Round of 2026-12-20 (worktree of 9f15ea4)

The five review findings that 9f15ea4 wrote into reports/unmet.md, each planted again as its row
described it, alone, in a worktree of 9f15ea4 (its build/ the tree's, pytest worker `mut`):

| change | file | tests run | result |
|---|---|---|---|
| `N_SIGMA = 6` made 3 | guidedot/bench/sense_margin.py | test_15 `not macro and not rom` | caught (test_gate_at_its_edge) |
| `short_sides` / `short_reads` default `n_sigma` made 3 | guidedot/bench/sense_margin.py | test_15 `not macro and not rom` | caught (9 tests, among them test_each_side_at_its_edge, test_the_gate_is_six_sigma) |
| `TOL = 0.10` made 0.20 | tests/test_41_liberty.py | test_41 `tolerance or gate_is` | caught (test_tolerance_edge high and low, test_the_gate_is_the_stated_tolerance) |
| the R branch's `and` made `or` | guidedot/signoff/pexwrap.py | test_11 `resistor or no_element or canonical` | caught (test_a_line_that_is_no_element_inside_a_subcircuit_is_refused) |
| the C branch's `and` made `or` | guidedot/signoff/pexwrap.py | same | caught (two tests) |
| the canonical signature without the capacitors' values | guidedot/signoff/pexwrap.py | same | caught (test_canonical_names_do_not_follow_the_raw_ones) |
| `_run_drc`'s folder `exist_ok=True` made False | guidedot/signoff/kit.py | test_02 / test_03 `second_run` | caught (test_02's second run into one folder) |
| `_run_lvs`'s folder `exist_ok=True` made False | guidedot/signoff/kit.py | same | caught (test_03's second run into one folder) |

Each was caught, so the five rows left reports/unmet.md: they restated findings the round of
2026-12-18 had mended. Not planted this round: any other change.
