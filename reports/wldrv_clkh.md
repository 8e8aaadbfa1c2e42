# Half-row clocked wordline drivers gd_wldrvclkh_0 / _1 after extraction

Run: commit `361905b`, command `make wldrvclkh`.

Inputs digest (sha1 of the bench code, decks, netlists or layout key, kit models and ngspice): `0fd38d1b42094e957fc989c02418aab65a20adb5`

Every figure below is made by the command above and read by CI (test 38): the digest must be
today's, every figure must meet its limit, and per limit the corner closest to it is simulated
again and must give every figure of that corner here within two units of the last digit (figures
to 4 significant digits) or the bench's resolution, whichever is larger: 0.1 ps, ngspice's
VNTOL (1 uV) for a level in mV, 0.1 mV for a level in V, its ABSTOL (1 pA) for a current.

Bench (guidedot/bench/wldrvh.py, sim/wldrvh_tran.sp), every netlist kpex 2.5D: gd_febias (IREF
150 uA, enabled), gd_clamp, gd_vgref (VG) and four gd_menand3 rows, each row's dot on a
gd_wldrvclkh_0 (SE0, lower wordline wl0_<row>) and a gd_wldrvclkh_1 (SE1, upper wl1_<row>),
every wordline 64 columns (spice.row_load, far end). A0 selects row 0 (high) or row 1 (low);
rows 2 and 3 keep one input low. Five accesses 2.5 ns apart, each an A0 edge (or none) and one
1 ns window on SE0 or SE1 opening `setup` after it: row 1 lower (no edge), row 0 lower, row 1
upper, row 0 upper, row 1 lower. Corners: typ mos_tt/hbt_typ 25 C, slow mos_ss/hbt_wcs 125 C,
fast mos_ff/hbt_bcs -40 C, VDD = VCC.

Limits: the fired wordline above 0.9 VDD 20 ps before its window closes; every other wordline
below 0.1 VDD at all times (its own deselect tail of 0.6 ns after its window excepted: max
unselected WL); select from SE inside the window (< 1000 ps); deselect inside the tail (< 600
ps); select from A0 inside setup + window. Dot levels, VG and the idle current of all eight
drivers (before the first window): recorded, compared on rerun, no limit.

## Corners

| corner | VDD V | setup ps | max unselected WL mV | dot high V | dot low V | VG V | drivers idle nA |
|---|---|---|---|---|---|---|---|
| typ | 1.200 | 100.0 | 0.1338 | 0.3956 | 0.01347 | 0.9012 | 3.837 |
| slow | 1.080 | 126.0 | 0.2260 | 0.3820 | 0.01122 | 0.8481 | 21.53 |
| fast | 1.320 | 100.0 | 0.08333 | 0.4589 | 0.01965 | 0.9760 | 6.587 |

## Accesses

| corner | access | wordline | fired WL V | select SE->WL ps | deselect SE->WL ps |
|---|---|---|---|---|---|
| typ | 0 | wl0_1 | 1.200 | 172.5 | 165.4 |
| typ | 1 | wl0_0 | 1.200 | 193.2 | 165.4 |
| typ | 2 | wl1_1 | 1.200 | 185.3 | 165.6 |
| typ | 3 | wl1_0 | 1.200 | 188.7 | 165.6 |
| typ | 4 | wl0_1 | 1.200 | 197.6 | 165.4 |
| slow | 0 | wl0_1 | 1.080 | 279.7 | 267.2 |
| slow | 1 | wl0_0 | 1.080 | 326.6 | 267.2 |
| slow | 2 | wl1_1 | 1.080 | 314.3 | 267.5 |
| slow | 3 | wl1_0 | 1.080 | 321.3 | 267.5 |
| slow | 4 | wl0_1 | 1.080 | 339.3 | 267.2 |
| fast | 0 | wl0_1 | 1.320 | 110.5 | 104.8 |
| fast | 1 | wl0_0 | 1.320 | 121.8 | 104.8 |
| fast | 2 | wl1_1 | 1.320 | 118.1 | 105.0 |
| fast | 3 | wl1_0 | 1.320 | 119.5 | 105.0 |
| fast | 4 | wl0_1 | 1.320 | 123.1 | 104.8 |

## Select from the address

| corner | access | select A0->WL ps |
|---|---|---|
| typ | 1 | 318.2 |
| typ | 2 | 310.3 |
| typ | 3 | 313.7 |
| typ | 4 | 322.6 |
| slow | 1 | 477.6 |
| slow | 2 | 465.3 |
| slow | 3 | 472.3 |
| slow | 4 | 490.3 |
| fast | 1 | 246.8 |
| fast | 2 | 243.1 |
| fast | 3 | 244.5 |
| fast | 4 | 248.1 |

