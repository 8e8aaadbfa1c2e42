# Liberty characterization

Generated at commit 05da618 by `python -m guidedot.views.liberty --report` (`make lib`) in 1 s wall (ngspice decks <= 3 at once, kpex netlists). See the header comment of views/lib/*.lib for biasing, thresholds, leakage and internal power.

Dot high (voltage_map VDOT): typ_1p20V_25C 0.399 V, slow_1p08V_125C 0.387 V.

Mid point of each table: input transition 0.15 ns, load index_2[2] (0.01 pF on DOT / Y, 0.025 pF on WL). Delays in ps; first related pin (the others are in the library).

| cell | corner | related | cell_rise | cell_fall | rise_transition | fall_transition | input cap fF | leakage (idle) uW |
|---|---|---|---|---|---|---|---|---|
| gd_menand2 | typ_1p20V_25C | A0 | 109 | 132 | 26 | 50 | 3.91 | 193.8 |
| gd_menand3 | typ_1p20V_25C | A0 | 110 | 133 | 26 | 55 | 3.91 | 193.8 |
| gd_menand4_n1 | typ_1p20V_25C | A0 | 111 | 135 | 26 | 62 | 3.92 | 193.8 |
| gd_menand4_n2 | typ_1p20V_25C | A0 | 130 | 154 | 28 | 78 | 3.93 | 197.1 |
| gd_nand4_cmos | typ_1p20V_25C | A | 115 | 176 | 78 | 154 | 4.05 | 4.106e-05 |
| gd_wldrv_1 | typ_1p20V_25C | DOT | 232 | 540 | 40 | 38 | 10.78 | 2.4 |
| gd_wldrv_2 | typ_1p20V_25C | DOT | 251 | 578 | 30 | 34 | 10.78 | 2.401 |
| gd_wldrv_cmos | typ_1p20V_25C | A | 199 | 189 | 30 | 29 | 3.94 | 0.0008653 |
| gd_menand2 | slow_1p08V_125C | A0 | 151 | 149 | 37 | 77 | 3.83 | 101.9 |
| gd_menand3 | slow_1p08V_125C | A0 | 152 | 152 | 38 | 88 | 3.84 | 101.9 |
| gd_menand4_n1 | slow_1p08V_125C | A0 | 153 | 158 | 38 | 102 | 3.86 | 101.9 |
| gd_menand4_n2 | slow_1p08V_125C | A0 | 183 | 192 | 51 | 132 | 3.88 | 104.2 |
| gd_nand4_cmos | slow_1p08V_125C | A | 148 | 261 | 105 | 253 | 3.86 | 0.0001346 |
| gd_wldrv_1 | slow_1p08V_125C | DOT | 334 | 808 | 62 | 60 | 10.03 | 1.06 |
| gd_wldrv_2 | slow_1p08V_125C | DOT | 363 | 869 | 47 | 54 | 9.97 | 1.062 |
| gd_wldrv_cmos | slow_1p08V_125C | A | 280 | 265 | 46 | 45 | 3.76 | 0.004671 |

## Characterization time per cell

Summed wall time of the cell's ngspice decks (one per related input and corner; up to 3 run at once, so the total wall time is about a third of the sum).

| cell | typ_1p20V_25C | slow_1p08V_125C |
|---|---|---|
| gd_outlatch | 0 s | 0 s |
| gd_senseamp | 0 s | 0 s |
