# Figures set and not yet met

One row per figure the project has set itself and does not meet yet. CI prints this file at the
end of every run; no release is cut while it holds a row. A row leaves only when the command in
it measures the target met (and the report it names says so).

| figure | target | measured | where measured | command |
|---|---|---|---|---|
| ME-NAND4 select delay against the best CMOS NAND4 path (address -> wordline, after extraction) | ME faster by 35 % at the load where ME is meant to win; at least no slower | ME slower by 21-26 % (typ) and 16-20 % (slow) at 16/64/256 columns; no crossover up to 256 columns | reports/me_vs_cmos.md | `make report` |
| Sense margin at the SAE instant (before regeneration, kickback excluded) | >= 6 sigma of the combined offset (sense amp, reference, bitline) at typ, slow and fast | -42..-55 mV on every 0 read (typ, slow); fast not run; reference error not measured apart | reports/column_read.md | `python -m guidedot.bench.column --mux gd_colmux4p` |
| 64x16 macro area, goal | <= 7,500 um2 (the floor, <= 15,240 um2 of RM_IHPSG13_1P_64x16, is met) | 13,274 um2 (113.28 x 117.18 um, 12.96 um2 per bit; bits 28 %, column periphery 24 %, decoder 21 %, control 12 %) | docs/macro.md | `make macro` |
| 64x16 clock-to-DOUT after extraction | <= 0.8 ns typ, <= 1.3 ns slow | not measured after extraction; on the CDL rom16x4 reads in 1.06..1.15 ns typ, 1.70..1.83 ns slow, 0.71..0.77 ns fast | reports/readback.md | `make readback CONFIG=... CORNER=...` |
| 64x16 energy per read after extraction | <= 5 pJ | not measured (no macro) | - | - |
| Read-back of every word of two images after extraction | zero errors at typ, slow, fast | not run after extraction; on the CDL: rom16x4 every word at typ, slow and fast, rom64x16_checker every word at typ (margin at SAE -24..+169 mV: a stored 1 at SAE is 19..106 mV below REF, 24 mV above it on the read after a wake-up edge; regeneration settles them) | reports/readback.md | `make readback CONFIG=... CORNER=...` |
| Monte Carlo of the decoder-plus-sense path | zero read errors, >= 1000 samples per corner | not run (no macro); the ME dot alone: reports/mc.md | - | - |
| Reference current into gd_febias (gd_iref) inside the range the safety bench covers | 20..150 uA at typ, slow, fast and VDD 1.08..1.32 V | 86.8 (slow, 1.08 V) .. 235.1 uA (fast, 1.32 V); 149.8 uA typ 1.2 V, 184.1 typ 1.32 V, 192.5 fast 1.2 V: above 150 uA at 4 of 9 points (gd_febias's diode sits at ~0.95 V, leaving ~0.2 V across the resistor) | tests/test_08_ctrl.py (test_iref_current) | `python -m guidedot.bench.ctrl` |
