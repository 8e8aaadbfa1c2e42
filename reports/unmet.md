# Figures set and not yet met

One row per figure the project has set itself and does not meet yet. CI prints this file at the
end of every run; no release is cut while it holds a row. A row leaves only when the command in
it measures the target met (and the report it names says so).

| figure | target | measured | where measured | command |
|---|---|---|---|---|
| Column read margin (column bench: one sense amp's 64 bits, flat-extracted stack, t_sae 190 ps) | every read: right decision and margin > 3 x offset sigma = 66 mV at typ and slow | slow, adverse0 (a 0 among leaking 1s): 62 mV; the other 15 reads 77..231 mV. On the hierarchical extraction, which left the leaves' wiring without capacitance, the same read gave 90 mV | reports/column_read.md | `python -m guidedot.bench.column --mux gd_colmux4p` |
| ME-NAND4 select delay against the best CMOS NAND4 path (address -> wordline, after extraction) | ME faster by 35 % at the load where ME is meant to win; at least no slower | ME slower by 21-26 % (typ) and 16-20 % (slow) at 16/64/256 columns; no crossover up to 256 columns | reports/me_vs_cmos.md | `make report` |
| Sense margin at the SAE instant on the flat-extracted column stack (column bench) | >= 6 sigma of the combined offset | not run since the sense instant follows the replica bitline: the column bench (reports/column_read.md) still times SAE 190 ps after the wordline. On the flat-extracted macro it is met at typ and slow (commits 842b716, 8b792d8): rom16x4 every word, stored 0 / stored 1 at least +249 / +355 mV typ (10.3 / 14.7 sigma) and +209 / +324 slow (8.7 / 13.5); the 64x16 checkerboard, address and adverse images' covering reads +215 / +388 typ (8.8 / 16.0) and +177 / +354 slow (7.4 / 14.7); fast not run after extraction | reports/readback.md (After extraction), reports/column_read.md | `python -m guidedot.bench.column --mux gd_colmux4p` |
| 64x16 macro area, goal | <= 7,500 um2 (the floor, <= 15,240 um2 of RM_IHPSG13_1P_64x16, is met) | 13,274 um2 (113.28 x 117.18 um, 12.96 um2 per bit; bits 28 %, column periphery 24 %, decoder 21 %, control 12 %) | docs/macro.md | `make macro` |
| 64x16 clock-to-DOUT after extraction | <= 0.8 ns typ, <= 1.3 ns slow | the flat extraction of the checkerboard, its covering reads, with the read path drawn faster (commit 8fcf56b): typ 1.75..1.78 ns (4 ns clock), slow 2.85..2.93 ns (6 ns clock); CLK -> SAE 1.27..1.37 / 2.05..2.26 ns. Before it (three images, commits 842b716 / 8b792d8): typ 1.89..2.02 ns, slow 3.05..3.30 ns (the bit cells' shield adds about 50 ps: every bitline, the replica among them, carries 40 % more) | reports/readback.md (The read path drawn faster; After extraction) | `python -m guidedot.bench.stages tests/cases/rom64x16_checker.yaml --corner C --netlist pex`; `make readback-extracted` |
| 64x16 energy per read after extraction | <= 5 pJ | the flat extraction's covering reads at typ, VCC 1.2 V: VDD 4.00..5.78 pJ + VCC 2.48..3.69 pJ (slow: 3.16..4.63 + 1.72..2.80 pJ); rom16x4 every word typ 2.54..2.90 + 0.69..1.65 pJ | reports/readback_extracted.md | `make readback-extracted` |
| Read-back of every word of two images after extraction | zero errors at typ, slow, fast | zero errors where run: rom16x4 every word and the covering reads of the 64x16 checkerboard, address and adverse images, flat-extracted, at typ (4 ns) and slow (6 ns) and every VCC point; not run: the 64x16's every word after extraction (each run of 68 edges about an hour of one core at typ) and the fast corner after extraction | reports/readback.md (After extraction) | `make readback-extracted` |
| Monte Carlo of the decoder-plus-sense path | zero read errors, >= 1000 samples per corner | not run (no macro); the ME dot alone: reports/mc.md | - | - |
| Reference current into gd_febias (gd_iref) inside the range the safety bench covers | 20..150 uA at typ, slow, fast and VDD 1.08..1.32 V | 86.8 (slow, 1.08 V) .. 235.1 uA (fast, 1.32 V); 149.8 uA typ 1.2 V, 184.1 typ 1.32 V, 192.5 fast 1.2 V: above 150 uA at 4 of 9 points (gd_febias's diode sits at ~0.95 V, leaving ~0.2 V across the resistor) | tests/test_08_ctrl.py (test_iref_current) | `python -m guidedot.bench.ctrl` |
| VCL inside the range the safety bench covers, in the 64x16 | the clamp node's swing in a read (0.08..0.61 V over the corners) inside what the safety bench simulated (-0.07..0.48 V), or the npn13G2 limits checked in the macro's own transient | the low side (which sets the worst reverse Vbe) is covered at every corner; the top, 0.53 V typ and 0.61 V fast, is not (a higher VCL lowers the reverse Vbe; Vce does not depend on it). Four Schottky diodes or 190 fF of decoupling bring it to 0.52 V and move no read. VG: stiffening or holding it moves no read the right way (its level, not its swing, sets the restorers' speed), so nothing is added to it | reports/readback.md (Bias nodes) | `python -m guidedot.bench.macro_read tests/cases/rom64x16_address.yaml --corner fast --period 3e-9 --covering` |
| Shortest period, setup and hold of A and CS for every macro | searched at every corner for every size | on the drawn circuit (commit 8fcf56b, CDL): rom16x4 every limit at typ, slow and fast (period 1856 / 2994 / 1206 ps; A setup 66 / 106 / 45, hold 5 / -16 / 5; CS setup 45 / 66 / 25, hold -16 / -36 / -16 ps; reports/readback.md). After that commit, the same command (8 runs each; the lines are not yet in reports/readback.md, whose rows the datasheets cite by line): rom4x1 period 1775 / 2831 / 1206 ps, A setup 66 / 106 / 45, hold 5 / -16 / 5, CS setup 45 / 66 / 25, hold -16 / -36 / -16 ps; rom44x7 period at typ 1938 ps (1856 fails); the 64x16 address image's period at typ 1938 ps (1875 fails; 7 runs, range 1000..3000 ps, 3 ns clock). Not searched on it: rom44x7's other limits and corners, the 64x16's other limits and corners (its limits in reports/readback.md are of the fixed-chain timer, commit 3f2bcfa and earlier) | reports/readback.md (The limits searched on the drawn circuit) | `python -m guidedot.bench.macro_read CONFIG --corner C --search KIND --range FAIL PASS --steps N` |
| The corner read-backs in CI (a 2-core run within 45 min) | rom16x4 every word at typ and slow, the 64x16 checkerboard (or its covering reads) at typ, the address image with two words swapped failing | rom16x4 every word at typ and its covering reads at slow (every word at slow not in CI: the 2-core budget); the 64x16 at typ on its covering reads split between the images (checkerboard lower half rows, address image upper; every wordline once, every amp both values) and the address image with words 5 and 12 swapped failing at exactly those reads ; after extraction, rom64x4_adverse's covering reads at typ at 6 sigma on both sides and the coupling put back failing (test_16) | tests/test_14_macro_corners.py, tests/test_16_macro_extracted.py, reports/ci_time.md | `make test` |
| Clock-to-DOUT and the shortest period with the sense instant from the replica bitline | no later than with the fixed chain, and 6 sigma on both sides kept: 64x16 typ clock-to-DOUT <= 1.17 ns on the CDL and <= 1.62 ns after extraction; slow <= 1.93 ns on the CDL; shortest period no longer (rom16x4 typ 1288 ps, 64x16 typ 1375 ps) | with the read path drawn faster (commit 8fcf56b: SE NAND2s two fingers, the wordline drivers' MCG three fingers and Y's PMOS two, F1's PMOS 2 / 2 / 3, SAEB's NAND in gd_saedrv at four fingers), the 64x16 checkerboard's covering reads: CDL typ 1248..1281 ps (was 1429..1445), CDL slow 2034..2104 ps (was 2297..2328), extracted typ 1747..1782 ps (was 1979..2011), extracted slow 2847..2927 ps at 6 ns; least margin stored 0 / stored 1 +242 / +381 mV CDL typ, +211 / +395 extracted typ, +177 / +357 extracted slow (all above 6 sigma). Stages (CLK -> WL, WL -> trip, trip -> SAE, SAE -> DOUT): CDL typ 594..633 / 105..107 / 208..209 / 311..335 ps, extracted typ 742..853 / 223..233 / 295..296 / 411..429 ps. Shortest period not met: rom16x4 1856 / 2994 / 1206 ps at typ / slow / fast (fixed chain 1288 / 2100 / 881), the 64x16 at typ 1938 ps (fixed chain 1375): the timer's reset waits on the replica's precharge (RUN's end -> precharge 253 ps, the replica's half-swing -> SAEF's fall 293 ps, five reset stages 243 ps; the post-SAEF stages' 0.28 um devices hold RUN 535 ps after SAEF). Pre-layout what-if: those stages at 0.20 um give 1694 ps at typ. Negatives kept in reports/read_speed.md (REF capacitor: stored-0 margin falls to +63 mV at 32 um2) | reports/readback.md (The read path drawn faster), reports/read_speed.md | `python -m guidedot.bench.stages CONFIG --corner C [--netlist pex]`; `python -m guidedot.bench.macro_read CONFIG --search period --range FAIL PASS` |
| Damaged copy: SAE a wordline-driver stage early (gd_timer's replica input on the reference row's bitline RBL0 in a copy of rom16x4's CDL) | caught by the 6-sigma margin at the SAE instant (tests/faults/netlists.py, replica_on_reference_bitline) | not caught since the read path was drawn faster (commit 8fcf56b): SAE comes 81..107 ps earlier (707 ps after CLK against 788..818), and the covering reads at typ still clear 6 sigma (least margin stored 0 +241 mV, stored 1 +264 mV against +242 / +343 mV as built; the gate 141 mV): the stored-1 side's surplus takes the stage. A copy with SAE before any wordline (the replica input on PCHB_N) is caught; this one still runs and is checked to stay a miss | tests/test_15_sense_margin.py | `python -m pytest tests/test_15_sense_margin.py -k sae` |
