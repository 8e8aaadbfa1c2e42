# Figures set and not yet met

One row per figure the project has set itself and does not meet yet. CI prints this file at the
end of every run; no release is cut while it holds a row. A row leaves only when the command in
it measures the target met (and the report it names says so).

| figure | target | measured | where measured | command |
|---|---|---|---|---|
| Column read margin (column bench: one sense amp's 64 bits, flat-extracted stack, t_sae 190 ps) | every read: right decision and margin > 3 x offset sigma = 66 mV at typ and slow | slow, adverse0 (a 0 among leaking 1s): 62.3 mV; the other 7 gated reads 76.9..231.0 mV (reports/column_proof.md). On the hierarchical extraction, which left the leaves' wiring without capacitance, the same read gave 90 mV | reports/column_proof.md (kept by digest; test_34 runs the miss again in every CI run) | `make column-proof` |
| ME-NAND4 select delay against the best CMOS NAND4 path (address -> wordline, after extraction) | ME faster by 35 % at the load where ME is meant to win; at least no slower | ME slower by 21-26 % (typ) and 16-20 % (slow) at 16/64/256 columns; no crossover up to 256 columns | reports/me_vs_cmos.md | `make report` |
| Sense margin at the SAE instant on the flat-extracted column stack (column bench) | >= 6 sigma of the combined offset | not run since the sense instant follows the replica bitline: the column bench (reports/column_read.md) still times SAE 190 ps after the wordline. On the flat-extracted macro it is met at typ and slow (commits 842b716, 8b792d8): rom16x4 every word, stored 0 / stored 1 at least +249 / +355 mV typ (10.3 / 14.7 sigma) and +209 / +324 slow (8.7 / 13.5); the 64x16 checkerboard, address and adverse images' covering reads +215 / +388 typ (8.8 / 16.0) and +177 / +354 slow (7.4 / 14.7); fast not run after extraction | reports/readback.md (After extraction), reports/column_read.md | `python -m guidedot.bench.column --mux gd_colmux4p` |
| 64x16 macro area, goal | <= 7,500 um2 (the floor, <= 15,240 um2 of RM_IHPSG13_1P_64x16, is met) | 13,274 um2 (113.28 x 117.18 um, 12.96 um2 per bit; bits 28 %, column periphery 24 %, decoder 21 %, control 12 %) | docs/macro.md | `make macro` |
| 64x16 clock-to-DOUT after extraction | <= 0.8 ns typ, <= 1.3 ns slow | the flat extraction of the checkerboard, its covering reads, with the reset out of the cycle (the circuit of 9bb5074, runs at 5190b25): typ 1.75..1.76 ns (4 ns clock), slow 2.90..2.98 ns (6 ns clock); CLK -> SAE 1.29..1.35 / 2.10..2.31 ns. With the read path drawn faster (commit 8fcf56b): typ 1.75..1.78 ns, slow 2.85..2.93 ns; CLK -> SAE 1.27..1.37 / 2.05..2.26 ns. Before it (three images, commits 842b716 / 8b792d8): typ 1.89..2.02 ns, slow 3.05..3.30 ns (the bit cells' shield adds about 50 ps: every bitline, the replica among them, carries 40 % more) | reports/readback.md (The read path drawn faster; After extraction) | `python -m guidedot.bench.stages tests/cases/rom64x16_checker.yaml --corner C --netlist pex`; `make readback-extracted` |
| 64x16 energy per read after extraction | <= 5 pJ | the 64x16 checkerboard's flat extraction, circuit of 9bb5074 (runs at 5190b25; reports/readback.md, The reset out of the cycle): typ VDD 4.89..5.90 + VCC 5.61..6.20 pJ, slow (6 ns) VDD 3.85..4.71 + VCC 1.70..2.79 pJ. Before (reports/readback_extracted.md): the flat extraction's covering reads at typ, VCC 1.2 V: VDD 4.00..5.78 pJ + VCC 2.48..3.69 pJ (slow: 3.16..4.63 + 1.72..2.80 pJ); rom16x4 every word typ 2.54..2.90 + 0.69..1.65 pJ | reports/readback_extracted.md | `make readback-extracted` |
| Read-back of every word of two images after extraction | zero errors at typ, slow, fast | not built as a kept proof (every word of two 64x16 images, flat-extracted, at typ and slow); zero errors where run: rom16x4 every word and the covering reads of the 64x16 checkerboard, address and adverse images, flat-extracted, at typ (4 ns) and slow (6 ns) and every VCC point; not run: the 64x16's every word after extraction (each run of 68 edges about an hour of one core at typ) and the fast corner after extraction | reports/readback.md (After extraction) | `make readback-extracted` |
| Monte Carlo of the extracted decoder-plus-sense path, CI batch | zero read errors in at least 20 samples at each of typ, slow and fast, on the worst-case checkerboard, every run | not built (no bench: the ME dot alone is in reports/mc.md) | - | `python -m pytest tests/test_23_macro_mc.py` (not built) |
| Monte Carlo of the extracted decoder-plus-sense path, full samples | zero read errors, >= 1000 samples per corner, kept by digest | not built | - | `make mc-macro` (not built) |
| Reference current into gd_febias (gd_iref) inside the range the safety bench covers | 20..150 uA at typ, slow, fast and VDD 1.08..1.32 V | 86.8 (slow, 1.08 V) .. 235.1 uA (fast, 1.32 V); 149.8 uA typ 1.2 V, 184.1 typ 1.32 V, 192.5 fast 1.2 V: above 150 uA at 4 of 9 points (gd_febias's diode sits at ~0.95 V, leaving ~0.2 V across the resistor) | tests/test_08_ctrl.py (test_iref_current) | `python -m guidedot.bench.ctrl` |
| VCL inside the range the safety bench covers, in the 64x16 | the clamp node's swing in a read (0.08..0.61 V over the corners) inside what the safety bench simulated (-0.07..0.48 V), or the npn13G2 limits checked in the macro's own transient | the low side (which sets the worst reverse Vbe) is covered at every corner; the top, 0.53 V typ and 0.61 V fast, is not (a higher VCL lowers the reverse Vbe; Vce does not depend on it). Four Schottky diodes or 190 fF of decoupling bring it to 0.52 V and move no read. VG: stiffening or holding it moves no read the right way (its level, not its swing, sets the restorers' speed), so nothing is added to it | reports/readback.md (Bias nodes) | `python -m guidedot.bench.macro_read tests/cases/rom64x16_address.yaml --corner fast --period 3e-9 --covering` |
| Shortest period, setup and hold of A and CS for every macro | searched at every corner for every size | with the reset out of the cycle (commit 9bb5074, CDL; reports/readback.md, "The reset out of the cycle"; the lines of 5190b25 on the same circuit): rom16x4 period 1375 / 2325 / 919 ps at typ / slow / fast, A setup 66 / 106 / 45 ps, hold 5 / -16 / 5 ps, CS setup 45 / 66 / 25 ps, CS hold -16 / -36 / -16 ps; rom4x1 period 1344 / 2175 / 897 ps, A and CS setup and hold equal to rom16x4's at every corner; rom44x7 period at typ 1431 ps; the 64x16 address image's period 1500 / 2550 / 995 ps, A setup 66, hold 5, CS setup 45, CS hold -16 ps at typ. Not searched on this circuit: rom44x7's setup and hold at every corner and its period at slow and fast, the 64x16's setup and hold at slow and fast | reports/readback.md (The reset out of the cycle) | `python -m guidedot.bench.macro_read CONFIG --corner C --search KIND --range FAIL PASS --steps N` |
| The corner read-backs in CI (a 2-core run within 45 min) | rom16x4 every word at typ and slow, the 64x16 checkerboard (or its covering reads) at typ, the address image with two words swapped failing | in every CI run: rom16x4 every word at typ (one run that tests 13, 14, 15 and 18 share) and its covering reads at slow; the 64x16's half-row reads at typ kept by digest (reports/read_proof.md) with the parts of each side's least margin made again; after extraction, rom64x1_adverse (16-row bitlines, both neighbours, the replica) extracted and its deciding parts read at typ at 6 sigma on both sides, the coupling put back failing; rom64x4_adverse's covering reads after extraction kept by digest; two differing words of a rerun 64x16 image swapped in the expected data fail exactly those reads. Not in CI: rom16x4's every word at slow (the 2-core budget), the address image's own swap unless a part of it decides the gate | tests/test_13_macro_read.py, tests/test_14_macro_corners.py, tests/test_16_macro_extracted.py, reports/read_proof.md, reports/ci_time.md | `make test`; `make read-proof` |
| Clock-to-DOUT and the shortest period with the sense instant from the replica bitline | no later than with the fixed chain, and 6 sigma on both sides kept: 64x16 typ clock-to-DOUT <= 1.17 ns on the CDL and <= 1.62 ns after extraction; slow <= 1.93 ns on the CDL; shortest period no longer (rom16x4 typ 1288 ps, 64x16 typ 1375 ps) | with the reset out of the cycle (commit 9bb5074: the fallback chain's last stage reset by RUN's end, a RUN-gated pull-up on TBL, the stages after SAEF at 0.20 um): shortest period rom16x4 1375 / 2325 / 919 ps at typ / slow / fast (the drawn circuit of 8fcf56b: 1856 / 2994 / 1206; fixed chain 1288 / 2100 / 881), the 64x16 at typ 1500 ps (8fcf56b 1938, fixed chain 1375), at slow 2550 ps (fixed chain 2203, searched at a 3 ns period): 87 ps (rom16x4) and 125 ps (64x16) short at typ. What holds it now: the RUN latch from RSTB's fall to RUN's (about 230 ps), SAEF's fall after TBL is back (about 120 ps, F1's strong pull-up) and the five-stage reset to RSTB (about 190 ps); R3 as a plain inverter does not help (reports/read_speed.md). Clock-to-DOUT, the 64x16 checkerboard's covering reads on the CDL: typ 1259..1291 ps, slow 2052..2121 ps (8fcf56b 1248..1281 / 2034..2104: the pull-up's drains load the replica, about 10 ps); least margin stored 0 / stored 1 +242 / +383 mV typ, +206 / +348 mV slow (above 6 sigma). After extraction (the circuit of 9bb5074, runs at 5190b25): typ 1751..1764 ps, slow 2897..2980 ps at 6 ns, least margin +213 / +400 and +180 / +361 mV; stages typ 735..804 / 242..252 / 306..307 / 411..429 ps, slow 1180..1404 / 400..417 / 506..508 / 672..699 ps (8fcf56b: 1747..1782 and 2847..2927 ps). Tried on the CDL since (reports/read_speed.md, commit fc1bc25): a push back on REF against the amps' kickback (the stored-1 decisions 34..69 ps sooner, the stored-0 margin down to +96 / +4 mV: negative), the address register's predrivers (later: negative), an NMOS on R pulling DOUT down (the falling reads up to 119 ps sooner, the worst read not: it rises after the slowest stored-1 decision). Stages at 9bb5074 (CLK -> WL, WL -> trip, trip -> SAE, SAE -> DOUT): CDL typ 594..633 / 113..115 / 210..211 / 311..334 ps. Negatives kept in reports/read_speed.md (REF capacitor; the timer what-ifs) | reports/readback.md (The reset out of the cycle; The read path drawn faster), reports/read_speed.md | `python -m guidedot.bench.stages CONFIG --corner C [--netlist pex]`; `python -m guidedot.bench.macro_read CONFIG --search period --range FAIL PASS` |
| Damaged copy: SAE a wordline-driver stage early (gd_timer's replica input on the reference row's bitline RBL0 in a copy of rom16x4's CDL) | caught by the 6-sigma margin at the SAE instant (tests/faults/netlists.py, replica_on_reference_bitline) | not caught since the read path was drawn faster (commit 8fcf56b): at today's tree SAE comes at 720 ps after CLK with the copy, against 798..829 ps for the design's compared reads, and the covering reads at typ still clear 6 sigma (least margin stored 0 +240 mV, stored 1 +281 mV, against +242 / +347 mV as built; the gate about 141 mV: amp sigma 22.7 mV, REF sigma 5.8 mV): the stored-1 side's surplus takes the stage. A copy with SAE before any wordline (the replica input on PCHB_N) is caught, on three edges; this one still runs on its covering reads in every CI run and is checked to stay a miss | tests/test_15_sense_margin.py | `python -m pytest tests/test_15_sense_margin.py -k sae` |
| CI on a clean clone with an empty HOME, 2 cores | within 45 min alone on 2 cores (a third of it kept free for the macro Liberty, the Monte Carlo batch and the routed block), within 20 min on 8; the project's rule is 60 min | 82 m 57 s alone on 2 cores at 5e8031e (161 CPU-min: 1665 passed, 2 failed on a digest since mended), down from 354 CPU-min at cbfa47a (78 m 38 s on 6 cores; two hours or more on 2); the 8-core run not measured on the final tree yet. What is left in every run: rom64x1_adverse's flat kpex (about 15 CPU-min, the longest chain), the macro read-backs (rom16x4 every word at typ and covering at slow, the 64x16's and the extracted macro's deciding parts, rom16x4's limits), the kit LVS of every cell, the covering parts of the kept proofs | reports/ci_time.md | `CI=true HOME=$(mktemp -d) taskset -c 0,1 bash .ci/run` |
| rom16x4 read at fast with VCC at its upper limit (1.32 V) | every word read, as at every other corner and VCC point | not run on the timer of 9bb5074: ngspice finds no operating point ("trouble with" xrom.xme0.xq0, an ME slice's npn13G2; dynamic, true gmin and source stepping fail). The same deck with `.options gminsteps=100` finds it, but the runner counts ngspice's "spice3 gmin stepping failed" line as an error, and guidedot/bench/spice.py is an input of the safety and Liberty reports' digests (both to be made again with it). Found since (commit 5c9ca32, not taken into the bench): the same every-word run with `.option gmin=1e-13` in the deck (a tenth of ngspice's default junction conductance; `macro_read.SOLVER["cdl"]` set so in a scratch call, `macro_read.simulate(rom16x4, "fast", vcc=1.32)`) finds its operating point through source stepping and reads 17 of 17 words, 2 of 2 CS-low edges kept, margin +279..+398 mV, clock-to-DOUT rise 709..741 ps, fall 732..762 ps (as at VCC 1.2 V); an operating point-only deck of the same circuit (`op` in place of `tran`, the sources at their values at 0 s) converges through source stepping with the default gmin, the transient's own operating point does not. Taking either into the bench changes every recorded read's deck | reports/readback.md (The reset out of the cycle, Every corner) | `python -m guidedot.bench.macro_read tests/cases/rom16x4.yaml --sweep --corners fast` |
| The macro's Liberty at typ and slow (from our own ngspice runs on the extracted macro) | a library per corner, every entry type checked against an independent simulation | not built (views/macro holds LEF, stub, model and datasheet, no Liberty) | - | `make lib-macro` (not built) |
| The macro placed and routed in an OpenROAD block with sg13g2_stdcell glue | routed, the merged GDS kit DRC clean and kit LVS matched, timed at typ and slow | not built (block/ routes our row cells with glue, not the macro) | - | `make block-macro` (not built) |
| The four damaged macros caught in simulation | each caught by its own check in the macro read-back | not built | - | `python -m pytest tests/test_26_damaged_macros.py` (not built) |
| Device safety in the macro transient | Vce < BVceo and reverse Vbe < BVebo on every npn13G2 of the macro at every corner, in its own read transient | not built (reports/safety.md covers the ME slice alone) | - | `make safety-macro` (not built) |
| Liberty and Verilog of the cells that have none | every logic and control cell with Liberty and Verilog | not built for gd_areg, gd_timer, gd_colsel, gd_rowctl, gd_pchdrv, gd_saedrv, gd_wldrvclk_1/_2, gd_wldrvclkh_0/_1, gd_colmux4p, gd_colmux4p_ref, gd_precharge (and the bias and clamp cells' views) | views/lib, views/verilog | `make lib` (cells to add) |
| The fast corner of the cells' Liberty | fast_1p32V_m40C beside typ and slow | not built (views/lib holds typ and slow) | views/lib | `make lib` (corner to add) |
| A PDF datasheet | the one-page datasheet as a PDF beside the markdown | not built (markdown only) | build/macro/<name>/ | `make macro` (PDF to add) |
| Next release: a latch-array register file with one write port on the same pitch | compiled, signed off and read and written after extraction | not built | - | `make regfile` (not built) |
| Next release: a small CAM whose match line reuses the emitter dot | compiled, signed off and searched after extraction | not built | - | `make cam` (not built) |
