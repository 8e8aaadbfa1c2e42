# CI time

`CI=true HOME=$(mktemp -d) bash .ci/run` on a fresh clone (venv from an empty uv cache, `make
cells abut`, `make test` = pytest -n nproc --dist worksteal), this machine (8 cores, 24 GB), cores
chosen with `taskset`. Targets: at most 45 min wall on 2 cores (`taskset -c 0,1`), 15 min on 8, no
check dropped or made weaker. `.ci/run` prints the wall and CPU time of each run at its end.

| run | commit | cores | tests | wall | CPU (user + sys) |
|---|---|---|---|---|---|
| before (as measured on the issue) | 257cdfa | 6 (2-7) | 1079 passed | 13 m 44 s | 73 min |
| before (as measured on the issue) | 257cdfa | 2 (2,3) | 1079 passed | 31 m 59 s | 62 min |
| before | 257cdfa | 8 | 1079 passed | 9 m 15 s | 58 min |
| partway: no HOME, one ngspice thread, DRC still per cell | 131933c | 2 (0,1) | 1074 passed, 5 failed (library and safety digests, not yet made again) | 31 m 24 s | 59 min |
| after | e2e3e76 | 6 (2-7) | 1109 passed | 9 m 41 s | 50 min |
| after, three runs at once | 79047c8 | 2 (0,1) | 1109 passed | 24 m 45 s | 47 min |
| after, three runs at once | 79047c8 | 2 (2,3) | 1109 passed | 24 m 33 s | 47 min |
| after, three runs at once | 79047c8 | 4 (4-7) | 1109 passed | 13 m 50 s | 49 min |
| after | 79047c8 | 8 | 1109 passed | 7 m 30 s | 47 min |
| after, two runs at once | d8f41c6 | 2 (0,1) | 1109 passed | 24 m 4 s | 46 min |
| after, two runs at once | d8f41c6 | 6 (2-7) | 1109 passed | 8 m 55 s | 46 min |
| after, beside the 2-core run above | 54b1420 | 6 (2-7) | 1109 passed | 9 m 3 s | 48 min |
| after, alone | 54b1420 | 2 (0,1) | 1109 passed | 22 m 48 s | 44 min |
| the macro read-back (test 13: rom16x4 at typ, one ngspice run of 228 s), beside one ngspice run | acea9a8 | 8 | 1126 passed | 8 m 6 s | 48 min |
| the read-back at 3 corners with a 64x16 covering read in CI (test 14, since trimmed), beside a 2-core run | 0253463 | 6 (2-7) | 1140 passed | 27 m 3 s | 92 min |
| test 14 within the budget (rom16x4's covering reads at slow, the limits, the meas check); leftover ngspice runs of stopped CI runs still on the machine | ee1750f | 8 | 1137 passed | 13 m 53 s | 80 min |
| the decoupling cells' bench (test 22), two runs at once | 69e31b9 | 6 (2-7) | 1169 passed | 22 m 11 s | 111 min |
| the same, the other of the two (alone for its last 26 min) | 69e31b9 | 2 (0,1) | 1169 passed | 48 m 25 s | 93 min |
| alone (nothing else on the machine) | 90dfbf6 | 2 (0,1) | 1169 passed | 38 m 49 s | 75 min |
| per-test CPU profile (a getrusage hook given by `PYTEST_ADDOPTS`, not in the tree) | 90dfbf6 | 8 | 1169 passed | 14 m 11 s | 89 min |
| test_14's meas cross-check on test_13's every-word run; the read-backs start first; alone | bcaf475 | 2 (0,1) | 1169 passed | 34 m 30 s | 66 min |
| the same, beside three single-thread ngspice runs on cores 5-7 | bcaf475 | 2 (0,1) | 1169 passed | 32 m 49 s | 63 min |
| beside six to ten 64x16 read-backs on the other cores | 217d246 | 2 (0,1) | 1169 passed | 33 m 56 s | 61 min |
| the 64x16 at typ in CI (test_14: two runs of 8 covering reads, 330 s each); beside six to eight 64x16 read-backs | 428e903 | 2 (0,1) | 1182 passed | 36 m 31 s | 65 min |
| the same tests; beside six searches of the macro's limits (64x16 read-backs) | 10342ad | 2 (0,1) | 1182 passed | 33 m 11 s | 61 min |
| the limits' reports; beside the kit LVS of every pin swap of every cell (5 processes, other cores) | 36a8fc2 | 2 (0,1) | 1188 passed | 29 m 58 s | 58 min |
| LVS through the pin order wrapper, the deliberate test bugs in tests/faults; beside column benches, kpex of four macros and the Liberty made again (up to 6 processes on the other cores) | c104f7b | 2 (0,1) | 1286 passed, 1 failed (test_10: the macro's new stub file not in its list; mended in 716e673) | 41 m 31 s | 80 min |
| flat extraction of the tiled stacks and its checks (test_11), alone | 25cfeab | 2 (0,1) | 1290 passed, 1 failed (reports/safety.md's input digest; made again in 9dc8e27) | 39 m 25 s | 76 min |
| the same with the safety report made again, alone | 9dc8e27 | 2 (0,1) | 1291 passed | 39 m 29 s | 77 min |
| the review's edge tests (Liberty tolerance, DRC gallery area), alone | 50b4a86 | 2 (0,1) | 1294 passed | 40 m 30 s | 78 min |
| the replica timer's tests (as measured on issue 47, which gives no more of the run) | 02be2cf | 2 | 1307 passed | 50 m 34 s | 98 min |
| the flat-extracted 64x4 read at typ in CI (test_16: kpex of the macro, 17 covering edges on KLU, the coupling put back on 3 edges), alone | 62b0292 | 2 (0,1) | 1325 passed, 3 failed (test_13's search stand-in lacked the search's new `netlist` keyword; mended in the next commit) | 43 m 25 s | 85 min (82 user + 3 system) |
| the same, the stand-in mended, alone | 32d765b | 2 (0,1) | 1329 passed | 41 m 40 s | 81 min (79 user + 3 system) |
| the landing of db3d406 (CI as the project's stop ran it; `issues stops`) | db3d406 | 2 | passed | 22 m 30 s | not given |
| checks that decide, second pass (Liberty and safety made again), beside sims on cores 2-7 | bac2567 | 2 (0,1) | 1378 passed, 1 failed (test_14's slow sigma: every offset sample had an evaluation short of full swing at 2.5 ns; each now runs 4 ns) | 49 m 25 s | 96 min (93 user + 3 system) |
| the block LEF, model and datasheet (tests 17-19), the offset at 4 ns per evaluation, beside 4 ngspice runs on cores 4-7 | b966b1e | 2 (0,1) | 1442 passed | 55 m 31 s | 109 min (106 user + 3 system) |
| the read path drawn faster (issue 49), beside up to six limit searches, two flat kpex extractions of the 64x16 and their reads on cores 2-7 (load 7 to 12 for the first 70 min) | 47765f0 | 2 (0,1) | 1444 passed | 104 m 8 s | 203 min (199 user + 4 system) |
| the landing of 9f15ea4 (CI as the project's stop ran it; `issues stops`, stop 51) | 9f15ea4 | 2 | passed | 69 m 29 s (4169 s): over the 60 min budget | not given |
| a clean clone of 9f15ea4, beside the timer what-ifs (up to six ngspice runs on cores 2-7); stopped at 74 % after about 75 min to give the cores to the runs of 9bb5074 | 9f15ea4 | 2 (0,1) | no verdict (stopped) | - | - |
| a clean clone of 5190b25 (the reset out of the cycle, 9bb5074), beside up to five limit searches, a flat kpex of the 64x16 and its two extracted reads, and up to five speed-study ngspice runs on cores 2-7 (load 11 to 13 on 8 cores for most of the run). Longest (pytest's --durations): test_16's setup 2966 s, test_18's setup 851 s, test_14's two 64x16 half-row reads 717 s and 612 s, test_34's checker column 693 s | 5190b25 | 2 (0,1) | 1445 passed | 158 m 38 s | 243 min (238 user + 6 system) |
| a clean clone of c9d9c52, alone (nothing else on the machine but `duplicates` and two short pytest runs of reports' tests in its first minutes); at 78 % with no failure after 93 min when the session ended, so no verdict and no wall time here | c9d9c52 | 2 (0,1) | no verdict (session ended) | over 93 min | - |

The 47765f0 run took twice the CPU of b966b1e's with the same tests but for test_15's third rom16x4 read: the machine's other cores ran memory-bound ngspice and kpex throughout; its alone time is not measured, and whether a 2-core machine alone stays within 60 min is not shown by it.

Two clean clones at once (69e31b9) inflate each other's CPU by about half: the macro read-backs
are memory-bound ngspice runs (test 13's rom16x4 every-word read took 480 s beside the other run,
230 s alone), so the 2-core run of that pair (48 m 25 s) is no measure of a 2-core machine alone;
its alone time is not measured this session.

Of a 2-core run, the venv takes about 45 s (uv, 1.1 GB of wheels into build/home) and the cells
and abutment arrays about 25 s; the rest is pytest. No run wrote anything into its empty HOME.

## Budget for the macro's checks

Measured alone on 2 cores (bcaf475): 34 m 30 s wall, 66 CPU-minutes, of which the venv and the
cells take about 1 m 45 s. Two pytest workers on two cores turn CPU into wall at about half a
minute per CPU-minute, so **the whole-macro checks may add 15 CPU-minutes to CI** over bcaf475:
a 2-core run then takes about 42 min and keeps 3 min for a slower machine. The 64x16 read at typ
(428e903: the covering reads split between the two images, two ngspice runs of 330 s wall each
beside the other work) took part of them: under like load on the other cores, a run's CPU went
from 61 (217d246) to 65 CPU-minutes and its wall from 33 m 56 s to 36 m 31 s. Not yet measured
alone; until it is, count the two runs at their wall time, 11 minutes of one core, which leaves
**4 CPU-minutes** for the issues that follow (extraction, Liberty, Monte Carlo, the routed
design): they must bring their own cuts or run outside CI with a digest. (The budget stated before,
30 CPU-minutes, was reckoned from a run without the read-backs; the read-backs of rom16x4 took
15 CPU-minutes of it.) A 64x16 read costs about 30 CPU-seconds per clock edge on the CDL (3 ns
period): its 17 covering edges are one 9..12-minute ngspice run that no core count shortens,
within the budget only if it starts first (conftest.LONG_FIRST) and nothing else is added.
Measured alone at 9dc8e27 (the 64x16 read in CI, and since then the LVS order wrapper's cases, the
garbled-input tests and the flat extraction's checks): 39 m 29 s wall, 77 CPU-minutes, 11 over
bcaf475; about 5 minutes of wall time remain under the 45-minute target.
What does not fit (every image at every corner and VCC, 1000-sample Monte Carlo) is made by a
`make` target outside CI and committed with the digest of its inputs, as `make lib` and `make
safety` are; CI checks the digest and makes a covering part again.

## Where the CPU goes

Per module, CPU of the test process and its children (ngspice, kpex, KLayout), from a getrusage
hook given to one 8-core clean clone of 90dfbf6 (`PYTEST_ADDOPTS="-p cpuprof"`, the hook outside
the tree); a module that waits for a result another worker is making pays nothing for it. The
earlier columns are the same measure on 8 and 6 cores before e2e3e76.

| module | CPU s, 8 cores, before e2e3e76 | 6 cores, e2e3e76 | 8 cores, 90dfbf6 | what |
|---|---|---|---|---|
| test_34_column_read | 628 | 502 | 674 | kpex of four column stacks (~75 s each), ten reads at 2 ps steps |
| test_08_ctrl | 479 | 356 | 546 | kpex of the control cells; the timer bench at three corners and on four damaged netlists |
| test_14_macro_corners | - | - | 513 | rom16x4: covering reads at slow (101 s), period and setup just inside and past (271 s), the meas cross-check run (142 s, since folded into test_13's run) |
| test_13_macro_read | - | - | 391 | rom16x4, every word at typ: one ngspice run |
| test_43_verilog | 150 | 187 | 308 | kpex of the logic cells (first test to need them), Icarus against ngspice |
| test_20_safety | 277 | 195 | 298 | the covering part of the safety matrix (5 ps steps, needed for the reverse-Vbe peaks) |
| test_07_areg | 217 | 176 | 252 | abutment DRC with kit cells, setup/hold searches (a fixed count of steps) |
| test_37 / test_38 wldrvclk(h) | 465 | 302 | 408 | kpex of the driver banks, three corners, damaged netlists |
| test_03_lvs | - | - | 209 | kit LVS of each cell with devices (about 6 s each) |
| test_12_macro | - | - | 202 | kit DRC and LVS of four macros and of the damaged macros |
| test_02_drc | 591 | 83 | 117 | every leaf cell and array: one gallery run |
| all | 69 min | 48 min | 85 min | |

Per-module CPU is higher on 8 busy cores than on 6 or 2 (the same rom16x4 read: 391 CPU-s
beside seven other workers, 291 s beside one): the runs share the cache and memory. The cut of
e2e3e76 was the DRC (about 8 CPU-min) and the ngspice thread (about 10 % of each run); the cut of
bcaf475 the meas cross-check's own run (2.4 CPU-min).

## How the time was cut

One check was dropped for time and is back: ee1750f took
`test_address_image_with_two_words_swapped_fails` (the 64x16 address image, with two words
swapped in the expected data, must fail the read-back) out of CI, and this report then said no
check had been dropped. 428e903 restored it in test_14 on the 64x16's covering reads at typ
(words 5 and 12 swapped: exactly their reads fail), paid for by the cut of bcaf475 below; the
clean-clone runs from 428e903 on include it. No other check has left CI.


- **DRC in one run**: the kit deck spends 11-13 s on any layout, a 0.5 x 3.78 um tap as much as a
  56 um array: its start-up and some thousand rules on mostly empty layers, not the shapes. The
  45 leaf cells and 7 abutment arrays are now checked in one run of 18 s
  (`guidedot.signoff.kit.drc_cells`): a gallery of them 200 um apart (the deck's longest rule
  distance between shapes is 150 um, tech.DRC_REACH), its extent under the 1 mm2 at which the
  deck turns on tiled rules (refused above it), each marker given to the nearest layout. Every
  test that checked a built leaf cell alone (tests 02, 06, 08, 30, 31, 38) reads the same run.
  test_02 shows a damaged cell in a gallery gets exactly the markers of its lone run and its
  neighbours none, and that two cells 0.1 um apart are seen as one layout (the gap is what
  keeps them apart). gd_abut_std (1.2 mm tall) and every damaged or abutted layout are still
  checked alone.
- **One ngspice thread per run**: ngspice starts two OpenMP threads whatever OMP_NUM_THREADS says;
  `set num_threads=1` in each run's .spiceinit. A column-read deck: 30.9 s wall and 30.7 s CPU on
  one thread, 23.3 s wall and 35.4 s CPU on two (15 % more CPU, which a loaded CI pays). The
  libraries and the safety report made again with it are equal to the last ones in every number.
- **The meas cross-check on a run that is there** (bcaf475): test_14 compared ngspice's own
  `meas` with the waveform analysis on a run of its own (rom16x4, covering reads and two CS-low
  edges at typ, 32 ns, 142 CPU-s); the every-word run at typ that test_13 makes now carries the
  same `meas` lines, and both modules read that one run (the same deck, kept by content): more
  reads compared, one run fewer. test_13 and test_14 start among the long modules.
- Not taken: a larger time step. Most benches cap ngspice's step at 2 ps (`tran 2p`); at 5 ps the
  column-read deck runs 2.4 times faster and its values move by up to 1.6 mV (REF at SAE). That
  is a choice of accuracy per bench and would change recorded numbers; it stays with each bench.

## Limits by count, one folder per worker

- No wall-clock limit decides a result (test_00 checks the tracked Python for one): a crashed
  KLayout run is run again at most three times in all (counted, test_02), ngspice runs to its
  end, a tool that hangs meets CI's own limit. Monte Carlo and sweeps run fixed counts with fixed
  seeds (`.option seed`), searches a fixed number of steps.
- Each pytest worker has its scratch folder under build/pytest (`--basetemp`), its ngspice runs
  under build/sim/<worker>/ and the DRC gallery under build/drc_gallery/<worker>/; results the
  workers share (kpex netlists, ngspice values, DRC and LVS verdicts, characterizations) are
  made once under a lock and renamed into place (guidedot/cache.py; the kpex wrapper too).

At 62b0292 the slowest tests on 2 cores alone (pytest's --durations, wall): test_16's setup
(kpex of rom64x4_adverse, flat, and its covering reads at typ on the extraction) 809 s;
test_14's two 64x16 half-row reads 299 s and 287 s; test_14's corner table 195 s; test_15's
SAE-early bench 195 s; test_34's checker column 131 s; test_41's library check 120 s; test_14's
setup limits 105 s; test_16's coupling put back 68 s. test_16 starts first (conftest.LONG_FIRST),
so its 15 minutes on one worker run beside the rest. Why the run takes 13 CPU-minutes less than
the 98 stated for 02be2cf is not known here: the tests added since then only add work, so that
run most likely shared the machine.

## Ten slowest tests (2 cores, alone, bcaf475; pytest's --durations, wall per test)

| s | test |
|---|---|
| 305 | test_14_macro_corners::test_corner_table_states_these_runs[typ] (the rom16x4 every-word run at typ, shared with test_13 and the meas cross-check) |
| 184 | test_43_verilog (setup: kpex netlists of the logic cells) |
| 172 | test_14_macro_corners::test_limit_just_inside_reads_and_just_past_fails[setup] (two rom16x4 runs) |
| 161 | test_34_column_read::test_margin[checker-1-typ] (kpex of the checker and dummy stacks) |
| 113 | test_08_ctrl::test_timer_sequence[typ] (setup: kpex of the control cells) |
| 93 | test_34_column_read::test_margin[adverse1-1-typ] (kpex of its stack) |
| 90 | test_14_macro_corners::test_rom16x4_reads_at_slow (setup: the covering reads at slow) |
| 86 | test_34_column_read::test_margin[adverse0-0-typ] (kpex of its stack) |
| 65 | test_14_macro_corners::test_limit_just_inside_reads_and_just_past_fails[period] (two rom16x4 runs) |
| 62 | test_08_ctrl::test_timer_sequence[slow] |
