# Read control: the benches CI gates, kept by digest

gd_timer with gd_pchdrv, gd_colsel, gd_rowctl and gd_saedrv into their lines' loads (sim/ctrl_timer.sp), gd_colsel's truth table (sim/ctrl_colsel.sp), gd_rowctl's SE0 / SE1 / RWL (sim/ctrl_rowctl.sp) and gd_iref into gd_febias (sim/ctrl_iref.sp), every cell as kpex extracts it (build/pex/<cell>.spice, `make` rule), at typ (tt, 25 C, 1.2 V), slow (ss, 125 C, 1.08 V) and fast (ff, -40 C, 1.32 V): guidedot/bench/ctrl.py. tests/test_08_ctrl.py checks this file. Generated; do not edit by hand.

Run: commit `6e352a0`, command `make ctrl-proof`.

Inputs digest (sha1 of the bench code, decks, netlists or layout key, kit models and ngspice): `90c60a5af62c8e1cff27d4667c8c65874c756a57`

## Timer reads

| corner | read | d0 ps | d1 ps | d2 ps | d3 ps | win_end ps | saew_end ps | pch_off ps | pch_on ps | dlp_off ps | dlp_on ps | se0 ps | se0_end ps | rwl ps | rwl_end ps | sae ps | sae_end ps | en V |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| typ | a | 285.2 | 370.5 | 938.5 | 1791.7 | 1206.8 | 1503.3 | 540.0 | 2025.2 | 398.4 | 1884.5 | 564.0 | 1361.0 | 602.9 | 1353.2 | 1118.8 | 1681.1 | 1.1999 |
| typ | b | 283.2 | 369.9 | 938.5 | 1791.7 | 1206.8 | 1503.3 | 538.0 | 2025.3 | 396.4 | 1884.5 | 561.1 | 1361.0 | 601.4 | 1353.2 | 1118.8 | 1681.1 | 1.1999 |
| typ | d | 281.3 | 368.4 | 938.7 | 1791.9 | 1207.0 | 1503.5 | 536.0 | 2025.5 | 394.4 | 1884.7 | 559.9 | 1361.2 | 600.0 | 1353.5 | 1119.1 | 1681.4 | 1.1999 |
| typ | e | 283.2 | 369.9 | 1963.0 | 2831.0 | 2246.1 | 2542.7 | 538.0 | 3064.6 | 396.4 | 2923.8 | 561.1 | 2400.3 | 601.4 | 2392.5 | 2158.2 | 2720.5 | 1.2000 |
| slow | a | 456.9 | 589.8 | 1517.4 | 2904.1 | 1959.7 | 2429.7 | 863.4 | 3272.5 | 642.7 | 3054.4 | 902.7 | 2206.2 | 959.8 | 2192.8 | 1807.7 | 2711.6 | 1.0800 |
| slow | b | 460.9 | 597.6 | 1517.3 | 2904.8 | 1959.7 | 2429.6 | 871.2 | 3273.2 | 650.3 | 3055.2 | 907.1 | 2206.2 | 966.5 | 2192.8 | 1807.7 | 2711.6 | 1.0800 |
| slow | d | 447.2 | 584.8 | 1519.9 | 2907.3 | 1962.2 | 2432.2 | 854.8 | 3275.8 | 633.4 | 3057.7 | 895.1 | 2208.7 | 954.1 | 2195.3 | 1810.3 | 2714.1 | 1.0800 |
| slow | e | 453.6 | 588.8 | 3287.6 | 4701.5 | 3756.4 | 4226.5 | 859.9 | 5069.9 | 639.2 | 4851.9 | 898.0 | 4002.9 | 957.3 | 3989.5 | 3603.1 | 4508.4 | 1.0800 |
| fast | a | 192.7 | 249.7 | 640.8 | 1195.9 | 815.2 | 1009.8 | 361.0 | 1349.0 | 265.7 | 1254.9 | 375.9 | 915.8 | 401.3 | 912.8 | 761.9 | 1126.1 | 1.3198 |
| fast | b | 191.5 | 249.3 | 640.8 | 1195.9 | 815.2 | 1009.8 | 359.8 | 1349.0 | 264.6 | 1254.9 | 374.2 | 915.8 | 400.4 | 912.8 | 761.9 | 1126.2 | 1.3198 |
| fast | d | 191.1 | 249.1 | 640.8 | 1195.9 | 815.2 | 1009.8 | 359.4 | 1349.0 | 264.2 | 1254.9 | 374.2 | 915.8 | 400.3 | 912.8 | 761.9 | 1126.2 | 1.3198 |
| fast | e | 191.5 | 249.3 | 1281.4 | 1844.9 | 1464.2 | 1658.8 | 359.8 | 1998.0 | 264.6 | 1904.0 | 374.2 | 1564.8 | 400.4 | 1561.8 | 1411.4 | 1775.2 | 1.3200 |

