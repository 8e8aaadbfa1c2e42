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

Two clean clones at once (69e31b9) inflate each other's CPU by about half: the macro read-backs
are memory-bound ngspice runs (test 13's rom16x4 every-word read took 480 s beside the other run,
230 s alone), so the 2-core run of that pair (48 m 25 s) is no measure of a 2-core machine alone;
its alone time is not measured this session.

Of a 2-core run, the venv takes about 45 s (uv, 1.1 GB of wheels into build/home) and the cells
and abutment arrays about 25 s; the rest is pytest. No run wrote anything into its empty HOME.

## Budget for the macro's checks

A 2-core run took 23-25 min before the macro read-back; test 13 (rom16x4 read from its pins at
typ, 4 CPU-minutes) and test 14 (rom16x4's covering reads at slow, the limits and the meas
cross-check, about 6 CPU-minutes) use the budget below. A 64x16 read costs ~30 CPU-seconds per
clock edge on the CDL: its 16 covering reads are one 12-minute ngspice run that no core count
shortens; with it (and rom16x4 every word at slow) a run took 92 CPU-minutes and 27 min on 6
cores, and a 2-core run was heading past 45 min, so it stays in reports/readback.md
(reports/unmet.md). The whole-macro checks of the issues that follow (read-back,
extraction, Liberty, Monte Carlo, the routed design) may add **30 CPU-minutes** to CI, about 15 min
wall on 2 cores, which brings a 2-core run to about 40 min and leaves 5 min for a slower machine.
What does not fit (every image at every corner and VCC, 1000-sample Monte Carlo) is made by a
`make` target outside CI and committed with the digest of its inputs, as `make lib` and `make
safety` are; CI checks the digest and makes a covering part again.

## Where the CPU goes (after, per test module, 6 cores, `-p` a per-test getrusage hook)

| module | CPU s before (8 cores) | CPU s after (6 cores) | what |
|---|---|---|---|
| test_34_column_read | 628 | 502 | kpex of four column stacks (~75 s each), ten reads at 2 ps steps |
| test_08_ctrl | 479 | 356 | kpex of the control cells; the timer bench at three corners and on four damaged netlists |
| test_20_safety | 277 | 195 | the covering part of the safety matrix (5 ps steps, needed for the reverse-Vbe peaks) |
| test_43_verilog | 150 | 187 | kpex of the logic cells (first test to need them), Icarus against ngspice |
| test_07_areg | 217 | 176 | abutment DRC with kit cells, setup/hold searches (a fixed count of steps) |
| test_37 / test_38 wldrvclk(h) | 465 | 302 | kpex of the driver banks, three corners, damaged netlists |
| test_02_drc | 591 | 83 | every leaf cell and array: now one gallery run |
| all | 69 min | 48 min | |

Per-module CPU is lower everywhere on 6 cores than on 8 (less contention); the change itself is
the DRC (about 8 CPU-min) and the ngspice thread (about 10 % of each run).

## How the time was cut (no check dropped)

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

## Ten slowest tests (2 cores, after)

| s | test |
|---|---|
| 156 | test_43_verilog (setup: kpex netlists of the logic cells) |
| 156 | test_34_column_read::test_margin[checker-1-typ] (kpex of the checker and dummy stacks) |
| 86 | test_34_column_read::test_margin[adverse1-1-typ] (kpex of its stack) |
| 85 | test_34_column_read::test_margin[adverse0-0-typ] (kpex of its stack) |
| 84 | test_08_ctrl::test_timer_sequence[typ] (setup: kpex of the control cells) |
| 69 | test_08_ctrl::test_timer_bench_catches_level_sensitive_set |
| 46 | test_31_senseamp::test_offset_mc_batch |
| 41 | test_50_block::test_flow_runs_and_routes_clean (setup: the OpenROAD flow) |
| 33 | test_08_ctrl::test_timer_bench_catches_csq_ignored |
| 30 | test_36_restorer_study::test_function_typ |
