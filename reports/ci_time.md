# CI time

`bash .ci/run` (venv from scratch, `make cells abut`, `make test` = pytest -n nproc --dist
worksteal) on a fresh clone of main, this machine (8 vCPU Xeon, 24 GB). Targets: at most 15 min
wall on 8 cores, at most 45 min on 2 cores (`taskset -c 0,1`), no check dropped or weakened.

| run | commit | cores | tests | wall (whole .ci/run) | pytest |
|---|---|---|---|---|---|
| before (main as it was) | 80d08da | 8 | 681 passed | 20 m 31 s | 19 m 31 s |
| after | 8ec5277 | 8 | 703 passed | 14 m 47 s | 13 m 34 s |
| after | 8ec5277 | 2 | 703 passed | 68 m 20 s | 66 m 39 s |
| after, quieter (cores 2-3; a 4-core run on 4-7 for its first 31 min) | 8ec5277 | 2 | - | over 49 min (92 % of the tests done at 48 min) | - |

The 2-core run shared the machine with clean-clone runs pinned to the other six cores for its
first 58 minutes (the check that main stays green), so its time is an upper bound; it still misses
the 45-minute target (reports/unmet.md). It also ran each worker's ngspice pool and KLayout's DRC
threads at the machine's 8 cores on 2, which the next commit limits to the cores the process may
use. The CPU left is mostly simulation that a check needs as it is: the safety matrix (192 cases,
a 117 ns transient at 5 ps steps each; a 25 ps step misses the reverse-Vbe peaks by 20 mV, so the
step stays), the Liberty characterization of every cell at two corners, and kpex of the column
stacks.

Clean-clone runs of 2e1861b: cores 4-7, 31 m 16 s (703 passed). Clean-clone runs of 8ec5277 (`bash .ci/run`, CI=true): 8 cores 14 m 47 s; cores 2-7, 21 m 50 s and
21 m 57 s (703 passed each); cores 0-1, 68 m 20 s (703 passed).

## Where the time went, and what changed

CPU per test module, measured before the change (sum over workers, 119 CPU-minutes in all): the
safety matrix 30, Liberty 28, cell and array DRC 12, sequential characterization 11, column read 11.

- The kit DRC runs in its flat mode (`guidedot/signoff/kit.py`): the same rule deck; on our cells
  1.1-1.5x faster than deep mode and on the arrays 1.6-3.5x (gd_abut_std 74 s -> 21 s alone).
- A kit DRC or LVS verdict, an ngspice run and a characterization are made once per content of
  their inputs (`guidedot/cache.py`, build/memo/): tests that check the same layout or simulate the
  same deck share one run (several test modules DRC, LVS and simulate the same cells).
- The Liberty check is one test per cell and corner (was one test of 11 minutes on one worker);
  the sequential cells' characterization is shared with the tests of test_42.
- `make block` signs the block off once; its tests read that DRC and LVS instead of running them again.
- The longest modules are scheduled first and idle workers steal queued tests.
- kpex runs take one lock per cell instead of one lock for all (they queued behind each other).

## Ten slowest tests (8 cores, after)

| s | test |
|---|---|
| 286 | test_34_column_read::test_margin[checker-1-typ] (kpex of two column stacks) |
| 265 | test_34_column_read::test_margin[adverse1-1-typ] |
| 207 | test_42_char_seq (setup: gd_senseamp characterization, typ) |
| 179 | test_34_column_read::test_margin[adverse0-0-typ] |
| 175 | test_41_liberty::test_committed_cell_equals_regenerated[gd_senseamp-slow] |
| 134 | test_41_liberty::test_committed_cell_equals_regenerated[gd_menand4_n1-slow] |
| 125 | test_41_liberty::test_committed_cell_equals_regenerated[gd_menand4_n2-slow] |
| 110 | test_43_verilog (setup: kpex netlists of the logic cells) |
| 110 | test_37_wldrvclk (setup: kpex of the bank) |
| 104 | test_41_liberty::test_committed_cell_equals_regenerated[gd_menand4_n2-typ] |

## No race

Every file the tests write under build/ is made under its own lock and renamed into place
(`guidedot/cache.py`); a tiled cell is made once per process (`guidedot/tile.py`). Shown by

    for i in 1 2 3 4 5; do rm -rf build && make cells abut && \
      .venv/bin/python -m pytest -q -n 8 tests/test_34_column_read.py tests/test_33_wldrv.py tests/test_37_wldrvclk.py; done

five times 43 passed (5 to 12 minutes each, on 6 cores shared with other runs).
