# CI time

`CI=true HOME=$(mktemp -d) bash .ci/run` on a clean clone (`git clone . "$(mktemp -d)/x"`: the
venv from an empty uv cache, the leaf cells and abutment arrays, `make test` = pytest -n nproc
--dist worksteal), on this machine (8 cores, 24 GB), cores chosen with `taskset`, nothing else
running. Targets (issue "CI back inside its hour"): at most 45 min on 2 cores (`taskset -c 0,1`),
a third of that kept free for the macro Liberty, the Monte Carlo batch and the routed block that
follow, and at most 20 min on 8 cores; the project's hard rule is 60 min. Per-test CPU below is
from a getrusage hook given by `PYTEST_ADDOPTS="-p cpuprof"` (outside the tree: wall, CPU of the
test process and its children per test item).

## Runs

| run | commit | cores | tests | wall | CPU (user + sys) |
|---|---|---|---|---|---|
| before, as measured on the issue (6 workers beside one kpex and one ngspice run) | cbfa47a | 6 (2-7) | 1445 passed | 78 m 38 s | 354 min |
| before, 8 workers, per-test CPU hook, stopped in test_16's four extractions | cbfa47a | 8 | 1429 of 1445 run, none failed | over 50 min | 191 min in the 1429 tests |
| after the cuts of this issue, alone | 5e8031e | 2 (0,1) | 1665 passed, 2 failed (reports/read_proof.md's digest: the extraction key held the leaf CDLs' absolute paths; mended in 713383f) | 82 m 57 s | 161 min (157 user + 4 system) |

The 2-core run of 5e8031e is over the 45-min target and over the 60-minute rule: a row of
reports/unmet.md. Of its 161 CPU-minutes: the tests 141, the flat extraction of rom64x1_adverse
started beside them about 15, the venv and the cells about 3, pytest's start the rest.

## Ten longest items (5e8031e, 2 cores alone; pytest's --durations, wall; CPU from the hook)

| wall s | CPU s | item | what it costs |
|---|---|---|---|
| 1198 | 368 | test_16 setup: the deciding parts of rom64x1_adverse's extracted read | waits for the flat kpex of the macro (started by `make test` at once, about 15 CPU-min, the run's longest chain), then three parts side by side (two deciding, one coupled copy) |
| 866 | 729 | test_15 setup: SAE before the wordline | rom16x4's every word at typ (19 edges, shared by tests 13, 14, 15, 18) and the typ sigma Monte Carlo (30 samples per term; since 990c8d2 kept by digest, three samples made again) |
| 358 | 357 | test_14 setup limit just inside and past | two rom16x4 runs of the search vectors |
| 327 | 439 | test_14 setup: the 64x16's deciding parts | two parts of two 3-ns edges on the 64x16's CDL, side by side |
| 309 | 307 | test_08 timer at the tightest corner | kpex of the seven control cells, the full timer run at fast |
| 296 | 295 | test_34 least-margin read at typ | kpex of two column stacks, one read at 2 ps steps |
| 272 | 215 | test_43 setup: gd_menand2 on its extraction | kpex of the logic cells |
| 226 | 325 | test_14 rom16x4 at slow, 6 sigma | the slow sigma Monte Carlo (30 samples per term; since 990c8d2 kept by digest) |
| 186 | 246 | test_16 both sides at 6 sigma | the typ sigma Monte Carlo's share on this worker (since 990c8d2 kept by digest) |
| 184 | 183 | test_14 setup: rom16x4 covering reads at slow | five edges at slow |

## Why the run took so long, and what was mended

- **One extraction per macro per run.** gdsfactory wrote a GDS's cells in the order the process
  had made them, so the same macro built in another worker gave other bytes and another key:
  rom64x4_adverse was extracted four times in one run. guidedot/draw.py write_gds writes cells by
  name, shapes and instances sorted, no timestamp; macro_read.pex_key keys the extraction on the
  GDS, the macro's CDL without its absolute .INCLUDE paths, the leaf CDLs by content and kpex's
  version (tests/test_12_macro.py: the same key in one process after another macro, in a fresh
  process and with the leaf CDLs elsewhere; one shape more gives another key). The same fault was
  found and mended in: `make cells` (a leaf GDS whose bytes did not change keeps its file and
  time, so make keeps the kpex netlists made from it), the column and half-column stacks (keyed
  on their leaf cells' GDS and CDL), the kit LVS order wrapper and pexwrap's flat GDS (KLayout
  ignored the option name used, `write_timestamps`; `gds2_write_timestamps` is the real one),
  tests/damage.py's damaged copies; and the committed digests (Liberty revision, safety report,
  every kept proof) are keyed on what each extraction is made from (cache.pex_inputs: the cell's
  GDS and CDL, the Makefile's kpex rule, the wrapper, kpex's and KLayout's versions), never on a
  netlist a run built.
- **The long proofs kept by digest** (table below, README "Results too long ...").
- **Kit DRC in galleries**: 34 DRC runs of one layout each became 5.
## What left every run and what still runs, per test

Each long proof is a make target whose committed report states its run (commit, command) and the
digest of every input (guidedot/bench/proof.py); CI checks the digest, every figure against its
limit, and makes the deciding part again. Every damaged copy is still planted and caught in every run.

| test | made by the target only (kept by digest) | still in every CI run |
|---|---|---|
| test_16 (extracted macro) | `make read-proof`: rom64x4_adverse's 16 covering reads on its flat extraction (was test_16's CI run: kpex of the 64x4, 20-27 min of one core, made once per worker: four times in a 6-worker run) | kpex of rom64x1_adverse (the same 16-row bitlines, both neighbours, the replica, one amp), made once per run; the parts of its least stored-0 and stored-1 margins (two edges each) side by side with the coupled copy's part; the shield, naming and refusal tests |
| test_14 (64x16, slow, limits) | `make read-proof`: the 64x16's 16 half-row reads at typ (was two runs of 9 edges, 12-14 min each loaded) | the two parts that decide the 64x16 gate (two edges each, side by side), compared with the report and at 6 sigma; two differing words swapped failing exactly those reads; rom16x4 covering reads at slow; the period and setup limits just inside and past; the corner-table row and ngspice's meas on test_13's run; the report's checks on reports written in the test |
| test_13, test_18 | - | rom16x4 every word at typ: one run (19 edges) shared by tests 13, 14, 15 and 18 |
| test_15 (damaged timers) | - | SAE before the wordline: three edges (was five) beside test_13's run cut to the same edges; SAE a stage early (unmet row): its five covering edges |
| test_34 (column read) | `make column-proof`: the five reads that do not decide a gate, and the kpex of their stack | the least-margin read at typ and at slow, the read that misses (an unmet row), both damaged copies on the typ read |
| test_08 (read control) | `make ctrl-proof`: the timer at typ and slow | the timer at its tightest corner (fast), colsel, rowctl and iref at every corner; each damaged netlist on the shortest timer run that catches it, beside its control on the same run |
| test_33, test_37, test_38 (wordline drivers) | `make wldrvclk`, `make wldrvclkh`: every corner and load | the corner closest to each limit (two reruns each); each damaged netlist on a one-row bench beside its control |
| tests 02, 05, 06, 07, 09, 12, 30, 39 (kit DRC) | - | the same checks in 5 kit DRC runs instead of 34: the damaged copies and clean arrays in one shared gallery (tests/drc_batch.py), the four macros in one, test_02's run tests on runs that happen anyway |