<!-- Written by hand below this line: `make wldrvclkh` keeps it as it is; CI reads only the tables above. -->

## The cells

gd_wldrvclk_1's circuit (views/cdl/gd_wldrvclk_1.cdl: common gate MCG on VG, clocked foot MFT x2,
precharge MPRE, keeper MLD 0.3 / 1.0 um, buffer of 1 / 2 / 4 fingers) in one half row, so that a
decoder row (7.56 um) drives two half-row bit rows: gd_wldrvclkh_0 as drawn in the lower half (WL
at y 1.60) and gd_wldrvclkh_1 mirrored (MX) in the upper half (WL at 5.96). Both restore the same
ME dot; the _0 cell's foot and precharge take SE0, the _1 cell's SE1, so the clock picks the
wordline. Pins DOT VG SE0 SE1 WL VDD VSS in both (the other clock passes through).

| cell | size um | area um2 | per wordline |
|---|---|---|---|
| gd_wldrvclkh_0 / _1 | 8.64 x 3.78 | 32.7 | 32.7 um2 (gd_wldrvclk_1: 8.64 x 7.56, 65.3 um2) |

Layout (guidedot/cells/wldrvh.py): NMOS strip DOT | VG | NX | VG | DOT | VG | NX | SE | X | SE | NX
(the common gate MCG in three fingers); Y's PMOS in two fingers; MPRE shares the
second foot finger's poly; the keeper lies left of MPRE along the top of the PMOS band from 0.10 um
off the left edge (the ME slice keeps its devices 2 um from its edge) and shares MPRE's X
diffusion, its gate dropping on Metal1 to the VSS rail left of the NMOS; the common gate reaches
the VG strap on Metal3; then the buffer of gd_wldrv_1 (wldrv.inverter) with Act.b between the
strips. Metal4 spines edge to edge:
SE0 x 0.48, SE1 x 0.96, VG x 1.44. DOT: Metal3 on the left edge at y 2.75..3.15 (the ME slice's
DOT bar) and a Metal2 riser at x 0.36 to the top edge, where the mirrored cell's riser meets it.
WL: Metal3 y 1.36..1.75 to the right edge. VSS rail and substrate tie at y 0, VDD rail and NWell
tie at y 3.78, NWell 1.75..5.81 as the 7.56 row cells draw it (the pair makes their row frame).
No Metal5 (the ME slice's VCL / VCC / VB rails end at the shared edge).

Sign-off: kit DRC clean and LVS matched alone (tests 02 / 03 / 38); gd_abut_drvh_lvs (three rows of
gd_edge_row | gd_menand3 | the driver pair | wordline stubs | gd_edge_row, the driver column tiled
in half rows beside the ME column): DRC clean, deep LVS matched; with one upper cell built as _0
it fails (test 38).

## Earlier tables (records: not made by this run, not read by CI)

The table made at 8fcf56b (`make wldrvclkh`, then written to build/sim/wldrvh_table.md), with the bench as above:

| corner | VDD V | setup ps | select A0->WL ps, lower | select A0->WL ps, upper | select SE->WL ps, lower | select SE->WL ps, upper | deselect SE->WL ps, lower | deselect SE->WL ps, upper | max unselected WL mV | dot high / low V | VG V | drivers idle nA | function |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| typ | 1.20 | 100 | 318 / 323 | 310 / 314 | 173 / 193 / 198 | 185 / 189 | 165 / 165 / 165 | 166 / 166 | 0.1 | 0.396 / 0.013 | 0.901 | 3.84 | ok |
| slow | 1.08 | 126 | 478 / 490 | 465 / 472 | 280 / 327 / 339 | 314 / 321 | 267 / 267 / 267 | 267 / 268 | 0.2 | 0.382 / 0.011 | 0.848 | 21.53 | ok |
| fast | 1.32 | 100 | 247 / 248 | 243 / 244 | 111 / 122 / 123 | 118 / 119 | 105 / 105 / 105 | 105 / 105 | 0.1 | 0.459 / 0.020 | 0.976 | 6.59 | ok |


(drivers idle: all eight drivers of the bank together, before the first window.)

That table was made at 8fcf56b (`make wldrvclkh`), with the common gate MCG in three
fingers and Y's PMOS in two (reports/read_speed.md, wl_mcg3_yskew): select 58..82 ps earlier at typ
(A0->WL 390..405 -> 318..323 ps, SE->WL 234..280 -> 173..198 ps), deselect 13 ps later (152 -> 165
ps; 246 -> 267 ps at slow, as X's precharge now lifts three MCG drains), the unselected wordlines
and the dot levels as before, idle current 10..17 % higher. The one-finger table, made at 716e673
(`make wldrvclkh`, 38 s on 4 cores beside other runs):

| corner | VDD V | setup ps | select A0->WL ps, lower | select A0->WL ps, upper | select SE->WL ps, lower | select SE->WL ps, upper | deselect SE->WL ps, lower | deselect SE->WL ps, upper | max unselected WL mV | dot high / low V | VG V | drivers idle nA | function |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| typ | 1.20 | 100 | 390 / 405 | 359 / 367 | 251 / 265 / 280 | 234 / 242 | 152 / 152 / 152 | 152 / 152 | 0.1 | 0.395 / 0.014 | 0.901 | 3.49 | ok |
| slow | 1.08 | 126 | 587 / 639 | 536 / 557 | 400 / 436 / 488 | 385 / 406 | 246 / 247 / 247 | 247 / 247 | 0.1 | 0.381 / 0.011 | 0.848 | 18.40 | ok |
| fast | 1.32 | 100 | 293 / 296 | 276 / 278 | 162 / 168 / 171 | 151 / 153 | 96 / 96 / 96 | 96 / 96 | 0.0 | 0.458 / 0.020 | 0.976 | 6.39 | ok |

Every cell's extraction in both was checked (guidedot/signoff/pexwrap.py). The one written with this
report (f6ed063) predates later changes to gd_menand3, the half-row drivers' layout and gd_vgref;
its rows, kept for comparison (select times moved by -13..+56 ps, the deselect, levels and
currents not):

| corner | VDD V | setup ps | select A0->WL ps, lower | select A0->WL ps, upper | select SE->WL ps, lower | select SE->WL ps, upper | deselect SE->WL ps, lower | deselect SE->WL ps, upper | max unselected WL mV | dot high / low V | VG V | drivers idle nA | function |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| typ | 1.20 | 100 | 381 / 383 | 372 / 374 | 242 / 256 / 258 | 247 / 249 | 152 / 152 / 152 | 152 / 152 | 0.1 | 0.395 / 0.013 | 0.901 | 3.49 | ok |
| slow | 1.08 | 126 | 574 / 583 | 559 / 567 | 385 / 423 / 432 | 408 / 416 | 247 / 247 / 247 | 247 / 247 | 0.1 | 0.381 / 0.011 | 0.848 | 18.40 | ok |
| fast | 1.32 | 100 | 288 / 288 | 283 / 283 | 157 / 163 / 163 | 158 / 158 | 96 / 96 / 96 | 96 / 96 | 0.0 | 0.458 / 0.020 | 0.976 | 6.39 | ok |

## Against gd_wldrvclk_1 (reports/wldrv_clk.md, 64 columns)

gd_wldrvclk_1 is the one-finger circuit; clk_1 columns: reports/wldrv_clk.md's operating-point
study (setup 126 ps at slow, as here); clkh columns: the kept tables above (three fingers; the
one-finger half-row cells in brackets).

| corner | A0->WL ps: clk_1 / clkh | SE->WL ps: clk_1 / clkh | deselect ps: clk_1 / clkh | idle per driver nA: clk_1 / clkh |
|---|---|---|---|---|
| typ | 385 / 310..323 (359..405) | 260 / 173..198 (234..280) | 152 / 165 (152) | 0.43 / 0.48 (0.44) |
| slow | 579 / 465..490 (536..639) | 429 / 280..339 (385..488) | 243 / 267 (247) | 2.24 / 2.69 (2.30) |
| fast | 292 / 243..248 (276..296) | 167 / 111..123 (151..171) | 97 / 105 (96) | 0.80 / 0.82 (0.80) |

With one finger the same circuit gave the same times within about 15 % (the lower cell's select up
to 14 % slower at slow, the upper's up to 10 % faster): the half-row layout adds no wire that
matters to X or the buffer. Differences of the benches: here
the ME slice is gd_menand3 (gd_menand4_n1 there) and each of four rows has its own slice and two
drivers on the dot (there 16 rows of one driver, 15 on one shared deselected dot), so the dot
carries two common-gate sources here. Each wordline driver takes 50 % of gd_wldrvclk_1's area
(44 % with one finger).

Not done: no Liberty view; no mismatch Monte Carlo; gd_abut_std (kit cells around each row cell)
does not take half-row cells yet (its islands assume a VSS rail on both edges); the driver column
is not in the routed block; the half-row bit cells are not in this repository, so the array test
ends each wordline in a Metal3 stub and the bench loads it with spice.row_load.