## Timer read c (CSQ low)

| corner | min pchb_n V | max win V | max saew V | max pchb_far V | max dlpchb V | max se0 V | max se1 V | max rwl_8 V | max sae_far V | en V |
|---|---|---|---|---|---|---|---|---|---|---|
| typ | 1.1905 | 0.0002 | 0.0033 | 0.0000 | 0.0001 | 0.0000 | 0.0000 | 0.0000 | 0.0000 | 0.0000 |
| slow | 1.0723 | 0.0002 | 0.0037 | 0.0000 | 0.0001 | 0.0000 | 0.0000 | 0.0000 | 0.0000 | 0.0000 |
| fast | 1.3096 | 0.0002 | 0.0040 | 0.0000 | 0.0002 | 0.0000 | 0.0000 | 0.0000 | 0.0000 | 0.0000 |

## Column select

| corner | step | A1A0 | selb0 V | selb1 V | selb2 V | selb3 V | dlpchb V | t_sel ps |
|---|---|---|---|---|---|---|---|---|
| typ | 0 | 0 | 0.0000 | 1.2000 | 1.2000 | 1.2000 | 1.2000 | none |
| typ | 1 | 1 | 1.2000 | 0.0000 | 1.2000 | 1.2000 | 0.0000 | 201.1 |
| typ | 2 | 2 | 1.2000 | 1.2000 | 0.0000 | 1.2000 | 1.2000 | 216.8 |
| typ | 3 | 3 | 1.2000 | 1.2000 | 1.2000 | 0.0000 | 0.0000 | 204.3 |
| typ | 4 | 0 | 0.0000 | 1.2000 | 1.2000 | 1.2000 | 1.2000 | 210.2 |
| slow | 0 | 0 | 0.0000 | 1.0800 | 1.0800 | 1.0800 | 1.0800 | none |
| slow | 1 | 1 | 1.0800 | 0.0000 | 1.0800 | 1.0800 | 0.0000 | 315.2 |
| slow | 2 | 2 | 1.0800 | 1.0800 | 0.0000 | 1.0800 | 1.0800 | 340.1 |
| slow | 3 | 3 | 1.0800 | 1.0800 | 1.0800 | 0.0000 | 0.0000 | 319.2 |
| slow | 4 | 0 | 0.0000 | 1.0800 | 1.0800 | 1.0800 | 1.0800 | 328.7 |
| fast | 0 | 0 | 0.0000 | 1.3200 | 1.3200 | 1.3200 | 1.3200 | none |
| fast | 1 | 1 | 1.3200 | 0.0000 | 1.3200 | 1.3200 | 0.0000 | 129.8 |
| fast | 2 | 2 | 1.3200 | 1.3200 | 0.0000 | 1.3200 | 1.3200 | 139.5 |
| fast | 3 | 3 | 1.3200 | 1.3200 | 1.3200 | 0.0000 | 0.0000 | 132.3 |
| fast | 4 | 0 | 0.0000 | 1.3200 | 1.3200 | 1.3200 | 1.3200 | 135.9 |

## Row control

| corner | A2 | on V | off V | rwl_max V | t_se_rise ps | t_se_fall ps | tr_se ps | tf_se ps | t_rwl_rise ps | t_rwl_fall ps | tr_rwl ps | tf_rwl ps |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| typ | 0 | 1.2340 | 0.0031 | 1.2249 | 144.7 | 121.3 | 106.1 | 74.3 | 172.3 | 116.4 | 188.4 | 114.3 |
| typ | 1 | 1.2341 | 0.0039 | 1.2249 | 143.3 | 121.0 | 106.5 | 74.5 | 172.3 | 116.4 | 188.3 | 114.3 |
| slow | 0 | 1.1108 | 0.0036 | 1.1026 | 229.8 | 187.9 | 164.4 | 118.4 | 269.5 | 178.8 | 280.5 | 179.3 |
| slow | 1 | 1.1109 | 0.0047 | 1.1025 | 227.3 | 187.4 | 165.0 | 118.7 | 269.4 | 178.8 | 280.3 | 179.1 |
| fast | 0 | 1.3557 | 0.0027 | 1.3456 | 99.4 | 80.3 | 71.4 | 50.6 | 116.8 | 79.7 | 127.7 | 81.8 |
| fast | 1 | 1.3558 | 0.0034 | 1.3456 | 98.5 | 80.1 | 71.6 | 50.7 | 116.8 | 79.7 | 127.7 | 81.8 |

