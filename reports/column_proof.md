# Column read: every read the CI gates, kept by digest

One sense amp's 64 bits on the flat kpex extraction of the tiled column stack (gd_colmux4p), REF from the dummy column (MERGE 3, REFCELLS 1, shared by 16 sense amps), SAE 190 ps after the wordline: guidedot/bench/column.py, sim/col_read.sp. reports/column_read.md tells how the bench came to be; this file keeps the figures tests/test_34 checks. Generated; do not edit by hand.

Run: commit `d4dc9bf`, command `make column-proof`.

Inputs digest (sha1 of the bench code, decks, netlists or layout key, kit models and ngspice): `27920a43b14035aa96128f1f124fe424a14f7c2a`

## Every read

| corner | pattern | read | t_sae ps | BL at WL V | BL swing V | DL at WL V | DL at SAE V | REF at SAE V | margin at SAE mV | DL regen V | REF regen V | margin mV | need mV | decision | WL->Q ps | pass |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| typ | checker | 1 | 190 | 1.3550 | 0.9672 | 1.3463 | 0.7106 | 1.1133 | 402.7 | 0.6256 | 0.8566 | 231.0 | 65.7 | 1 | 449.3 | yes |
| typ | checker | 0 | 190 | 1.3519 | 0.3571 | 1.3444 | 1.0325 | 1.1136 | -81.1 | 0.9477 | 0.8570 | 90.7 | 65.7 | 0 | 439.4 | yes |
| typ | adverse1 | 1 | 190 | 1.3799 | 0.9806 | 1.3689 | 0.7233 | 1.1133 | 390.0 | 0.6334 | 0.8566 | 223.1 | 65.7 | 1 | 449.7 | yes |
| typ | adverse0 | 0 | 190 | 1.3353 | 0.3531 | 1.3294 | 1.0185 | 1.1136 | -95.1 | 0.9367 | 0.8570 | 79.7 | 65.7 | 0 | 447.1 | yes |
| slow | checker | 1 | 190 | 1.2230 | 0.5136 | 1.2130 | 0.8267 | 1.1133 | 286.6 | 0.7436 | 0.9042 | 160.5 | 65.7 | 1 | 542.2 | yes |
| slow | checker | 0 | 190 | 1.2199 | 0.2042 | 1.2116 | 1.0516 | 1.1136 | -62.0 | 0.9819 | 0.9050 | 76.9 | 65.7 | 0 | 593.6 | yes |
| slow | adverse1 | 1 | 190 | 1.2486 | 0.5168 | 1.2348 | 0.8472 | 1.1134 | 266.2 | 0.7608 | 0.9042 | 143.5 | 65.7 | 1 | 551.4 | yes |
| slow | adverse0 | 0 | 190 | 1.2032 | 0.2036 | 1.1975 | 1.0344 | 1.1136 | -79.2 | 0.9672 | 0.9049 | 62.3 | 65.7 | 0 | 613.8 | NO |

## How the gate is read

A read passes with the right decision (Q / QB settled apart past 90 / 10 % of VDD) and margin > need = 3 x the sense amp's offset sigma 21.9 mV (100-sample Monte Carlo, reports/column_read.md). Margin: DL - REF (a 0) or REF - DL (a 1) 35 ps after SAE 50 %, while the amp regenerates. VDD 1.2 V typ (25 C), 1.08 V slow (125 C).
Reads that miss and stay rows of reports/unmet.md: slow adverse0 read 0.
CI (tests/test_34_column_read.py) runs again the passing read of least margin of each corner (typ: adverse0 read 0, 79.7 mV, slow: checker read 0, 76.9 mV) and every read that misses, and compares each figure with this table within 1 mV (2 ps for WL->Q).
The run: 8 reads, 137 s wall with 3 ngspice at a time (the stacks extracted first, one at a time; a read or extraction already made is taken from build/); ngspice took 522 s over the 8 reads when each ran (59..70 s a read, kept with its result).