## Reference current

| corner | VDD V | EN | iref uA | v_iref V | i_vdd uA |
|---|---|---|---|---|---|
| typ | 1.08 | high | 117.058000 | 0.9053 | 117.058000 |
| typ | 1.2 | high | 149.791000 | 0.9848 | 149.791000 |
| typ | 1.32 | high | 184.075000 | 1.0626 | 184.075000 |
| typ | 1.32 | low | 0.000242 | 0.0786 | 0.000357 |
| slow | 1.08 | high | 86.847300 | 0.9303 | 86.848100 |
| slow | 1.2 | high | 111.249000 | 1.0161 | 111.250000 |
| slow | 1.32 | high | 137.040000 | 1.1001 | 137.041000 |
| slow | 1.32 | low | 0.002385 | 0.0841 | 0.002690 |
| fast | 1.08 | high | 151.534000 | 0.8862 | 151.534000 |
| fast | 1.2 | high | 192.488000 | 0.9618 | 192.488000 |
| fast | 1.32 | high | 235.134000 | 1.0357 | 235.134000 |
| fast | 1.32 | low | 0.000115 | 0.0942 | 0.000305 |

## Least timer margin per corner

| corner | timing margin ps | timing limit | level margin mV | level limit |
|---|---|---|---|---|
| typ | 9.0 | read d: d1 within 3 % of read a's | 110.5 | read c (CSQ low): pchb_n quiet (min) |
| slow | 9.9 | read b: d1 within 3 % of read a's | 100.3 | read c (CSQ low): pchb_n quiet (min) |
| fast | 6.9 | read d: d1 within 3 % of read a's | 121.6 | read c (CSQ low): pchb_n quiet (min) |

## How the gates are read

Timer: CLK edges 5 ns apart from 1 ns: read a (CLK high 2.5 ns), b (CLK high 300 ps: the one-shot), c (CSQ low from 1 ns before its edge to 4.5 ns after: nothing moves), d (a later edge), e (no wordline reaches the replica: the fallback chain ends the read). Delays from the CLK edge's 50 % to each line's 50 % (DELAYS in guidedot/bench/ctrl.py: d0 PCHB_N falls, d1 WIN, d2 SAEF, d3 RUN's end at the timer's pins; the rest on the driven lines' far ends). Limits (timer_margins): d0 < d1 < d2 < d3; WIN ends between 50 ps before SAEF and RUN's end; SAEW closes before RUN ends; PCHB and the DL precharge off before the wordline rises, SE0 and the wordline before SAE; SAE high over 150 ps; the precharges back on after SAE falls; EN over 90 % of VDD; read e's SAEF later than 1.3 x read a's; reads b and d within 3% of read a's d1, d2, d3; at read c every line within 10 % of VDD of its rest level and EN under 10 %.

Column select: SELBk under 10 % of VDD only for (A1, A0) = k, over 90 % otherwise; the DL precharge over 90 % for PCHB_N low, under 10 % for high (levels 0.1 ns before each step ends). Row control: SE0 (A2 = 0) or SE1 (A2 = 1) over 90 %, the other under 10 %, RWL's far end over 90 %. Reference current: rising with VDD, 150 uA within 10% at typ 1.2 V, with EN low IREF and the supply current under 10 nA. Figures without a limit (t_sel, the rowctl delays, v_iref, the other corners' IREF) are kept to be compared.

CI runs again: the timer's full sequence at the corner of the least timing margin (now fast), colsel, rowctl and iref at every corner (seconds each), and compares every figure with this file within 1 ps, 0.5 mV, 1e-04 of a current (+ 5 pA); the damaged netlists run on the short timer benches (reads a, c or a b) with their undamaged controls.

The run: 21 decks, 502 s of ngspice (each deck's own time when it was simulated, one thread each); this command took 0 s wall (0 s of it the extractions) with 3 ngspice at a time, a deck or extraction already made being taken from build/.
