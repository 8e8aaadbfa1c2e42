# The macro read from its pins

`make readback CONFIG=... CORNER=typ` (guidedot/bench/macro_read.py, sim/macro_read.sp): ngspice
drives only the macro's pins, on the CDL written from the configuration: VDD and VCC at the
corner's values (typ: mos_tt, hbt_typ, 25 C, VDD 1.2 V, VCC the configuration's nominal), CLK
(edges 50 ps, 0 to 100 %, high half the period), CS and A from the vector file (a warm-up read of
the last address, every address once, then an edge with CS low on address 0), A and CS changing
300 ps before each rising edge, 10 fF on each DOUT. DOUT is sampled 100 ps before the next rising
edge and compared with the content. Margin: DL - REF at the instant SAE crosses VDD / 2, signed
positive when the amp sees the right side (a stored 1 pulls DL below REF). Clock-to-DOUT: CLK
50 % to DOUT 50 %, for each bit whose value changes (r rising, f falling). Nothing internal is
forced: the control, bias, reference current and clamp run inside; one thread per ngspice run.

## The reset out of the cycle (commit 9bb5074)

What changed (gd_timer only; reports/read_speed.md, "The period's reset traced"): the fallback
chain's last stage C5 is a NAND of T4 and RUN, so RUN's end resets A5 at once (the chain's slow
edge reached A5 just after RUN fell and held SAEF high through the chain's whole reset); TU, two
PMOS gated by RUN, pulls TBL up between reads (the replica back above F1's trip point about 30 ps
after RUN ends, against about 0.2 ns through the precharge row alone); the stages after SAEF have
0.20 um long devices (0.28). gd_timer is 28.80 um wide (27.84) and its rail straps' Via1 on the
edge rails sit 0.11 um inside them. Kit DRC clean and LVS matched: gd_timer, and rom4x1, rom16x4,
rom44x7 and rom64x16_checker (`make macro-signoff`, commit 9bb5074). The cost: TU's drains load the
replica, which trips 8 ps later, and clock-to-DOUT is about 10 ps later on every read.

### Where the read's time goes, drawn and with the reset out of the cycle

`python -m guidedot.bench.stages tests/cases/rom64x16_checker.yaml --corner C [--netlist pex]`,
the 64x16 checkerboard's covering reads as in "The read path drawn faster" below; runs at commit
9bb5074 (CDL) and 5190b25 (pex: the same circuit), up to twelve ngspice runs and a kpex extraction
sharing the machine's 8 cores.

| macro | netlist | corner | period ns | reads | CLK -> WL ps | WL -> trip ps | trip -> SAE ps | SAE -> DOUT ps | CLK -> DOUT ps |
|---|---|---|---|---|---|---|---|---|---|
| rom64x16_checker | cdl | typ | 4 | 16 | 594..633 | 113..115 | 210..211 | 311..334 | 1259..1291 |  <!-- commit 9bb5074; `python -m guidedot.bench.stages tests/cases/rom64x16_checker.yaml --corner typ` -->
| rom64x16_checker | cdl | slow | 4 | 16 | 949..1108 | 184..187 | 339..341 | 499..528 | 2052..2121 |  <!-- commit 9bb5074; `python -m guidedot.bench.stages tests/cases/rom64x16_checker.yaml --corner slow` -->
| rom64x16_checker | pex | typ | 4 | 16 | 735..804 | 242..252 | 306..307 | 411..429 | 1753..1764 |  <!-- commit 5190b25 (the circuit of 9bb5074); `python -m guidedot.bench.stages tests/cases/rom64x16_checker.yaml --corner typ --netlist pex` -->
| rom64x16_checker | pex | slow | 6 | 16 | 1180..1404 | 400..417 | 506..508 | 672..699 | 2901..2980 |  <!-- commit 5190b25 (the circuit of 9bb5074); `python -m guidedot.bench.stages tests/cases/rom64x16_checker.yaml --corner slow --netlist pex` -->

Margins at the SAE instant (sense_margin.least_by_side, the same runs): CDL typ +242 / +383 mV,
slow +206 / +348 mV (stored 0 / stored 1; 8fcf56b: +242 / +381, +206 / +345). The flat extraction
(kpex 2.5D of the 64x16 at 5190b25, 1 h 54 min wall with its read beside ten other processes on
the 8 cores, 9.35 GB peak) at typ: every word right, +213 / +400 mV (8fcf56b: +211 / +395),
clock-to-DOUT of every changing bit 1751..1764 ps (8fcf56b: 1747..1782), CLK -> SAE 1291..1353 ps, energy per read VDD
4.89..5.90 pJ and VCC 5.61..6.20 pJ (the run's summary line, `macro_read.summary` of the same
run read back from its kept result); at slow (6 ns, macro_read.PEX_PERIOD): every word right,
+180 / +361 mV (8fcf56b: +177 / +357), clock-to-DOUT 2897..2980 ps (8fcf56b: 2847..2927), CLK -> SAE
2101..2311 ps: the shorter SAE pulse of the 0.20 um stages leaves the extracted amp at slow its
672..699 ps. Both extracted runs were started at 5190b25 and their rows written at fc1bc25
(speed_study.py and reports between: no change to the circuit or the bench).

### The 64x16 in CI: the covering reads split between the two images, typ

`python -m guidedot.bench.macro_read tests/cases/rom64x16_checker.yaml --period 3e-9 --covering
lower` and `tests/cases/rom64x16_address.yaml --period 3e-9 --covering upper`, commit 9bb5074 (the rows
the commands print); tests/test_14_macro_corners.py makes both runs again and holds them to these
rows and to 6 sigma at the SAE instant. The ngspice times are of runs sharing the machine with
about twelve others. Both runs started with the decoder bias high (VB 0.93..0.98 V; the address
image's run of 8fcf56b below started low).

| macro | corner | VDD V | VCC V | period ns | words right | CS-low kept | margin at SAE mV | clock-to-DOUT rise ps | fall ps | CLK -> SAE ps | energy / read VDD pJ | VCC pJ | reading VDD uA | VCC uA | idle VDD uA | VCC uA | VG V | VCL V | ngspice s |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| rom64x16_checker | typ | 1.2 | 1.2 | 3 | 8 / 8 | 0 / 0 | +241..+384 | 1256..1271 | 1227..1229 | 913..938 | 3.19..3.64 | 4.31..4.34 | 943 | 1200 | - | - | 0.86..1.02 | 0.16..0.53 | 895 |
| rom64x16_address | typ | 1.2 | 1.2 | 3 | 8 / 8 | 0 / 0 | +215..+382 | 1263..1292 | 1222..1252 | 908..933 | 2.81..3.17 | 4.31..4.34 | 827 | 1200 | - | - | 0.86..1.02 | 0.16..0.53 | 842 |

### Every corner: rom16x4 and rom4x1, every word, VCC at nominal and its limits

`python -m guidedot.bench.macro_read CONFIG --sweep --corners C --jobs 1 --report FILE` for each
of tests/cases/rom16x4.yaml and rom4x1.yaml and each corner, period 4 ns, commit 9bb5074 (each table
as the command wrote it, its lead naming the commit). rom16x4 at fast and VCC 1.32 V did not
run: ngspice found no operating point ("trouble with" xrom.xme0.xq0, an ME slice's npn13G2; at
8fcf56b the same point ran). The deck read with `.options gminsteps=100` finds it (gmin
stepping, then source stepping), but the runner counts ngspice's "spice3 gmin stepping failed"
line as an error, and guidedot/bench/spice.py is an input of the safety and Liberty reports'
digests, so the runner was not changed here (reports/unmet.md). Against 8fcf56b's rows below:
clock-to-DOUT 10 ps later at typ (1056..1141 ps), margins within 3 mV.

every word, VCC all, commit 9bb5074:

| macro | corner | VDD V | VCC V | period ns | words right | CS-low kept | margin at SAE mV | clock-to-DOUT rise ps | fall ps | CLK -> SAE ps | energy / read VDD pJ | VCC pJ | reading VDD uA | VCC uA | idle VDD uA | VCC uA | VG V | VCL V | ngspice s |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| rom16x4 | typ | 1.2 | 1.08 | 4 | 17 / 17 | 2 / 2 | +241..+351 | 1057..1106 | 1094..1141 | 779..829 | 2.08..2.39 | 0.71..1.35 | 455 | 300 | 45.50 | 0.06 | 0.81..1.07 | 0.25..0.37 | 694 |
| rom16x4 | typ | 1.2 | 1.2 | 4 | 17 / 17 | 2 / 2 | +241..+351 | 1056..1106 | 1094..1141 | 779..829 | 2.08..2.39 | 0.79..1.50 | 455 | 301 | 45.50 | 0.06 | 0.81..1.07 | 0.25..0.37 | 831 |
| rom16x4 | typ | 1.2 | 1.32 | 4 | 17 / 17 | 2 / 2 | +241..+351 | 1056..1106 | 1094..1141 | 779..829 | 2.08..2.39 | 0.87..1.65 | 455 | 301 | 45.50 | 0.06 | 0.81..1.07 | 0.25..0.37 | 901 |

every word, VCC all, commit 9bb5074:

| macro | corner | VDD V | VCC V | period ns | words right | CS-low kept | margin at SAE mV | clock-to-DOUT rise ps | fall ps | CLK -> SAE ps | energy / read VDD pJ | VCC pJ | reading VDD uA | VCC uA | idle VDD uA | VCC uA | VG V | VCL V | ngspice s |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| rom16x4 | slow | 1.08 | 1.08 | 4 | 17 / 17 | 2 / 2 | +207..+318 | 1701..1857 | 1764..1908 | 1258..1399 | 1.44..1.69 | 0.32..0.48 | 353 | 98 | 38.82 | 0.14 | 0.81..1.04 | 0.13..0.28 | 766 |
| rom16x4 | slow | 1.08 | 1.2 | 4 | 17 / 17 | 2 / 2 | +207..+318 | 1701..1857 | 1764..1909 | 1258..1399 | 1.44..1.69 | 0.36..0.54 | 353 | 98 | 38.82 | 0.14 | 0.81..1.04 | 0.13..0.28 | 902 |
| rom16x4 | slow | 1.08 | 1.32 | 4 | 17 / 17 | 2 / 2 | +207..+318 | 1701..1857 | 1764..1909 | 1258..1399 | 1.44..1.69 | 0.39..0.59 | 353 | 98 | 38.82 | 0.14 | 0.81..1.05 | 0.13..0.28 | 877 |

every word, VCC 1.08 and 1.2 V (the run at 1.32 V did not start: its operating point), commit 9bb5074:

| macro | corner | VDD V | VCC V | period ns | words right | CS-low kept | margin at SAE mV | clock-to-DOUT rise ps | fall ps | CLK -> SAE ps | energy / read VDD pJ | VCC pJ | reading VDD uA | VCC uA | idle VDD uA | VCC uA | VG V | VCL V | ngspice s |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| rom16x4 | fast | 1.32 | 1.08 | 4 | 17 / 17 | 2 / 2 | +279..+398 | 709..741 | 732..762 | 525..556 | 2.97..3.37 | 1.55..2.21 | 589 | 498 | 53.52 | 0.19 | 0.88..1.17 | 0.32..0.44 | 805 |
| rom16x4 | fast | 1.32 | 1.2 | 4 | 17 / 17 | 2 / 2 | +279..+398 | 709..741 | 732..762 | 525..556 | 2.97..3.37 | 1.72..2.46 | 589 | 499 | 53.52 | 0.19 | 0.88..1.17 | 0.32..0.44 | 862 |

every word, VCC all, commit 9bb5074:

| macro | corner | VDD V | VCC V | period ns | words right | CS-low kept | margin at SAE mV | clock-to-DOUT rise ps | fall ps | CLK -> SAE ps | energy / read VDD pJ | VCC pJ | reading VDD uA | VCC uA | idle VDD uA | VCC uA | VG V | VCL V | ngspice s |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| rom4x1 | typ | 1.2 | 1.08 | 4 | 5 / 5 | 2 / 2 | +255..+336 | 1008..1008 | 1071..1086 | 750..763 | 1.85..1.91 | 0.37..0.67 | 393 | 142 | 39.72 | 0.00 | 0.85..1.04 | 0.24..0.32 | 241 |
| rom4x1 | typ | 1.2 | 1.2 | 4 | 5 / 5 | 2 / 2 | +255..+336 | 1008..1008 | 1071..1086 | 750..763 | 1.85..1.91 | 0.41..0.75 | 393 | 142 | 39.72 | 0.00 | 0.85..1.04 | 0.24..0.32 | 261 |
| rom4x1 | typ | 1.2 | 1.32 | 4 | 5 / 5 | 2 / 2 | +255..+336 | 1008..1008 | 1071..1086 | 750..763 | 1.85..1.91 | 0.45..0.82 | 393 | 142 | 39.72 | 0.00 | 0.85..1.04 | 0.24..0.32 | 221 |

every word, VCC all, commit 9bb5074:

| macro | corner | VDD V | VCC V | period ns | words right | CS-low kept | margin at SAE mV | clock-to-DOUT rise ps | fall ps | CLK -> SAE ps | energy / read VDD pJ | VCC pJ | reading VDD uA | VCC uA | idle VDD uA | VCC uA | VG V | VCL V | ngspice s |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| rom4x1 | slow | 1.08 | 1.08 | 4 | 5 / 5 | 2 / 2 | +219..+308 | 1633..1655 | 1740..1750 | 1217..1230 | 1.26..1.33 | 0.17..0.21 | 300 | 44 | 33.81 | 0.02 | 0.81..1.00 | 0.13..0.21 | 218 |
| rom4x1 | slow | 1.08 | 1.2 | 4 | 5 / 5 | 2 / 2 | +219..+308 | 1633..1633 | 1740..1750 | 1217..1230 | 1.26..1.31 | 0.19..0.23 | 298 | 44 | 33.81 | 0.02 | 0.81..1.00 | 0.13..0.21 | 161 |
| rom4x1 | slow | 1.08 | 1.32 | 4 | 5 / 5 | 2 / 2 | +219..+308 | 1633..1633 | 1740..1750 | 1217..1230 | 1.26..1.31 | 0.21..0.26 | 298 | 44 | 33.81 | 0.02 | 0.81..1.00 | 0.13..0.21 | 162 |

every word, VCC all, commit 9bb5074:

| macro | corner | VDD V | VCC V | period ns | words right | CS-low kept | margin at SAE mV | clock-to-DOUT rise ps | fall ps | CLK -> SAE ps | energy / read VDD pJ | VCC pJ | reading VDD uA | VCC uA | idle VDD uA | VCC uA | VG V | VCL V | ngspice s |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| rom4x1 | fast | 1.32 | 1.08 | 4 | 5 / 5 | 2 / 2 | +293..+389 | 680..680 | 720..722 | 508..511 | 2.69..2.78 | 0.79..0.87 | 519 | 191 | 46.83 | 0.00 | 0.90..1.11 | 0.31..0.39 | 200 |
| rom4x1 | fast | 1.32 | 1.2 | 4 | 5 / 5 | 2 / 2 | +293..+389 | 680..680 | 720..722 | 508..511 | 2.69..2.78 | 0.88..0.96 | 519 | 191 | 46.83 | 0.00 | 0.90..1.11 | 0.31..0.39 | 157 |
| rom4x1 | fast | 1.32 | 1.32 | 4 | 5 / 5 | 2 / 2 | +293..+389 | 680..680 | 720..722 | 508..511 | 2.69..2.78 | 0.97..1.06 | 519 | 191 | 46.83 | 0.00 | 0.90..1.11 | 0.31..0.39 | 153 |

The typ, nominal-VCC run's summary (tests/test_13_macro_read.py holds its own run to it):

rom16x4 at typ (VDD 1.2 V, VCC 1.2 V, period 4 ns): 17 of 17 words read right, 2 of 2 CS-low edges kept DOUT; margin at SAE +241..+351 mV; clock-to-DOUT rise 1056..1106 ps, fall 1094..1141 ps; CLK -> SAE 779..829 ps; energy per read VDD 2.08..2.39 pJ, VCC 0.79..1.50 pJ; idle (CS low) VDD 45.50 uA, VCC 0.06 uA; reading VDD 455 uA, VCC 301 uA; VG 0.814..1.073 V, VCL 0.255..0.371 V, VB 0.753..1.012 V; ngspice 831 s

### The limits searched (CDL)

`python -m guidedot.bench.macro_read CONFIG --corner C --search KIND --range FAIL PASS --steps 6`,
commit 9bb5074, 8 runs each; ranges: the period 1000..2000 ps at typ, 1600..3200 at slow, 700..1400
at fast (rom44x7 1000..2200), the others -300..1000 ps; vectors as in "Limits of rom16x4" below
(the 64x16: its address image, the covering reads at 3 ns). Up to twelve runs shared the 8 cores.
Each line as the command printed it, with its commit.

rom16x4 at typ (VDD 1.2 V, VCC 1.2 V, cdl, period 4 ns): period 1375 ps reads every word, 1359 ps does not (8 runs: 1000 fails, 2000 ok, 1500 ok, 1250 fails, 1375 ok, 1313 fails, 1344 fails, 1359 fails); commit 9bb5074

rom16x4 at typ (VDD 1.2 V, VCC 1.2 V, cdl, period 4 ns): setup 66 ps reads every word, 45 ps does not (8 runs: -300 fails, 1000 ok, 350 ok, 25 fails, 188 ok, 106 ok, 66 ok, 45 fails); commit 9bb5074

rom16x4 at typ (VDD 1.2 V, VCC 1.2 V, cdl, period 4 ns): hold 5 ps reads every word, -16 ps does not (8 runs: -300 fails, 1000 ok, 350 ok, 25 ok, -138 fails, -56 fails, -16 fails, 5 ok); commit 9bb5074

rom16x4 at typ (VDD 1.2 V, VCC 1.2 V, cdl, period 4 ns): cs-setup 45 ps reads every word, 25 ps does not (8 runs: -300 fails, 1000 ok, 350 ok, 25 fails, 188 ok, 106 ok, 66 ok, 45 ok); commit 9bb5074

rom16x4 at typ (VDD 1.2 V, VCC 1.2 V, cdl, period 4 ns): cs-hold -16 ps reads every word, -36 ps does not (8 runs: -300 fails, 1000 ok, 350 ok, 25 ok, -138 fails, -56 fails, -16 ok, -36 fails); commit 9bb5074

rom16x4 at slow (VDD 1.08 V, VCC 1.2 V, cdl, period 4 ns): period 2325 ps reads every word, 2300 ps does not (8 runs: 1600 fails, 3200 ok, 2400 ok, 2000 fails, 2200 fails, 2300 fails, 2350 ok, 2325 ok); commit 9bb5074

rom16x4 at slow (VDD 1.08 V, VCC 1.2 V, cdl, period 4 ns): setup 106 ps reads every word, 86 ps does not (8 runs: -300 fails, 1000 ok, 350 ok, 25 fails, 188 ok, 106 ok, 66 fails, 86 fails); commit 9bb5074

rom16x4 at slow (VDD 1.08 V, VCC 1.2 V, cdl, period 4 ns): hold -16 ps reads every word, -36 ps does not (8 runs: -300 fails, 1000 ok, 350 ok, 25 ok, -138 fails, -56 fails, -16 ok, -36 fails); commit 9bb5074

rom16x4 at fast (VDD 1.32 V, VCC 1.2 V, cdl, period 4 ns): period 919 ps reads every word, 908 ps does not (8 runs: 700 fails, 1400 ok, 1050 ok, 875 fails, 962 ok, 919 ok, 897 fails, 908 fails); commit 9bb5074

rom16x4 at fast (VDD 1.32 V, VCC 1.2 V, cdl, period 4 ns): setup 45 ps reads every word, 25 ps does not (8 runs: -300 fails, 1000 ok, 350 ok, 25 fails, 188 ok, 106 ok, 66 ok, 45 ok); commit 9bb5074

rom4x1 at typ (VDD 1.2 V, VCC 1.2 V, cdl, period 4 ns): period 1344 ps reads every word, 1328 ps does not (8 runs: 1000 fails, 2000 ok, 1500 ok, 1250 fails, 1375 ok, 1313 fails, 1344 ok, 1328 fails); commit 9bb5074

rom4x1 at slow (VDD 1.08 V, VCC 1.2 V, cdl, period 4 ns): period 2175 ps reads every word, 2150 ps does not (8 runs: 1600 fails, 3200 ok, 2400 ok, 2000 fails, 2200 ok, 2100 fails, 2150 fails, 2175 ok); commit 9bb5074

rom4x1 at fast (VDD 1.32 V, VCC 1.2 V, cdl, period 4 ns): period 897 ps reads every word, 886 ps does not (8 runs: 700 fails, 1400 ok, 1050 ok, 875 fails, 962 ok, 919 ok, 897 ok, 886 fails); commit 9bb5074

rom44x7 at typ (VDD 1.2 V, VCC 1.2 V, cdl, period 4 ns): period 1431 ps reads every word, 1412 ps does not (8 runs: 1000 fails, 2200 ok, 1600 ok, 1300 fails, 1450 ok, 1375 fails, 1412 fails, 1431 ok); commit 9bb5074

rom64x16_address at typ (VDD 1.2 V, VCC 1.2 V, cdl, period 4 ns): period 1500 ps reads every word, 1484 ps does not (8 runs: 1000 fails, 2000 ok, 1500 ok, 1250 fails, 1375 fails, 1438 fails, 1469 fails, 1484 fails); commit 9bb5074

rom64x16_address at fast (VDD 1.32 V, VCC 1.2 V, cdl, period 4 ns): period 995 ps reads every word, 984 ps does not (8 runs: 700 fails, 1400 ok, 1050 ok, 875 fails, 962 fails, 1006 ok, 984 fails, 995 ok); commit 9bb5074

rom16x4 at slow (VDD 1.08 V, VCC 1.2 V, cdl, period 4 ns): cs-setup 66 ps reads every word, 45 ps does not (8 runs: -300 fails, 1000 ok, 350 ok, 25 fails, 188 ok, 106 ok, 66 ok, 45 fails); commit 5190b25

rom16x4 at slow (VDD 1.08 V, VCC 1.2 V, cdl, period 4 ns): cs-hold -36 ps reads every word, -56 ps does not (8 runs: -300 fails, 1000 ok, 350 ok, 25 ok, -138 fails, -56 fails, -16 ok, -36 ok); commit 5190b25

rom16x4 at fast (VDD 1.32 V, VCC 1.2 V, cdl, period 4 ns): hold 5 ps reads every word, -16 ps does not (8 runs: -300 fails, 1000 ok, 350 ok, 25 ok, -138 fails, -56 fails, -16 fails, 5 ok); commit 5190b25

rom16x4 at fast (VDD 1.32 V, VCC 1.2 V, cdl, period 4 ns): cs-setup 25 ps reads every word, 5 ps does not (8 runs: -300 fails, 1000 ok, 350 ok, 25 ok, -138 fails, -56 fails, -16 fails, 5 fails); commit 5190b25

rom16x4 at fast (VDD 1.32 V, VCC 1.2 V, cdl, period 4 ns): cs-hold -16 ps reads every word, -36 ps does not (8 runs: -300 fails, 1000 ok, 350 ok, 25 ok, -138 fails, -56 fails, -16 ok, -36 fails); commit 5190b25

rom4x1 at typ (VDD 1.2 V, VCC 1.2 V, cdl, period 4 ns): setup 66 ps reads every word, 45 ps does not (8 runs: -300 fails, 1000 ok, 350 ok, 25 fails, 188 ok, 106 ok, 66 ok, 45 fails); commit 5190b25

rom4x1 at typ (VDD 1.2 V, VCC 1.2 V, cdl, period 4 ns): hold 5 ps reads every word, -16 ps does not (8 runs: -300 fails, 1000 ok, 350 ok, 25 ok, -138 fails, -56 fails, -16 fails, 5 ok); commit 5190b25

rom4x1 at typ (VDD 1.2 V, VCC 1.2 V, cdl, period 4 ns): cs-setup 45 ps reads every word, 25 ps does not (8 runs: -300 fails, 1000 ok, 350 ok, 25 fails, 188 ok, 106 ok, 66 ok, 45 ok); commit 5190b25

rom4x1 at typ (VDD 1.2 V, VCC 1.2 V, cdl, period 4 ns): cs-hold -16 ps reads every word, -36 ps does not (8 runs: -300 fails, 1000 ok, 350 ok, 25 ok, -138 fails, -56 fails, -16 ok, -36 fails); commit 5190b25

rom4x1 at slow (VDD 1.08 V, VCC 1.2 V, cdl, period 4 ns): setup 106 ps reads every word, 86 ps does not (8 runs: -300 fails, 1000 ok, 350 ok, 25 fails, 188 ok, 106 ok, 66 fails, 86 fails); commit 5190b25

rom4x1 at slow (VDD 1.08 V, VCC 1.2 V, cdl, period 4 ns): hold -16 ps reads every word, -36 ps does not (8 runs: -300 fails, 1000 ok, 350 ok, 25 ok, -138 fails, -56 fails, -16 ok, -36 fails); commit 5190b25

rom4x1 at slow (VDD 1.08 V, VCC 1.2 V, cdl, period 4 ns): cs-setup 66 ps reads every word, 45 ps does not (8 runs: -300 fails, 1000 ok, 350 ok, 25 fails, 188 ok, 106 ok, 66 ok, 45 fails); commit 5190b25

rom4x1 at slow (VDD 1.08 V, VCC 1.2 V, cdl, period 4 ns): cs-hold -36 ps reads every word, -56 ps does not (8 runs: -300 fails, 1000 ok, 350 ok, 25 ok, -138 fails, -56 fails, -16 ok, -36 ok); commit 5190b25

rom4x1 at fast (VDD 1.32 V, VCC 1.2 V, cdl, period 4 ns): setup 45 ps reads every word, 25 ps does not (8 runs: -300 fails, 1000 ok, 350 ok, 25 fails, 188 ok, 106 ok, 66 ok, 45 ok); commit 5190b25

rom4x1 at fast (VDD 1.32 V, VCC 1.2 V, cdl, period 4 ns): hold 5 ps reads every word, -16 ps does not (8 runs: -300 fails, 1000 ok, 350 ok, 25 ok, -138 fails, -56 fails, -16 fails, 5 ok); commit 5190b25

rom4x1 at fast (VDD 1.32 V, VCC 1.2 V, cdl, period 4 ns): cs-setup 25 ps reads every word, 5 ps does not (8 runs: -300 fails, 1000 ok, 350 ok, 25 ok, -138 fails, -56 fails, -16 fails, 5 fails); commit 5190b25

rom4x1 at fast (VDD 1.32 V, VCC 1.2 V, cdl, period 4 ns): cs-hold -16 ps reads every word, -36 ps does not (8 runs: -300 fails, 1000 ok, 350 ok, 25 ok, -138 fails, -56 fails, -16 ok, -36 fails); commit 5190b25

rom64x16_address at typ (VDD 1.2 V, VCC 1.2 V, cdl, period 4 ns): setup 66 ps reads every word, 45 ps does not (8 runs: -300 fails, 1000 ok, 350 ok, 25 fails, 188 ok, 106 ok, 66 ok, 45 fails); commit 5190b25

rom64x16_address at typ (VDD 1.2 V, VCC 1.2 V, cdl, period 4 ns): hold 5 ps reads every word, -16 ps does not (8 runs: -300 fails, 1000 ok, 350 ok, 25 ok, -138 fails, -56 fails, -16 fails, 5 ok); commit 5190b25

rom64x16_address at typ (VDD 1.2 V, VCC 1.2 V, cdl, period 4 ns): cs-setup 45 ps reads every word, 25 ps does not (8 runs: -300 fails, 1000 ok, 350 ok, 25 fails, 188 ok, 106 ok, 66 ok, 45 ok); commit 5190b25

rom64x16_address at typ (VDD 1.2 V, VCC 1.2 V, cdl, period 4 ns): cs-hold -16 ps reads every word, -36 ps does not (8 runs: -300 fails, 1000 ok, 350 ok, 25 ok, -138 fails, -56 fails, -16 ok, -36 fails); commit 5190b25

rom64x16_address at slow (VDD 1.08 V, VCC 1.2 V, cdl, period 4 ns): period 2550 ps reads every word, 2525 ps does not (8 runs: 1600 fails, 3200 ok, 2400 fails, 2800 ok, 2600 ok, 2500 fails, 2550 ok, 2525 fails); commit 5190b25

Against the drawn circuit of 8fcf56b (below) and the fixed chain: rom16x4's period 1375 / 2325 /
919 ps at typ / slow / fast (8fcf56b 1856 / 2994 / 1206, fixed chain 1288 / 2100 / 881); rom4x1
1344 / 2175 / 897 (8fcf56b 1775 / 2831 / 1206); rom44x7 at typ 1431 (1938); the 64x16 at typ 1500
(1938; fixed chain 1375) and at fast 995 (fixed chain 906). A's and CS's setup and hold of rom16x4, where searched, are 8fcf56b's to
the step. The lines ending "commit 5190b25" were searched on the same circuit at 5190b25 (reports, docs and
tests only after 9bb5074), with the same ranges and steps, up to eleven ngspice and kpex processes sharing
the 8 cores: rom16x4's CS setup and hold at slow and fast and A hold at fast equal 8fcf56b's to the step;
rom4x1's setup and hold equal rom16x4's at every corner; the 64x16 address image's at typ equal
rom16x4's (A 66 / 5, CS 45 / -16 ps); its period at slow is 2550 ps (fixed chain 2203 ps, at a 3 ns
search period). Not searched on this circuit: rom44x7's setup and hold at every corner and its period
at slow and fast, the 64x16's setup and hold at slow and fast (the searches were stopped
unrun to give the machine to CI).

## The read path drawn faster (commit 8fcf56b)

What changed (reports/read_speed.md, "Drawn"): gd_rowctl's SE NAND2s in two fingers;
gd_wldrvclkh_0 / _1 with the common gate MCG in three fingers and Y's PMOS in two; gd_timer's
trip gate F1 with PMOS fingers 2 / 2 / 3 on A5 / CSQ / TBL; SAEB's NAND moved into gd_saedrv in
four fingers (SAEW and SAEF abut at the cells' shared edge). Kit DRC clean and LVS matched:
every changed cell, and rom4x1, rom16x4, rom44x7, rom64x16_checker (`make macro-signoff`).
Runs below: the circuit of 8fcf56b (c8962d0 after it changed tests and reports only).

### Where the read's time goes, before and drawn

`python -m guidedot.bench.stages tests/cases/rom64x16_checker.yaml --corner C [--netlist pex]`
(the covering reads, 16 compared; 50 % to 50 %; the wordline, the replica bitline RBL3's fall
through VDD / 2, SAE, the read's last changing DOUT bit). "Before": the circuit of b240ae1
(reports/unmet.md's row, the same command); the extracted slow run before was not made. The
extraction is flat (kpex 2.5D, guidedot.bench.macro_read.pex_macro); its period is the corner's
PEX_PERIOD (4 ns typ, 6 ns slow). Least margin per side at the SAE instant
(sense_margin.least_by_side, the same runs).

| netlist | corner | circuit | CLK -> WL ps | WL -> trip ps | trip -> SAE ps | SAE -> DOUT ps | clock-to-DOUT ps | least margin stored 0 / stored 1 mV | words right |
|---|---|---|---|---|---|---|---|---|---|
| cdl | typ | before | 701..729 | 93..95 | 291 | 318..332 | 1429..1445 | +257 / +384 | 16 / 16 |
| cdl | typ | drawn | 594..633 | 105..107 | 208..209 | 311..335 | 1248..1281 | +242 / +381 | 16 / 16 |
| cdl | slow | before | 1119..1203 | 152..155 | 464..465 | 510..526 | 2297..2328 | +217 / +352 | 16 / 16 |
| cdl | slow | drawn | 949..1108 | 170..173 | 335..337 | 499..529 | 2034..2104 | +206 / +345 | 16 / 16 |
| pex | typ | before | 838..948 | 210..219 | 415..417 | 422..436 | 1979..2011 | - | - |
| pex | typ | drawn | 742..853 | 223..233 | 295..296 | 411..429 | 1747..1782 | +211 / +395 | 16 / 16 |
| pex | slow | drawn | 1179..1403 | 369..384 | 485..488 | 670..700 | 2847..2927 | +177 / +357 | 16 / 16 |

The drawn rows, with their runs:

| macro | netlist | corner | period ns | reads | CLK -> WL ps | WL -> trip ps | trip -> SAE ps | SAE -> DOUT ps | CLK -> DOUT ps |
|---|---|---|---|---|---|---|---|---|---|
| rom64x16_checker | cdl | typ | 4 | 16 | 594..633 | 105..107 | 208..209 | 311..335 | 1248..1281 |  <!-- circuit of 8fcf56b, the run began before its commit; `python -m guidedot.bench.stages tests/cases/rom64x16_checker.yaml --corner typ` -->
| rom64x16_checker | cdl | slow | 4 | 16 | 949..1108 | 170..173 | 335..337 | 499..529 | 2034..2104 |  <!-- circuit of 8fcf56b, the run began before its commit; `python -m guidedot.bench.stages tests/cases/rom64x16_checker.yaml --corner slow` -->
| rom64x16_checker | pex | typ | 4 | 16 | 742..853 | 223..233 | 295..296 | 411..429 | 1747..1782 |  <!-- commit c8962d0; `python -m guidedot.bench.stages tests/cases/rom64x16_checker.yaml --corner typ --netlist pex` -->
| rom64x16_checker | pex | slow | 6 | 16 | 1179..1403 | 369..384 | 485..488 | 670..700 | 2847..2927 |  <!-- commit c8962d0; `python -m guidedot.bench.stages tests/cases/rom64x16_checker.yaml --corner slow --netlist pex` -->

Before-rows' margins: reports/readback.md's 64x16 sweep at 9ce9f81 (CDL; the same reads). The
summary lines of the drawn runs (`M.summary` of the same runs, read from the memo):

CDL typ: rom64x16_checker at typ (VDD 1.2 V, VCC 1.2 V, period 4 ns): 16 of 16 words read right; margin at SAE +242..+383 mV; clock-to-DOUT rise 1274..1281 ps, fall 1248..1251 ps; CLK -> SAE 907..947 ps; energy per read VDD 3.09..3.91 pJ, VCC 5.74..5.78 pJ; reading VDD 702 uA, VCC 1199 uA; VG 0.857..1.020 V, VCL 0.164..0.534 V, VB 0.930..0.979 V; ngspice 2107 s

CDL slow: rom64x16_checker at slow (VDD 1.08 V, VCC 1.2 V, period 4 ns): 16 of 16 words read right; margin at SAE +206..+346 mV; clock-to-DOUT rise 2081..2104 ps, fall 2034..2080 ps; CLK -> SAE 1456..1614 ps; energy per read VDD 2.24..2.91 pJ, VCC 1.17..1.89 pJ; reading VDD 565 uA, VCC 345 uA; VG 0.828..1.006 V, VCL 0.062..0.448 V, VB 0.613..0.745 V; ngspice 2155 s

extracted typ: rom64x16_checker at typ (VDD 1.2 V, VCC 1.2 V, period 4 ns): 16 of 16 words read right; margin at SAE +211..+409 mV; clock-to-DOUT rise 1745..1756 ps, fall 1754..1782 ps; CLK -> SAE 1269..1371 ps; energy per read VDD 4.86..5.87 pJ, VCC 2.45..3.66 pJ; reading VDD 1080 uA, VCC 650 uA; VG 0.803..1.068 V, VCL 0.212..0.538 V, VB 0.645..0.830 V; ngspice 1904 s

extracted slow: rom64x16_checker at slow (VDD 1.08 V, VCC 1.2 V, period 6 ns): 16 of 16 words read right; margin at SAE +177..+371 mV; clock-to-DOUT rise 2842..2870 ps, fall 2852..2927 ps; CLK -> SAE 2048..2258 ps; energy per read VDD 3.84..4.69 pJ, VCC 1.71..2.79 pJ; reading VDD 635 uA, VCC 321 uA; VG 0.767..1.018 V, VCL 0.098..0.452 V, VB 0.562..0.757 V; ngspice 2779 s

Not met: clock-to-DOUT at typ 1.25..1.28 ns on the CDL against 1.17, 1.75..1.78 ns extracted
against 1.62; at slow 2.03..2.10 ns on the CDL against the fixed chain's 1.93. Every read keeps
6 sigma (about 145 mV) on both sides: CDL typ 10.0 / 15.7 sigma, slow 8.5 / 14.3; extracted typ
8.7 / 16.3, slow 7.3 / 14.8 (sigma 24.2 / 24.1 mV, the amp and REF terms of this report). The
extraction still adds 0.15..0.22 ns before the wordline, 0.12 ns from the wordline to the
replica's trip and 0.09..0.10 ns each after.

### (drawn faster, commit 8fcf56b) The 64x16 in CI: the covering reads split between the two images, typ

`python -m guidedot.bench.macro_read tests/cases/rom64x16_checker.yaml --period 3e-9 --covering
lower` and `tests/cases/rom64x16_address.yaml --period 3e-9 --covering upper`, circuit of 8fcf56b
(the rows the command prints);
tests/test_14_macro_corners.py makes both runs again and holds them to these rows and to 6 sigma
at the SAE instant. The ngspice times are of runs sharing the machine with about eight others.
The address image's run started with the decoder bias low (VB 0.70..0.81 V; reports/read_speed.md,
"The bias start"), the checkerboard's high (0.93..0.98 V): the runs are deterministic, so each
is held to its own row.

| macro | corner | VDD V | VCC V | period ns | words right | CS-low kept | margin at SAE mV | clock-to-DOUT rise ps | fall ps | CLK -> SAE ps | energy / read VDD pJ | VCC pJ | reading VDD uA | VCC uA | idle VDD uA | VCC uA | VG V | VCL V | ngspice s |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| rom64x16_checker | typ | 1.2 | 1.2 | 3 | 8 / 8 | 0 / 0 | +241..+381 | 1247..1261 | 1217..1219 | 903..928 | 3.20..3.64 | 4.31..4.34 | 944 | 1200 | - | - | 0.86..1.02 | 0.16..0.53 | 912 |
| rom64x16_address | typ | 1.2 | 1.2 | 3 | 8 / 8 | 0 / 0 | +216..+379 | 1289..1315 | 1247..1291 | 933..963 | 2.82..3.27 | 1.92..2.56 | 834 | 648 | - | - | 0.87..1.07 | 0.19..0.53 | 578 |

### Every corner: rom16x4 and rom4x1, every word, VCC at nominal and its limits

`python -m guidedot.bench.macro_read tests/cases/rom16x4.yaml tests/cases/rom4x1.yaml --sweep
--jobs 3`, period 4 ns, the circuit of 8fcf56b (the command's table, headed with the commit it ran
at: c8962d0, whose uncommitted changes were reports only). Against the replica timer's rows of
5019c0f below: rom16x4 clock-to-DOUT at typ 1047..1131 ps (was 1206..1314), slow 1684..1890 (was
1930..2143), fast 705..765 (was 813..888); least margin 6..15 mV lower on each corner.

every word, VCC all, commit c8962d0 (uncommitted: reports only):

| macro | corner | VDD V | VCC V | period ns | words right | CS-low kept | margin at SAE mV | clock-to-DOUT rise ps | fall ps | CLK -> SAE ps | energy / read VDD pJ | VCC pJ | reading VDD uA | VCC uA | idle VDD uA | VCC uA | VG V | VCL V | ngspice s |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| rom16x4 | typ | 1.2 | 1.08 | 4 | 17 / 17 | 2 / 2 | +241..+348 | 1047..1096 | 1083..1131 | 769..818 | 2.08..2.39 | 0.71..1.35 | 456 | 300 | 44.39 | 0.06 | 0.81..1.07 | 0.25..0.37 | 583 |
| rom16x4 | typ | 1.2 | 1.2 | 4 | 17 / 17 | 2 / 2 | +241..+348 | 1047..1096 | 1083..1131 | 769..818 | 2.08..2.39 | 0.79..1.50 | 456 | 301 | 44.39 | 0.06 | 0.81..1.07 | 0.25..0.37 | 625 |
| rom16x4 | typ | 1.2 | 1.32 | 4 | 17 / 17 | 2 / 2 | +241..+348 | 1047..1096 | 1083..1131 | 769..818 | 2.08..2.39 | 0.87..1.65 | 456 | 301 | 44.39 | 0.06 | 0.81..1.07 | 0.25..0.37 | 641 |
| rom16x4 | slow | 1.08 | 1.08 | 4 | 17 / 17 | 2 / 2 | +207..+314 | 1684..1771 | 1745..1890 | 1239..1380 | 1.44..1.69 | 0.32..0.48 | 353 | 98 | 37.86 | 0.14 | 0.81..1.04 | 0.13..0.28 | 607 |
| rom16x4 | slow | 1.08 | 1.2 | 4 | 17 / 17 | 2 / 2 | +207..+314 | 1684..1771 | 1745..1890 | 1239..1380 | 1.44..1.69 | 0.36..0.54 | 353 | 98 | 37.86 | 0.14 | 0.81..1.04 | 0.13..0.28 | 684 |
| rom16x4 | slow | 1.08 | 1.32 | 4 | 17 / 17 | 2 / 2 | +207..+314 | 1684..1771 | 1745..1890 | 1239..1381 | 1.44..1.69 | 0.39..0.59 | 353 | 98 | 37.86 | 0.14 | 0.81..1.05 | 0.13..0.28 | 703 |
| rom16x4 | fast | 1.32 | 1.08 | 4 | 17 / 17 | 2 / 2 | +279..+395 | 705..734 | 728..755 | 521..557 | 2.98..3.38 | 1.55..1.86 | 589 | 405 | 52.29 | 0.19 | 0.89..1.18 | 0.32..0.44 | 610 |
| rom16x4 | fast | 1.32 | 1.2 | 4 | 17 / 17 | 2 / 2 | +279..+395 | 705..734 | 728..765 | 521..557 | 2.98..3.38 | 1.72..2.07 | 589 | 405 | 52.29 | 0.19 | 0.89..1.18 | 0.32..0.44 | 554 |
| rom16x4 | fast | 1.32 | 1.32 | 4 | 17 / 17 | 2 / 2 | +279..+395 | 705..747 | 728..755 | 521..557 | 2.98..3.38 | 1.89..2.27 | 590 | 405 | 52.29 | 0.19 | 0.89..1.18 | 0.32..0.44 | 566 |
| rom4x1 | typ | 1.2 | 1.08 | 4 | 5 / 5 | 2 / 2 | +255..+333 | 998..998 | 1061..1076 | 740..752 | 1.85..1.92 | 0.37..0.67 | 394 | 142 | 38.60 | 0.00 | 0.85..1.04 | 0.24..0.32 | 163 |
| rom4x1 | typ | 1.2 | 1.2 | 4 | 5 / 5 | 2 / 2 | +255..+333 | 998..998 | 1061..1076 | 740..752 | 1.85..1.92 | 0.41..0.75 | 394 | 142 | 38.60 | 0.00 | 0.85..1.04 | 0.24..0.32 | 174 |
| rom4x1 | typ | 1.2 | 1.32 | 4 | 5 / 5 | 2 / 2 | +255..+333 | 998..998 | 1061..1076 | 740..752 | 1.85..1.92 | 0.45..0.82 | 394 | 142 | 38.60 | 0.00 | 0.85..1.04 | 0.24..0.32 | 181 |
| rom4x1 | slow | 1.08 | 1.08 | 4 | 5 / 5 | 2 / 2 | +220..+303 | 1616..1638 | 1721..1732 | 1198..1212 | 1.26..1.33 | 0.17..0.21 | 300 | 44 | 32.85 | 0.02 | 0.81..1.00 | 0.13..0.21 | 166 |
| rom4x1 | slow | 1.08 | 1.2 | 4 | 5 / 5 | 2 / 2 | +220..+303 | 1615..1638 | 1721..1732 | 1198..1212 | 1.26..1.33 | 0.19..0.23 | 300 | 44 | 32.85 | 0.02 | 0.81..1.00 | 0.13..0.21 | 172 |
| rom4x1 | slow | 1.08 | 1.32 | 4 | 5 / 5 | 2 / 2 | +220..+303 | 1615..1638 | 1721..1732 | 1198..1212 | 1.26..1.33 | 0.21..0.26 | 300 | 44 | 32.85 | 0.02 | 0.81..1.00 | 0.13..0.21 | 169 |
| rom4x1 | fast | 1.32 | 1.08 | 4 | 5 / 5 | 2 / 2 | +294..+385 | 674..674 | 714..716 | 502..505 | 2.69..2.78 | 0.79..0.87 | 520 | 191 | 45.60 | 0.00 | 0.90..1.11 | 0.31..0.39 | 152 |
| rom4x1 | fast | 1.32 | 1.2 | 4 | 5 / 5 | 2 / 2 | +294..+385 | 674..674 | 714..716 | 502..505 | 2.69..2.78 | 0.88..0.96 | 520 | 191 | 45.60 | 0.00 | 0.90..1.11 | 0.31..0.39 | 151 |
| rom4x1 | fast | 1.32 | 1.32 | 4 | 5 / 5 | 2 / 2 | +294..+385 | 674..674 | 714..716 | 502..505 | 2.69..2.78 | 0.97..1.06 | 520 | 191 | 45.60 | 0.00 | 0.90..1.11 | 0.31..0.39 | 152 |

The typ, nominal-VCC run's summary (tests/test_13_macro_read.py holds its own run to it):

rom16x4 at typ (VDD 1.2 V, VCC 1.2 V, period 4 ns): 17 of 17 words read right, 2 of 2 CS-low edges kept DOUT; margin at SAE +241..+348 mV; clock-to-DOUT rise 1047..1096 ps, fall 1083..1131 ps; CLK -> SAE 769..818 ps; energy per read VDD 2.08..2.39 pJ, VCC 0.79..1.50 pJ; idle (CS low) VDD 44.39 uA, VCC 0.06 uA; reading VDD 456 uA, VCC 301 uA; VG 0.814..1.073 V, VCL 0.255..0.371 V, VB 0.753..1.012 V; ngspice 625 s

### The limits searched on the drawn circuit (CDL)

`python -m guidedot.bench.macro_read CONFIG --corner C --search KIND --range FAIL PASS --steps 6`,
the ranges of the fixed chain's searches below (period 800..6000 ps, the others -300..1000 ps;
8 runs each, at most three at once beside other runs); vectors as in "Limits of rom16x4" below.
Against the fixed chain (1288 / 2100 / 881 ps at typ / slow / fast) the period is not met at
any corner: 1856 / 2994 / 1206 ps. The setup and hold of A and CS are those of the fixed chain at
every corner, to the searches' resolution.

Why the period (rom16x4, typ, one covering read at 4 ns with the timer's nets probed,
`python -m guidedot.bench.macro_read tests/cases/rom16x4.yaml --corner typ --covering --probe
xtimer.runi xtimer.rstb saef rbl3 xtimer.q1 xtimer.u2 sae pchb pchb_n saew win`, circuit of
8fcf56b; ps after CLK, 50 % points): RUN 109, WIN 264, the replica falls 644, SAEF 695, SAE 818;
Q1 753 (WIN ends 869), U2 1027 (SAE ends 1273), RSTB falls 1102, RUN ends 1230; the precharge
returns 1483 (PCHB at its far end); the replica is back at half VDD at 1539, SAEF falls only at
1832 (F1's strong pull-up and three-high NMOS stack need TBL close to VDD, and SAEF carries
gd_saedrv's NAND), and RSTB is high again at 2075. A read 1775 ps after the last finds RSTB still
low when its set pulse ends. The reset waits on the replica: the precharge driver's 253 ps
after RUN's end, then F1's 293 ps from the replica's half-swing to SAEF's fall, then the five
reset stages' 243 ps.

rom16x4 at typ (VDD 1.2 V, VCC 1.2 V, period 4 ns): period 1856 ps reads every word, 1775 ps does not (8 runs: 800 fails, 6000 ok, 3400 ok, 2100 ok, 1450 fails, 1775 fails, 1938 ok, 1856 ok); commit 8fcf56b (the circuit and bench of every run; c8962d0 after it changed tests and reports only)

rom16x4 at typ (VDD 1.2 V, VCC 1.2 V, period 4 ns): setup 66 ps reads every word, 45 ps does not (8 runs: -300 fails, 1000 ok, 350 ok, 25 fails, 188 ok, 106 ok, 66 ok, 45 fails); commit 8fcf56b (the circuit and bench of every run; c8962d0 after it changed tests and reports only)

rom16x4 at typ (VDD 1.2 V, VCC 1.2 V, period 4 ns): hold 5 ps reads every word, -16 ps does not (8 runs: -300 fails, 1000 ok, 350 ok, 25 ok, -138 fails, -56 fails, -16 fails, 5 ok); commit 8fcf56b (the circuit and bench of every run; c8962d0 after it changed tests and reports only)

rom16x4 at typ (VDD 1.2 V, VCC 1.2 V, period 4 ns): cs-setup 45 ps reads every word, 25 ps does not (8 runs: -300 fails, 1000 ok, 350 ok, 25 fails, 188 ok, 106 ok, 66 ok, 45 ok); commit 8fcf56b (the circuit and bench of every run; c8962d0 after it changed tests and reports only)

rom16x4 at typ (VDD 1.2 V, VCC 1.2 V, period 4 ns): cs-hold -16 ps reads every word, -36 ps does not (8 runs: -300 fails, 1000 ok, 350 ok, 25 ok, -138 fails, -56 fails, -16 ok, -36 fails); commit 8fcf56b (the circuit and bench of every run; c8962d0 after it changed tests and reports only)

rom16x4 at slow (VDD 1.08 V, VCC 1.2 V, period 4 ns): period 2994 ps reads every word, 2912 ps does not (8 runs: 800 fails, 6000 ok, 3400 ok, 2100 fails, 2750 fails, 3075 ok, 2912 fails, 2994 ok); commit 8fcf56b (the circuit and bench of every run; c8962d0 after it changed tests and reports only)

rom16x4 at slow (VDD 1.08 V, VCC 1.2 V, period 4 ns): setup 106 ps reads every word, 86 ps does not (8 runs: -300 fails, 1000 ok, 350 ok, 25 fails, 188 ok, 106 ok, 66 fails, 86 fails); commit 8fcf56b (the circuit and bench of every run; c8962d0 after it changed tests and reports only)

rom16x4 at slow (VDD 1.08 V, VCC 1.2 V, period 4 ns): hold -16 ps reads every word, -36 ps does not (8 runs: -300 fails, 1000 ok, 350 ok, 25 ok, -138 fails, -56 fails, -16 ok, -36 fails); commit 8fcf56b (the circuit and bench of every run; c8962d0 after it changed tests and reports only)

rom16x4 at slow (VDD 1.08 V, VCC 1.2 V, period 4 ns): cs-setup 66 ps reads every word, 45 ps does not (8 runs: -300 fails, 1000 ok, 350 ok, 25 fails, 188 ok, 106 ok, 66 ok, 45 fails); commit 8fcf56b (the circuit and bench of every run; c8962d0 after it changed tests and reports only)

rom16x4 at slow (VDD 1.08 V, VCC 1.2 V, period 4 ns): cs-hold -36 ps reads every word, -56 ps does not (8 runs: -300 fails, 1000 ok, 350 ok, 25 ok, -138 fails, -56 fails, -16 ok, -36 ok); commit 8fcf56b (the circuit and bench of every run; c8962d0 after it changed tests and reports only)

rom16x4 at fast (VDD 1.32 V, VCC 1.2 V, period 4 ns): period 1206 ps reads every word, 1125 ps does not (8 runs: 800 fails, 6000 ok, 3400 ok, 2100 ok, 1450 ok, 1125 fails, 1288 ok, 1206 ok); commit 8fcf56b (the circuit and bench of every run; c8962d0 after it changed tests and reports only)

rom16x4 at fast (VDD 1.32 V, VCC 1.2 V, period 4 ns): setup 45 ps reads every word, 25 ps does not (8 runs: -300 fails, 1000 ok, 350 ok, 25 fails, 188 ok, 106 ok, 66 ok, 45 ok); commit 8fcf56b (the circuit and bench of every run; c8962d0 after it changed tests and reports only)

rom16x4 at fast (VDD 1.32 V, VCC 1.2 V, period 4 ns): hold 5 ps reads every word, -16 ps does not (8 runs: -300 fails, 1000 ok, 350 ok, 25 ok, -138 fails, -56 fails, -16 fails, 5 ok); commit 8fcf56b (the circuit and bench of every run; c8962d0 after it changed tests and reports only)

rom16x4 at fast (VDD 1.32 V, VCC 1.2 V, period 4 ns): cs-setup 25 ps reads every word, 5 ps does not (8 runs: -300 fails, 1000 ok, 350 ok, 25 ok, -138 fails, -56 fails, -16 fails, 5 fails); commit 8fcf56b (the circuit and bench of every run; c8962d0 after it changed tests and reports only)

rom16x4 at fast (VDD 1.32 V, VCC 1.2 V, period 4 ns): cs-hold -16 ps reads every word, -36 ps does not (8 runs: -300 fails, 1000 ok, 350 ok, 25 ok, -138 fails, -56 fails, -16 ok, -36 fails); commit 8fcf56b (the circuit and bench of every run; c8962d0 after it changed tests and reports only)

rom4x1 at typ (VDD 1.2 V, VCC 1.2 V, period 4 ns): period 1775 ps reads every word, 1694 ps does not (8 runs: 800 fails, 6000 ok, 3400 ok, 2100 ok, 1450 fails, 1775 ok, 1612 fails, 1694 fails); commit 8fcf56b (the circuit and bench of every run; c8962d0 after it changed tests and reports only)

rom4x1 at typ (VDD 1.2 V, VCC 1.2 V, period 4 ns): setup 66 ps reads every word, 45 ps does not (8 runs: -300 fails, 1000 ok, 350 ok, 25 fails, 188 ok, 106 ok, 66 ok, 45 fails); commit 8fcf56b (the circuit and bench of every run; c8962d0 after it changed tests and reports only)

rom4x1's other limits, rom44x7's and the 64x16's were not searched on the drawn circuit (their
runs did not end within this commit); reports/unmet.md.

## After extraction: the bitline shield and the flat-extracted read-back (commits 1ce8993..8b792d8)

The same bench reads the macro's flat extraction (`python -m guidedot.bench.macro_read CONFIG
--netlist pex`, `make readback-pex`): the macro built as `make macro` builds it, flattened and
extracted by klayout-pex 2.5D in CC mode (one thread; kpex's LVS must match, every net must reach
a device or a pin), the nets named by kpex's LVS cross-reference (SAE, REF, DL*, WL*, RBL3 as in
the CDL; guidedot.signoff.pexwrap.name_nets) and kept under build/pex_macro/ by the digest of the
GDS, the CDL with its leaf CDLs and the kpex version. Two well-only nets per macro (gd_clamp's
Schottky wells: no device terminal) lose their 14 capacitors, 0.39 fF in all, which ngspice
could not solve (no DC path); the netlist's header says so. ngspice runs the extraction on its
KLU solver (the same reads within a few ps, about half the time on the 64x4); CDL runs keep the
default solver. kpex 2.5D in CC mode writes no resistors: no wire's RC is in either netlist.

### The coupling that pulled the stored 0s down, confirmed, and the shield

rom64x4_adverse (tests/cases: 16 wordlines, bitlines as long as the 64x16's; every stored 0
between two stored 1s on its wordline), flat-extracted, covering reads at typ, 4 ns. Before: the
layout of 02be2cf (gd_rombit2 as it was: `git checkout 02be2cf -- guidedot/cells/rombit2.py`, then
the command below); after: 1ce8993. Command: `python -m guidedot.bench.macro_read
tests/cases/rom64x4_adverse.yaml --netlist pex --covering --period 4e-9 --probe wl0 wl1 wl2 rbl3
bl0 bl1 bl2 bl3 bl4 bl5` (the read-back code of 1ce8993 in both).

| extraction | bitline to each neighbour (Metal2 side wall, 16 rows) | a bitline in all | replica RBL3 in all | bitline-to-bitline capacitors |
|---|---|---|---|---|
| without the shield (02be2cf's bit) | 1.93..2.11 fF | 11.2..11.8 fF | 14.4 fF | 21, 37.6 fF |
| with the shield (1ce8993) | 0.60..0.70 fF | 15.3..16.6 fF | 19.2 fF | 21, 11.8 fF |

Least margin at the SAE instant of each covering read (mV; a stored 0 sees REF from above):

| address | 0 | 5 | 11 | 12 | 18 | 23 | 25 | 30 | 32 | 37 | 43 | 44 | 50 | 55 | 57 | 62 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| without the shield | +357 | +111 | +104 | +180 | +100 | +356 | +132 | +361 | +207 | +111 | +358 | +358 | +99 | +358 | +133 | +105 |
| with the shield | +363 | +259 | +255 | +278 | +248 | +365 | +271 | +365 | +296 | +259 | +363 | +364 | +247 | +366 | +274 | +247 |

The reads whose least margin is a stored 0 (all but 0, 23, 30, 43, 44, 55, which hold only 1s)
gain 89..152 mV; the most where both neighbours discharge (address 5, bit 3: BL13 between BL12
and BL14, +111 -> +259 mV), the least where one does (address 32: +207 -> +296). The stored 1s
move by under 10 mV (-356..-365 -> -363..-372). The shield costs time: every bitline, the
replica among them, carries 40 % more, and SAE fires 45..52 ps later (CLK -> SAE 1283..1388 ->
1335..1432 ps; clock-to-DOUT 1652..1873 -> 1702..1866 ps). The mechanism is the one the issue's
runs named (the neighbours' swing times their share of the selected line's capacitance); the
CDL, without wiring, shows none of it. Tried: only the shield (docs/macro.md, "Bitline shield");
neighbours that do not swing (a precharge per selected column) and an earlier sense instant were
not built.

### Every read after extraction, in mV and in sigma, beside the CDL

Sigma as above (sense amp Monte Carlo 23.6 mV, REF 5.5 / 4.8 mV at typ / slow, 100 samples, and
REF over each run's reads). Extracted runs at the extracted period (typ 4 ns, slow 6 ns:
macro_read.PEX_PERIOD), every VCC point (1.08, 1.2, 1.32 V: the margins do not move with VCC).
Runs: `python -m guidedot.bench.sense_margin CONFIG ... --netlist pex [--covering] --corners typ
slow`, rom16x4 and the 64x16 checkerboard and adverse images at 842b716 (ngspice stopping at the
last cycle; their decks are those of 8b34ca1 less its 2 ps), the 64x16 address image at 8b792d8;
clock-to-DOUT, CLK -> SAE and energy from `python -m guidedot.bench.macro_read CONFIG --netlist
pex --sweep --corners typ slow [--covering]` on the same runs. The CDL columns are the figures
of "Every corner since the replica timer" below (commit 5019c0f, 4 ns), unchanged: the shield
has no device and the CDL no wiring; the adverse image's, new, at 8b792d8 (`python -m
guidedot.bench.sense_margin tests/cases/rom64x16_adverse.yaml --covering --corners typ slow fast`,
reports/readback_extracted.md), stored 0 / stored 1.

| macro, reads | corner | extracted: least stored 0 / stored 1 mV (sigma) | CDL: least margin mV (sigma) | sense time, WL -> SAE, extracted ps | CLK -> SAE extracted ps | clock-to-DOUT extracted ps (rise / fall) | energy per read extracted, VDD + VCC at 1.2 V pJ |
|---|---|---|---|---|---|---|---|
| rom4x1, every word | typ | +310..+340 (5 reads, both sides; 1ce8993) | +257 (10.6) | - | 1149..1172 | 1523 / 1601 | 2.13..2.20 + 0.37..0.75 |
| rom16x4, every word | typ | +249 (10.3) / +355 (14.7) | +247 (10.2) | 444..447 | 1188..1281 | 1555..1651 / 1618..1705 | 2.54..2.90 + 0.69..1.65 |
| rom16x4, every word | slow | +209 (8.7) / +324 (13.5) | +212 (8.8) | 722..726 | 1933..2093 | 2534..2686 / 2639..2796 | 2.00..2.29 + 0.49..0.72 |
| rom64x4_adverse, covering | typ | +247 / +363 (test_16 gates it at 6 sigma) | not run | - | 1335..1432 | 1702..1800 / 1765..1866 | 2.99..3.58 + 5.65..6.23 |
| rom64x16_checker, covering | typ | +234 (9.6) / +393 (16.2) | +229 (9.4), both images | 625..635 | 1471..1575 | 1977..1984 / 1992..2011 | 4.74..5.78 + 2.48..3.69 |
| rom64x16_checker, covering | slow | +195 (8.1) / +359 (14.9) | +196 (8.1), both images | 1022..1039 | 2364..2564 | 3200..3219 / 3228..3276 | 3.77..4.63 + 1.72..2.80 |
| rom64x16_address, covering | typ | +226 (9.3) / +388 (16.0) | (above) | 624..629 | 1465..1572 | 1896..2008 / 1896..2004 | 4.00..4.59 + 2.48..3.69 |
| rom64x16_address, covering | slow | +187 (7.8) / +354 (14.7) | (above) | 1019..1027 | 2355..2559 | 3052..3265 / 3059..3263 | 3.16..3.66 + 1.72..2.80 |
| rom64x16_adverse, covering | typ | +215 (8.8) / +392 (16.1) | +255 / +380 (10.5 / 15.6); fast +311 / +417 (12.6 / 16.9) | 634..638 | 1469..1585 | 1894..2013 / 1905..2021 | 5.28..5.75 + 2.48..3.69 |
| rom64x16_adverse, covering | slow | +177 (7.4) / +358 (14.9) | +215 / +347 (8.9 / 14.4) | 1038..1044 | 2361..2580 | 3051..3277 / 3073..3295 | 4.20..4.61 + 1.72..2.80 |

Every one of these reads gives its word and clears 6 sigma on both sides; the least, 7.4 sigma, is
a stored 0 of the adverse image at slow. Not run after extraction: the fast corner, rom44x7, and
the 64x16's every word (its covering reads meet every wordline, decoder row, mux phase and amp).
The per-read tables, the full sigma tables with each run's commit, command and extraction
digest: reports/readback_extracted.md.

### The shortest period after extraction, and why a read was lost at slow with 4 ns

`python -m guidedot.bench.macro_read CONFIG --netlist pex --search period --corner C --range FAIL
PASS --steps N` (the covering reads; a step passes when every read gives its word and is decided):

| macro | corner | reads every word | does not | runs | commit |
|---|---|---|---|---|---|
| rom16x4 | typ | 2750 ps | 2672 ps | 1500 fails, 4000 ok, 2750 ok, 2125, 2438, 2594, 2672 fail | 842b716 |
| rom16x4 | slow | 4425 ps | 4312 ps | 2400 fails, 6000 ok, 4200 fails, 5100 ok, 4650 ok, 4425 ok, 4312 fails | 8b34ca1 |
| rom64x16_checker | typ | 3062 ps | 2875 ps | 2500 fails, 4000 ok, 3250 ok, 2875 fails, 3062 ok | 8b34ca1 |
| rom64x16_checker | slow | 5000 ps | 4750 ps | 4000 fails, 6000 ok, 5000 ok, 4500 fails, 4750 fails | 8b34ca1 |

Against the CDL (rom16x4 typ 1856 ps with the replica timer; the fixed chain's 1288 ps) the
extracted macro needs half again as long. Every extracted run uses 4 ns at typ and 6 ns at slow
(macro_read.PEX_PERIOD; docs/macro.md). Why the 64x16 at slow loses every second read at 4 ns
(8b34ca1, its first five covering reads with the timer's nets probed): after the read of the
edge at 8 ns, WIN falls at 10.56 ns, SAE at 11.58 ns, the bitline precharge is back on at
11.77..12.12 ns and the replica bitline TBL (RBL3, 19 fF) is precharged past its trip point only at
12.39 ns; the edge at 12 ns finds the timer not reset (SAEF still high on a low TBL), so WIN
never rises, no wordline opens, SAE never fires and DOUT keeps the last word; the edge at 16 ns
reads again. The read cycle at slow after extraction is about 4.4 ns from CLK to TBL's return.
The rom16x4's period search at slow first stopped on an ngspice failure at the run's last
point (4425 ps: "timestep too small" at tstop, with either solver); runs now end 2 ps past the
last cycle (macro_read.TSTOP_PAST), which nothing before the end sees.

### Times

kpex 2.5D CC flat, one thread, 8-core machine under load: rom4x1 2 min (1.2 GB), rom64x4 7.5 min,
64x16 28 min (9.1 GB peak). ngspice (one thread, KLU): rom64x4 covering reads (17 edges of 4 ns)
610..660 s with the default solver, 517 s with KLU beside other runs; a 64x16 covering run 905..925 s
at typ (17 edges of 4 ns), 1240..1365 s at slow (6 ns); the issue's runs without KLU took 1325 s for
9 edges of 3 ns.

## The sense instant from a replica bitline (commit 5019c0f)

Until 2abd9d6 SAE came from a fixed delay chain in gd_timer, whatever the macro's size: in the
64x16 the wordline came later than in the rom16x4 and the stored-1 data lines were still near
REF when SAE fired (the runs of commit 3f2bcfa below: -26..+169 mV at typ, a stored 1 up to
96 mV on the wrong side at slow; every read settled right only during regeneration).

What changed (guidedot/cells/ctrl.py, views/cdl/gd_timer.cdl, docs/macro.md "Read timing"):

- **Replica bitline.** The dummy group's fourth bitline RBL3 (the timer's TBL) holds a
  programmed bit on every data wordline (guidedot/rom/netlist.py, REPLICA_COLUMN), so whichever
  wordline opens discharges it as it discharges a data bitline with every bit programmed (the
  heaviest). It runs on Metal2 through gd_colmux4p_ref and gd_sa_ref (a Via2 pad) and on
  Metal3/Metal4 to the timer.
- **The timer.** SAEF = NAND(A5, CSQ, TBL) rises when TBL falls through its trip point; SAE
  follows in three stages (SAEB = NAND(window, SAEF), two fingers; gd_saedrv, now one 16-finger
  inverter). After SAEF three skewed stages: the wordlines close at the first, SAE ends at the
  second, RUN's reset at the third; they reset when SAEF falls again (TBL precharged). A
  fallback chain of five stages (0.58 um devices) stands in when no wordline opens (an address
  beyond the words); with CSQ low SAEF rises at once and the edge ends. WIN now comes from the
  RUN latch itself (RUNI, nearest the NAND's output), 60..80 ps earlier.
- **gd_rowctl.** The reference wordline (RWL) through a weak NMOS and a 2-finger inverter, so
  the reference row opens after the bitline precharge is off (with WIN earlier, it had opened
  30 ps before).
- **REF.** gd_sa_ref's load PMOS 0.25 um long (was 0.13): REF settles lower (0.90 V at typ
  when SAE fires, against 0.99 V), between a stored-0 data line (1.15..1.19 V) and a stored 1.
- Tried on the way and not kept (64x16, typ, CDL, five reads each): gd_saedrv with 8 or 10
  fingers (SAE 25 / 15 ps earlier, clock-to-DOUT 20 ps earlier: not worth the slower edge at
  the far amp); two reference bits with the 0.13 um load (margin +284..+366 against +261..+383
  mV, clock-to-DOUT the same); the post-SAEF stages 0.5 um long, or four of them, or their
  first one reset by RUN (the slow corner's cycle grew past 3.5 ns, or the timer's channel had
  no route).

### Margin at the SAE instant, in mV and in sigma

Sigma of the combined offset (guidedot/bench/sense_margin.py): sqrt(amp^2 + REF^2 + over-the-reads^2)
with the sense amplifier's input offset from a Monte Carlo of its flat-extracted netlist
(gd_senseamp, klayout-pex 2.5D; the kit's mos_*_mismatch sections; seeds 1..100, DL = REF at the
corner's nominal REF level), the REF level's own spread from a Monte Carlo of the reference row,
mux and load (guidedot/bench/refmc.py, seeds 1..100), and REF's spread at the SAE instant over the
reads of each run. `python -m guidedot.bench.sense_margin --mc 100`, commit 5019c0f:

| corner | VDD | REF nominal V | samples | sense amp sigma mV | REF sigma mV |
|---|---|---|---|---|---|
| typ | 1.2 | 0.898 | 100 | 23.6 | 5.53 |
| slow | 1.08 | 0.827 | 100 | 23.6 | 4.77 |
| fast | 1.32 | 0.959 | 100 | 23.7 | 6.35 |

(100 samples per term and corner, seeds 1..100, 555 s)

Every read of each run against it (`python -m guidedot.bench.sense_margin tests/cases/rom16x4.yaml
tests/cases/rom4x1.yaml --jobs 2`, commit 5019c0f: every word, periods 4 ns; the sense time from a
run of the first four covering reads at each corner with the wordlines kept):

| macro | corner | VCC V | reads | least margin mV | sigma mV (amp, REF, over the reads) | least margin / sigma | sense time ps (VCC nominal) |
|---|---|---|---|---|---|---|---|
| rom16x4 | typ | 1.08 | 17 | +247 | 24.2 (23.6, 5.5, 0.2) | 10.2 | 296..297 |
| rom16x4 | typ | 1.2 | 17 | +247 | 24.2 (23.6, 5.5, 0.3) | 10.2 | 296..297 |
| rom16x4 | typ | 1.32 | 17 | +247 | 24.2 (23.6, 5.5, 0.3) | 10.2 | 296..297 |
| rom16x4 | slow | 1.08 | 17 | +212 | 24.1 (23.6, 4.8, 0.3) | 8.8 | 474..475 |
| rom16x4 | slow | 1.2 | 17 | +212 | 24.1 (23.6, 4.8, 0.3) | 8.8 | 474..475 |
| rom16x4 | slow | 1.32 | 17 | +212 | 24.1 (23.6, 4.8, 0.3) | 8.8 | 474..475 |
| rom16x4 | fast | 1.08 | 17 | +286 | 24.6 (23.7, 6.4, 0.7) | 11.6 | 200..201 |
| rom16x4 | fast | 1.2 | 17 | +286 | 24.6 (23.7, 6.4, 0.7) | 11.6 | 200..201 |
| rom16x4 | fast | 1.32 | 17 | +286 | 24.6 (23.7, 6.4, 0.7) | 11.6 | 200..201 |
| rom4x1 | typ | 1.08 | 5 | +257 | 24.2 (23.6, 5.5, 0.1) | 10.6 | 275..275 |
| rom4x1 | typ | 1.2 | 5 | +257 | 24.2 (23.6, 5.5, 0.1) | 10.6 | 275..275 |
| rom4x1 | typ | 1.32 | 5 | +257 | 24.2 (23.6, 5.5, 0.1) | 10.6 | 275..275 |
| rom4x1 | slow | 1.08 | 5 | +222 | 24.0 (23.6, 4.8, 0.1) | 9.2 | 440..440 |
| rom4x1 | slow | 1.2 | 5 | +222 | 24.0 (23.6, 4.8, 0.1) | 9.2 | 440..440 |
| rom4x1 | slow | 1.32 | 5 | +222 | 24.0 (23.6, 4.8, 0.1) | 9.2 | 440..440 |
| rom4x1 | fast | 1.08 | 5 | +294 | 24.5 (23.7, 6.4, 0.1) | 12.0 | 187..187 |
| rom4x1 | fast | 1.2 | 5 | +294 | 24.5 (23.7, 6.4, 0.1) | 12.0 | 187..187 |
| rom4x1 | fast | 1.32 | 5 | +294 | 24.5 (23.7, 6.4, 0.1) | 12.0 | 187..187 |

(100 samples per sigma term and corner, seeds 1..100; 928 s)

The 64x16's covering reads (both images) and rom44x7 at every corner are in the next section; CI
holds rom16x4 at typ (every word) and slow (covering reads) and the 64x16's covering reads at typ
to 6 sigma, sigma computed in the test from 30 samples per term (tests 13, 14, 15).

### Every corner since the replica timer

`python -m guidedot.bench.macro_read tests/cases/rom16x4.yaml tests/cases/rom4x1.yaml --sweep
--jobs 3`, every word, VCC at nominal and its limits, period 4 ns:

every word, VCC all, commit 5019c0f:

| macro | corner | VDD V | VCC V | period ns | words right | CS-low kept | margin at SAE mV | clock-to-DOUT rise ps | fall ps | CLK -> SAE ps | energy / read VDD pJ | VCC pJ | reading VDD uA | VCC uA | idle VDD uA | VCC uA | VG V | VCL V | ngspice s |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| rom16x4 | typ | 1.2 | 1.08 | 4 | 17 / 17 | 2 / 2 | +247..+363 | 1206..1269 | 1253..1314 | 933..995 | 2.04..2.35 | 0.71..1.35 | 447 | 301 | 44.20 | 0.10 | 0.84..1.00 | 0.26..0.36 | 459 |
| rom16x4 | typ | 1.2 | 1.2 | 4 | 17 / 17 | 2 / 2 | +247..+363 | 1206..1269 | 1253..1314 | 933..995 | 2.04..2.35 | 0.79..1.50 | 447 | 301 | 44.20 | 0.10 | 0.84..1.00 | 0.26..0.36 | 458 |
| rom16x4 | typ | 1.2 | 1.32 | 4 | 17 / 17 | 2 / 2 | +247..+363 | 1206..1269 | 1253..1314 | 932..995 | 2.04..2.35 | 0.87..1.65 | 447 | 301 | 44.20 | 0.10 | 0.84..1.00 | 0.26..0.36 | 454 |
| rom16x4 | slow | 1.08 | 1.08 | 4 | 17 / 17 | 2 / 2 | +212..+328 | 1930..2022 | 2009..2143 | 1492..1621 | 1.40..1.65 | 0.32..0.48 | 345 | 99 | 37.77 | 0.13 | 0.82..0.97 | 0.14..0.27 | 503 |
| rom16x4 | slow | 1.08 | 1.2 | 4 | 17 / 17 | 2 / 2 | +212..+328 | 1930..2022 | 2009..2143 | 1492..1621 | 1.40..1.65 | 0.36..0.54 | 345 | 99 | 37.77 | 0.13 | 0.82..0.97 | 0.14..0.27 | 505 |
| rom16x4 | slow | 1.08 | 1.32 | 4 | 17 / 17 | 2 / 2 | +212..+328 | 1930..2022 | 2009..2143 | 1492..1621 | 1.40..1.65 | 0.40..0.59 | 345 | 99 | 37.77 | 0.13 | 0.82..0.97 | 0.14..0.27 | 500 |
| rom16x4 | fast | 1.32 | 1.08 | 4 | 17 / 17 | 2 / 2 | +286..+411 | 813..848 | 843..888 | 633..676 | 2.94..3.34 | 1.55..1.86 | 582 | 405 | 51.94 | 0.36 | 0.91..1.09 | 0.32..0.43 | 454 |
| rom16x4 | fast | 1.32 | 1.2 | 4 | 17 / 17 | 2 / 2 | +286..+411 | 813..848 | 843..888 | 633..676 | 2.94..3.34 | 1.72..2.07 | 582 | 405 | 51.94 | 0.36 | 0.91..1.09 | 0.32..0.43 | 458 |
| rom16x4 | fast | 1.32 | 1.32 | 4 | 17 / 17 | 2 / 2 | +286..+411 | 813..848 | 843..888 | 633..676 | 2.94..3.34 | 1.89..2.28 | 582 | 405 | 51.94 | 0.36 | 0.91..1.09 | 0.32..0.43 | 476 |
| rom4x1 | typ | 1.2 | 1.08 | 4 | 5 / 5 | 2 / 2 | +257..+353 | 1159..1159 | 1232..1248 | 904..919 | 1.81..1.88 | 0.37..0.67 | 387 | 142 | 38.49 | 0.00 | 0.88..0.97 | 0.25..0.30 | 127 |
| rom4x1 | typ | 1.2 | 1.2 | 4 | 5 / 5 | 2 / 2 | +257..+353 | 1159..1159 | 1231..1248 | 904..919 | 1.81..1.88 | 0.41..0.75 | 387 | 142 | 38.49 | 0.00 | 0.88..0.97 | 0.25..0.30 | 126 |
| rom4x1 | typ | 1.2 | 1.32 | 4 | 5 / 5 | 2 / 2 | +257..+353 | 1159..1159 | 1231..1248 | 904..919 | 1.81..1.88 | 0.45..0.82 | 387 | 142 | 38.49 | 0.00 | 0.88..0.97 | 0.25..0.30 | 135 |
| rom4x1 | slow | 1.08 | 1.08 | 4 | 5 / 5 | 2 / 2 | +222..+322 | 1863..1887 | 1985..1999 | 1451..1468 | 1.23..1.30 | 0.17..0.21 | 293 | 43 | 32.74 | 0.02 | 0.85..0.93 | 0.14..0.19 | 139 |
| rom4x1 | slow | 1.08 | 1.2 | 4 | 5 / 5 | 2 / 2 | +222..+322 | 1863..1863 | 1985..1998 | 1451..1468 | 1.23..1.28 | 0.19..0.23 | 292 | 43 | 32.74 | 0.02 | 0.85..0.93 | 0.14..0.19 | 148 |
| rom4x1 | slow | 1.08 | 1.32 | 4 | 5 / 5 | 2 / 2 | +222..+322 | 1863..1887 | 1985..1998 | 1451..1468 | 1.23..1.30 | 0.21..0.26 | 293 | 43 | 32.74 | 0.02 | 0.85..0.93 | 0.14..0.19 | 143 |
| rom4x1 | fast | 1.32 | 1.08 | 4 | 5 / 5 | 2 / 2 | +294..+408 | 783..788 | 830..832 | 615..618 | 2.66..2.78 | 0.79..0.87 | 516 | 191 | 45.45 | 0.00 | 0.94..1.03 | 0.31..0.37 | 133 |
| rom4x1 | fast | 1.32 | 1.2 | 4 | 5 / 5 | 2 / 2 | +294..+408 | 782..788 | 830..832 | 615..617 | 2.66..2.78 | 0.88..0.96 | 516 | 191 | 45.45 | 0.00 | 0.94..1.03 | 0.31..0.37 | 132 |
| rom4x1 | fast | 1.32 | 1.32 | 4 | 5 / 5 | 2 / 2 | +294..+408 | 782..788 | 830..832 | 615..617 | 2.66..2.78 | 0.97..1.06 | 516 | 191 | 45.45 | 0.00 | 0.94..1.03 | 0.31..0.37 | 123 |

The 64x16's covering reads (both images, every wordline once), every corner and VCC point,
period 4 ns (at 3 ns the slow corner's cycle does not close: reports/unmet.md),
`python -m guidedot.bench.macro_read tests/cases/rom64x16_checker.yaml
tests/cases/rom64x16_address.yaml --sweep --covering --period 4e-9 --jobs 3`:

the covering subset of reads, VCC all, commit 9ce9f81:

| macro | corner | VDD V | VCC V | period ns | words right | CS-low kept | margin at SAE mV | clock-to-DOUT rise ps | fall ps | CLK -> SAE ps | energy / read VDD pJ | VCC pJ | reading VDD uA | VCC uA | idle VDD uA | VCC uA | VG V | VCL V | ngspice s |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| rom64x16_checker | typ | 1.2 | 1.08 | 4 | 16 / 16 | 0 / 0 | +257..+385 | 1442..1446 | 1429..1432 | 1085..1114 | 3.02..3.85 | 5.18..5.22 | 688 | 1202 | - | - | 0.83..0.99 | 0.16..0.53 | 1329 |
| rom64x16_checker | typ | 1.2 | 1.2 | 4 | 16 / 16 | 0 / 0 | +257..+385 | 1442..1445 | 1429..1432 | 1085..1113 | 3.02..3.84 | 5.76..5.80 | 688 | 1202 | - | - | 0.83..0.99 | 0.16..0.53 | 1366 |
| rom64x16_checker | typ | 1.2 | 1.32 | 4 | 16 / 16 | 0 / 0 | +257..+385 | 1442..1445 | 1429..1432 | 1085..1113 | 3.02..3.84 | 6.34..6.38 | 688 | 1202 | - | - | 0.83..0.99 | 0.16..0.53 | 1318 |
| rom64x16_checker | slow | 1.08 | 1.08 | 4 | 16 / 16 | 0 / 0 | +217..+352 | 2314..2388 | 2297..2322 | 1736..1820 | 2.19..2.86 | 1.06..1.71 | 555 | 347 | - | - | 0.81..0.98 | 0.06..0.45 | 1547 |
| rom64x16_checker | slow | 1.08 | 1.2 | 4 | 16 / 16 | 0 / 0 | +217..+352 | 2314..2328 | 2297..2322 | 1736..1820 | 2.19..2.86 | 1.18..1.90 | 553 | 347 | - | - | 0.81..0.98 | 0.06..0.45 | 1516 |
| rom64x16_checker | slow | 1.08 | 1.32 | 4 | 16 / 16 | 0 / 0 | +217..+352 | 2314..2387 | 2296..2322 | 1736..1819 | 2.19..2.86 | 1.30..2.09 | 555 | 347 | - | - | 0.81..0.98 | 0.06..0.45 | 1504 |
| rom64x16_checker | fast | 1.32 | 1.08 | 4 | 16 / 16 | 0 / 0 | +313..+425 | 967..968 | 955..957 | 727..748 | 4.15..5.17 | 8.56..8.60 | 852 | 1985 | - | - | 0.89..1.07 | 0.25..0.61 | 1232 |
| rom64x16_checker | fast | 1.32 | 1.2 | 4 | 16 / 16 | 0 / 0 | +314..+425 | 970..972 | 958..962 | 730..752 | 4.15..5.16 | 6.31..7.81 | 845 | 1531 | - | - | 0.90..1.08 | 0.25..0.61 | 1153 |
| rom64x16_checker | fast | 1.32 | 1.32 | 4 | 16 / 16 | 0 / 0 | +314..+425 | 970..972 | 958..962 | 730..752 | 4.15..5.16 | 6.94..8.60 | 845 | 1531 | - | - | 0.90..1.08 | 0.25..0.61 | 1135 |
| rom64x16_address | typ | 1.2 | 1.08 | 4 | 16 / 16 | 0 / 0 | +229..+383 | 1435..1474 | 1406..1429 | 1081..1109 | 2.88..3.25 | 5.18..5.22 | 634 | 1202 | - | - | 0.83..0.99 | 0.16..0.53 | 1209 |
| rom64x16_address | typ | 1.2 | 1.2 | 4 | 16 / 16 | 0 / 0 | +229..+383 | 1435..1474 | 1406..1429 | 1081..1109 | 2.88..3.25 | 5.76..5.80 | 634 | 1202 | - | - | 0.83..0.99 | 0.16..0.53 | 1172 |
| rom64x16_address | typ | 1.2 | 1.32 | 4 | 16 / 16 | 0 / 0 | +229..+383 | 1435..1474 | 1406..1429 | 1081..1108 | 2.88..3.25 | 6.34..6.38 | 634 | 1202 | - | - | 0.83..0.99 | 0.16..0.53 | 1252 |
| rom64x16_address | slow | 1.08 | 1.08 | 4 | 16 / 16 | 0 / 0 | +196..+350 | 2286..2365 | 2253..2333 | 1731..1811 | 2.07..2.41 | 1.06..1.71 | 511 | 347 | - | - | 0.81..0.98 | 0.06..0.45 | 1354 |
| rom64x16_address | slow | 1.08 | 1.2 | 4 | 16 / 16 | 0 / 0 | +196..+350 | 2286..2364 | 2253..2339 | 1731..1810 | 2.07..2.47 | 1.18..1.90 | 512 | 347 | - | - | 0.81..0.98 | 0.06..0.45 | 1367 |
| rom64x16_address | slow | 1.08 | 1.32 | 4 | 16 / 16 | 0 / 0 | +196..+350 | 2286..2363 | 2253..2332 | 1731..1810 | 2.07..2.45 | 1.30..2.09 | 511 | 347 | - | - | 0.81..0.98 | 0.06..0.45 | 1370 |
| rom64x16_address | fast | 1.32 | 1.08 | 4 | 16 / 16 | 0 / 0 | +278..+427 | 964..993 | 940..963 | 728..749 | 3.99..4.61 | 5.68..7.03 | 796 | 1531 | - | - | 0.90..1.08 | 0.25..0.61 | 1224 |
| rom64x16_address | fast | 1.32 | 1.2 | 4 | 16 / 16 | 0 / 0 | +278..+427 | 964..993 | 940..963 | 728..749 | 3.99..4.61 | 6.31..7.81 | 796 | 1531 | - | - | 0.90..1.08 | 0.25..0.61 | 1231 |
| rom64x16_address | fast | 1.32 | 1.32 | 4 | 16 / 16 | 0 / 0 | +278..+427 | 964..993 | 940..963 | 728..749 | 3.99..4.61 | 6.94..8.60 | 796 | 1531 | - | - | 0.90..1.08 | 0.25..0.61 | 1195 |

Their margins in sigma (the amp and REF terms above, --mc 100 at commit 5019c0f; REF over the
reads from each run; sense time not taken): guidedot.bench.sense_margin's Budget, pattern_sigma
and least_margin on the runs of `macro_read.sweep` with the same arguments (the memo's), commit
9ce9f81:

| macro | corner | VCC V | reads | least margin mV | sigma mV (amp, REF, over the reads) | least margin / sigma | sense time ps |
|---|---|---|---|---|---|---|---|
| rom64x16_checker | typ | 1.08 | 16 | +257 | 24.2 (23.6, 5.5, 0.6) | 10.6 | - |
| rom64x16_checker | typ | 1.2 | 16 | +257 | 24.2 (23.6, 5.5, 0.6) | 10.6 | - |
| rom64x16_checker | typ | 1.32 | 16 | +257 | 24.2 (23.6, 5.5, 0.6) | 10.6 | - |
| rom64x16_checker | slow | 1.08 | 16 | +217 | 24.1 (23.6, 4.8, 1.1) | 9.0 | - |
| rom64x16_checker | slow | 1.2 | 16 | +217 | 24.1 (23.6, 4.8, 1.1) | 9.0 | - |
| rom64x16_checker | slow | 1.32 | 16 | +217 | 24.1 (23.6, 4.8, 1.1) | 9.0 | - |
| rom64x16_checker | fast | 1.08 | 16 | +313 | 24.6 (23.7, 6.3, 1.6) | 12.7 | - |
| rom64x16_checker | fast | 1.2 | 16 | +314 | 24.6 (23.7, 6.3, 1.9) | 12.8 | - |
| rom64x16_checker | fast | 1.32 | 16 | +314 | 24.6 (23.7, 6.3, 1.9) | 12.8 | - |
| rom64x16_address | typ | 1.08 | 16 | +229 | 24.2 (23.6, 5.5, 0.5) | 9.4 | - |
| rom64x16_address | typ | 1.2 | 16 | +229 | 24.2 (23.6, 5.5, 0.5) | 9.4 | - |
| rom64x16_address | typ | 1.32 | 16 | +229 | 24.2 (23.6, 5.5, 0.5) | 9.4 | - |
| rom64x16_address | slow | 1.08 | 16 | +196 | 24.1 (23.6, 4.8, 1.1) | 8.1 | - |
| rom64x16_address | slow | 1.2 | 16 | +196 | 24.1 (23.6, 4.8, 1.1) | 8.1 | - |
| rom64x16_address | slow | 1.32 | 16 | +196 | 24.1 (23.6, 4.8, 1.1) | 8.1 | - |
| rom64x16_address | fast | 1.08 | 16 | +278 | 24.6 (23.7, 6.3, 2.3) | 11.3 | - |
| rom64x16_address | fast | 1.2 | 16 | +278 | 24.6 (23.7, 6.3, 2.3) | 11.3 | - |
| rom64x16_address | fast | 1.32 | 16 | +278 | 24.6 (23.7, 6.3, 2.3) | 11.3 | - |

rom44x7 was started at every corner and stopped unfinished at the end of the session (not run).

### rom16x4 typ, the limits searched since the replica timer

`python -m guidedot.bench.macro_read tests/cases/rom16x4.yaml --search period --range 800e-12
6000e-12 --steps 6` and `--search setup --range -0.0000000003 1e-9 --steps 6` (the other limits
below are of the fixed-chain timer and stand as history; reports/unmet.md):

rom16x4 at typ (VDD 1.2 V, VCC 1.2 V, period 4 ns): period 1856 ps reads every word, 1775 ps does not (8 runs: 800 fails, 6000 ok, 3400 ok, 2100 ok, 1450 fails, 1775 fails, 1938 ok, 1856 ok); commit 5019c0f

rom16x4 at typ (VDD 1.2 V, VCC 1.2 V, period 4 ns): setup 66 ps reads every word, 45 ps does not (8 runs: -300 fails, 1000 ok, 350 ok, 25 fails, 188 ok, 106 ok, 66 ok, 45 fails); commit 5019c0f (with uncommitted changes: the macro's wiring of TBL, reports and docs; no circuit)

### rom16x4, typ, cdl, commit 5019c0f

rom16x4 at typ (VDD 1.2 V, VCC 1.2 V, period 4 ns): 17 of 17 words read right, 2 of 2 CS-low edges kept DOUT; margin at SAE +247..+363 mV; clock-to-DOUT rise 1206..1269 ps, fall 1253..1314 ps; CLK -> SAE 933..995 ps; energy per read VDD 2.04..2.35 pJ, VCC 0.79..1.50 pJ; idle (CS low) VDD 44.20 uA, VCC 0.10 uA; reading VDD 447 uA, VCC 301 uA; VG 0.840..0.997 V, VCL 0.256..0.363 V, VB 0.753..1.012 V; ngspice 458 s


| address | DOUT expected | DOUT read | DL - REF at SAE, bit 0.. (mV) | worst margin mV | clock-to-DOUT ps (bit: time) |
|---|---|---|---|---|---|
| 15 (wake-up) | - | C | - | - | - |
| 0 | 3 | 3 | -359 -359 +273 +271 | +271 | 0r:1269 1r:1269 2f:1314 3f:1314 |
| 1 | A | A | +247 -361 +258 -361 | +247 | 0f:1255 3r:1206 |
| 2 | 1 | 1 | -360 +248 +257 +257 | +248 | 0r:1208 1f:1255 3f:1253 |
| 3 | 8 | 8 | +247 +252 +257 -361 | +247 | 0f:1256 3r:1208 |
| 4 | F | F | -360 -360 -363 -361 | +360 | 0r:1236 1r:1236 2r:1236 |
| 5 | 6 | 6 | +248 -361 -362 +257 | +248 | 0f:1257 3f:1254 |
| 6 | D | D | -361 +248 -362 -362 | +248 | 0r:1206 1f:1257 3r:1206 |
| 7 | 4 | 4 | +247 +252 -362 +256 | +247 | 0f:1257 3f:1255 |
| 8 | B | B | -359 -359 +272 -361 | +272 | 0r:1260 1r:1260 2f:1306 3r:1260 |
| 9 | 2 | 2 | +248 -360 +258 +257 | +248 | 0f:1255 3f:1253 |
| 10 | 9 | 9 | -360 +248 +257 -362 | +248 | 0r:1207 1f:1255 3r:1207 |
| 11 | 0 | 0 | +247 +252 +257 +256 | +247 | 0f:1256 3f:1253 |
| 12 | 7 | 7 | -359 -359 -362 +271 | +271 | 0r:1237 1r:1237 2r:1237 |
| 13 | E | E | +247 -361 -362 -362 | +247 | 0f:1257 3r:1206 |
| 14 | 5 | 5 | -360 +248 -362 +257 | +248 | 0r:1208 1f:1257 3f:1254 |
| 15 | C | C | +247 +252 -362 -361 | +247 | 0f:1257 3r:1208 |
| 0 (CS low) | C | C | - | - | - |
| 0 (CS low) | C | C | - | - | - |
| 1 (wake-up) | - | C | - | - | - |
| 2 | 1 | 1 | -360 +247 +257 +256 | +247 | 0r:1227 2f:1272 3f:1272 |

### (replica timer of commit 5019c0f) The 64x16 in CI: the covering reads split between the two images, typ

`python -m guidedot.bench.macro_read tests/cases/rom64x16_checker.yaml --period 3e-9 --covering
lower` and `tests/cases/rom64x16_address.yaml --period 3e-9 --covering upper`, commit 5019c0f (the
rows the command prints); tests/test_14_macro_corners.py makes both runs again and holds them to
these rows and to 6 sigma at the SAE instant. The ngspice times are of runs sharing the machine
with about eight others.

| macro | corner | VDD V | VCC V | period ns | words right | CS-low kept | margin at SAE mV | clock-to-DOUT rise ps | fall ps | CLK -> SAE ps | energy / read VDD pJ | VCC pJ | reading VDD uA | VCC uA | idle VDD uA | VCC uA | VG V | VCL V | ngspice s |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| rom64x16_checker | typ | 1.2 | 1.2 | 3 | 8 / 8 | 0 / 0 | +254..+385 | 1392..1406 | 1376..1378 | 1056..1075 | 3.13..3.58 | 4.32..4.36 | 926 | 1204 | - | - | 0.83..0.99 | 0.16..0.53 | 739 |
| rom64x16_address | typ | 1.2 | 1.2 | 3 | 8 / 8 | 0 / 0 | +229..+382 | 1406..1429 | 1372..1396 | 1052..1071 | 2.75..3.11 | 4.32..4.36 | 810 | 1204 | - | - | 0.83..0.99 | 0.16..0.53 | 722 |

## Before the replica timer (the fixed-chain timer, commit 3f2bcfa and earlier)

Everything below was measured with SAE from gd_timer's fixed delay chain; it stays as the record
the figures above are compared with.

## Before: the macro did not read (commit afe7e5e, the same bench)

rom16x4 at typ: **1 of 16 words** read right (the all-0 word); every stored 1 read 0; DL - REF at
SAE +75..+106 mV on every stored 1 (the wrong side), +537..+566 mV on the 0s; a 0 reached DOUT
1131 ps after CLK; CLK -> SAE 829 ps; ngspice 157 s. Times of one read (address 4, from the CLK
edge, 50 % points): WIN 348 ps, RWL 453, the reference bitline RBL0 513, SE1 503, the driver's X
583, WL1 738, BL0 787, DL 847, SAEP 733, SAE 828; WIN fell at 1067 ps and the data-line
precharge returned at 1073 ps while SAE stayed high to 1168 ps (QB pulsed to 0.79 V and reset the
output latch); WL1 fell at 1347 ps. What it showed:

1. RWL (WIN through two inverters) rose 285 ps before the data wordline (WIN -> SE -> the
   driver's X stage, which discharges through its common-gate device into the dot, -> three
   inverters): REF had fallen below a stored-1 DL by the time SAE fired.
2. On the CDL a programmed bit empties its bitline in about 60 ps, and a reference that falls
   at "a third of a data line's rate" does not: REF (three bitlines behind PMOS pass gates) first
   falls almost as fast as a data line, and both end at the PMOS mux's floor, about |Vtp|
   (0.45..0.5 V), within 150 ps. There is no time at which REF sits well between the two data
   levels for long.
3. At that common mode (0.5..0.6 V) the NMOS-input amp hardly conducts: OUTP / OUTN moved
   0.1..0.2 V in 300 ps.
4. The data-line precharge returned while SAE was still high.

Tried and measured on the way (rom16x4, typ, reads of addresses 0 and 4), kept as negatives:

| change | result |
|---|---|
| RWL from a replica of the wordline driver in gd_rowctl (XR = NOR(SE0, SE1), then 1, 2, 4-finger inverters; NOR NMOS 0.74/0.35) | RWL still 90 ps before WL (the replica's NOR is faster than the driver's X stage into the dot); REF and the stored-1 DL meet at 0.5 V: DL - REF at SAE -3..+8 mV, 0 of 2 words |
| SAE timed from REF itself (an inverter on REF, weak NMOS 0.30/0.50) | a static inverter cannot trip above VDD - \|Vtp\|: it tripped at REF = 0.5 V, 600 ps after RWL, after the window: no SAE |
| SAE cut to T2 & A3 (one stage) | the window is only as long as a NAND's fall: SAEP never rose |
| REF clamped by diode-connected PMOS from VDD (2 / 4 / 6 fingers) or an NMOS follower (gate and drain on VDD, 2 / 4 fingers) | REF settles at 0.62..0.66 / 0.68 / 0.69 V (PMOS), 0.62 / 0.63..0.65 V (NMOS): near VDD - \|Vt\|, only 0.15..0.2 V above a stored-1 line; with SAE at WL + 90 ps the stored-1 margin was 20..63 mV and the amp, its REF-side pair at 0.65 V, did not resolve in 300 ps (0 of 2) |
| the 6-finger diode clamp with the chain's long devices 0.40 um (SAE at WL + 230 ps) | 16 of 16 at typ, margin +152..+454 mV, but clock-to-DOUT 1374..1382 ps rising (the slow amp) and the read 2.3 ns long (kpex, typ), 3.85 ns at slow |
| the always-on load with 2 or 3 fingers | REF lower at SAE: stored-0 margin +110 / +73 mV (1 finger: +194 mV) |

## What changed

- **REF load** (gd_sa_ref, which had no devices): one PMOS (0.9/0.13) from VDD with its gate on
  VSS, always on. REF is precharged with the data lines; at every read the reference bit pulls it
  down against the load to the level the two set, where it stays, below a stored-0 data line and
  above a stored-1 one, which its bit pulls towards |Vtp| through the PMOS mux; the load also
  holds REF against the kickback of every amp on it. The decision no longer depends on when RWL
  rises against the data wordline (RWL still leads it by ~290 ps; gd_rowctl is unchanged).
- **gd_timer**: the wordlines close at stage 3 (WIN = RUN & A3 & CSQ), as the amps fire; SAE
  rises at stage 2 as before and falls at stage 4 (SAEP = T2 & A4 & CSQ), a stage before RUN ends,
  so the precharge returns only after SAE has fallen; a fifth stage ends RUN. The cell is 27.84 um
  wide (was 23.04), still inside the decoder column.
- **CS and the bias**: CS low switches the decoder bias off (docs/macro.md). Measured: the edge
  that registers CS high turns the bias on (EN 362 ps, VB 628 ps after CLK) too late for its own
  read (the wordline rose at 957 ps, after the window): CS must be high at the edge before the
  first read. The bench treats a CS-high edge after a CS-low one (and the first edge) as a wake-up
  edge and does not compare its DOUT.
- Unchanged: the NMOS-input StrongARM, the PMOS mux, the reference row and its dummy group, the
  delay stages (0.28 um long devices). The 6-sigma margin belongs to the sense-margin work
  (reports/column_read.md, reports/unmet.md).

## Runs

The two runs below with every word and its margins; every corner and VCC point in the next
section. In the 64x16 the larger decoder's wordline comes later against the timer's fixed chain:
when SAE fires a stored-1 line is only just below REF or, on the read right after a wake-up edge
(the bias still settling), above it; every read still settles right as the lines part during
regeneration. A SAE that tracks the wordline (a replica bitline) is the lever for the margin work.

### rom16x4, typ, cdl, commit 3f2bcfa

rom16x4 at typ (VDD 1.2 V, VCC 1.2 V, period 4 ns): 17 of 17 words read right, 2 of 2 CS-low edges kept DOUT; margin at SAE +160..+293 mV; clock-to-DOUT rise 1063..1065 ps, fall 1139..1147 ps; CLK -> SAE 820..820 ps; energy per read VDD 2.04..2.35 pJ, VCC 0.79..1.06 pJ; idle (CS low) VDD 58.25 uA, VCC 0.10 uA; reading VDD 447 uA, VCC 200 uA; VG 0.859..1.020 V, VCL 0.255..0.365 V, VB 0.751..0.857 V; ngspice 247 s


| address | DOUT expected | DOUT read | DL - REF at SAE, bit 0.. (mV) | worst margin mV | clock-to-DOUT ps (bit: time) |
|---|---|---|---|---|---|
| 15 (wake-up) | - | 0 | - | - | - |
| 0 | 3 | 3 | -218 -218 +194 +194 | +194 | 0r:1065 1r:1065 |
| 1 | A | A | +165 -259 +178 -270 | +165 | 0f:1146 3r:1064 |
| 2 | 1 | 1 | -261 +161 +172 +171 | +161 | 0r:1065 1f:1147 3f:1144 |
| 3 | 8 | 8 | +162 +172 +174 -278 | +162 | 0f:1147 3r:1065 |
| 4 | F | F | -263 -263 -280 -280 | +263 | 0r:1063 1r:1063 2r:1063 |
| 5 | 6 | 6 | +165 -269 -281 +177 | +165 | 0f:1146 3f:1142 |
| 6 | D | D | -272 +160 -286 -285 | +160 | 0r:1064 1f:1147 3r:1064 |
| 7 | 4 | 4 | +162 +172 -282 +173 | +162 | 0f:1147 3f:1143 |
| 8 | B | B | -280 -280 +195 -293 | +195 | 0r:1064 1r:1064 2f:1139 3r:1064 |
| 9 | 2 | 2 | +165 -276 +178 +177 | +165 | 0f:1146 3f:1142 |
| 10 | 9 | 9 | -277 +161 +172 -290 | +161 | 0r:1064 1f:1147 3r:1064 |
| 11 | 0 | 0 | +162 +173 +174 +173 | +162 | 0f:1147 3f:1143 |
| 12 | 7 | 7 | -272 -272 -287 +195 | +195 | 0r:1064 1r:1064 2r:1064 |
| 13 | E | E | +165 -279 -290 -289 | +165 | 0f:1146 3r:1064 |
| 14 | 5 | 5 | -276 +161 -290 +171 | +161 | 0r:1064 1f:1147 3f:1143 |
| 15 | C | C | +162 +172 -290 -289 | +162 | 0f:1147 3r:1064 |
| 0 (CS low) | C | C | - | - | - |
| 0 (CS low) | C | C | - | - | - |
| 1 (wake-up) | - | 0 | - | - | - |
| 2 | 1 | 1 | -243 +161 +171 +171 | +161 | 0r:1065 |

### rom64x16_checker, typ, cdl, commit 3f2bcfa

rom64x16_checker at typ (VDD 1.2 V, VCC 1.2 V, period 3 ns): 65 of 65 words read right, 2 of 2 CS-low edges kept DOUT; margin at SAE -26..+169 mV; clock-to-DOUT rise 1122..1133 ps, fall 1149..1150 ps; CLK -> SAE 835..835 ps; energy per read VDD 2.85..3.71 pJ, VCC 1.93..3.24 pJ; idle (CS low) VDD 84.58 uA, VCC 1.53 uA; reading VDD 856 uA, VCC 811 uA; VG 0.846..1.016 V, VCL 0.186..0.531 V, VB 0.701..0.863 V; ngspice 2055 s


| address | DOUT expected | DOUT read | DL - REF at SAE, bit 0.. (mV) | worst margin mV | clock-to-DOUT ps (bit: time) |
|---|---|---|---|---|---|
| 63 (wake-up) | - | 0000 | - | - | - |
| 0 | FFFF | FFFF | -19 -19 -19 -19 -19 -19 -19 -19 -19 -19 -19 -19 -19 -19 -19 -19 | +19 | 0r:1127 1r:1127 2r:1127 3r:1127 4r:1127 5r:1127 6r:1127 7r:1127 8r:1127 9r:1127 10r:1127 11r:1127 12r:1127 13r:1127 14r:1127 15r:1127 |
| 1 | 0000 | 0000 | +161 +161 +161 +161 +161 +161 +161 +161 +161 +161 +161 +161 +161 +161 +161 +161 | +161 | 0f:1149 1f:1149 2f:1149 3f:1149 4f:1149 5f:1149 6f:1149 7f:1149 8f:1149 9f:1149 10f:1149 11f:1149 12f:1149 13f:1149 14f:1149 15f:1149 |
| 2 | FFFF | FFFF | -27 -27 -27 -27 -27 -27 -27 -27 -27 -27 -27 -27 -27 -27 -27 -27 | +27 | 0r:1127 1r:1127 2r:1127 3r:1127 4r:1127 5r:1127 6r:1127 7r:1127 8r:1127 9r:1127 10r:1127 11r:1127 12r:1127 13r:1127 14r:1127 15r:1127 |
| 3 | 0000 | 0000 | +158 +158 +158 +158 +158 +158 +158 +158 +158 +158 +158 +158 +158 +158 +158 +158 | +158 | 0f:1149 1f:1149 2f:1149 3f:1149 4f:1149 5f:1149 6f:1149 7f:1149 8f:1149 9f:1149 10f:1149 11f:1149 12f:1149 13f:1149 14f:1149 15f:1149 |
| 4 | 0000 | 0000 | +169 +169 +169 +169 +169 +169 +169 +169 +169 +169 +169 +169 +169 +169 +169 +169 | +169 | - |
| 5 | FFFF | FFFF | -45 -45 -45 -45 -45 -45 -45 -45 -45 -45 -45 -45 -45 -45 -45 -45 | +45 | 0r:1125 1r:1125 2r:1125 3r:1125 4r:1125 5r:1125 6r:1125 7r:1125 8r:1125 9r:1125 10r:1125 11r:1125 12r:1125 13r:1125 14r:1125 15r:1125 |
| 6 | 0000 | 0000 | +154 +154 +154 +154 +154 +154 +154 +154 +154 +154 +154 +154 +154 +154 +154 +154 | +154 | 0f:1150 1f:1150 2f:1150 3f:1150 4f:1150 5f:1150 6f:1150 7f:1150 8f:1150 9f:1150 10f:1150 11f:1150 12f:1150 13f:1150 14f:1150 15f:1150 |
| 7 | FFFF | FFFF | -56 -56 -56 -56 -56 -56 -56 -56 -56 -56 -56 -56 -56 -56 -56 -56 | +56 | 0r:1124 1r:1124 2r:1124 3r:1124 4r:1124 5r:1124 6r:1124 7r:1124 8r:1124 9r:1124 10r:1124 11r:1124 12r:1124 13r:1124 14r:1124 15r:1124 |
| 8 | FFFF | FFFF | -58 -58 -58 -58 -58 -58 -58 -58 -58 -58 -58 -58 -58 -58 -58 -58 | +58 | - |
| 9 | 0000 | 0000 | +160 +160 +160 +160 +160 +160 +160 +160 +160 +160 +160 +160 +160 +160 +160 +160 | +160 | 0f:1149 1f:1149 2f:1149 3f:1149 4f:1149 5f:1149 6f:1149 7f:1149 8f:1149 9f:1149 10f:1149 11f:1149 12f:1149 13f:1149 14f:1149 15f:1149 |
| 10 | FFFF | FFFF | -68 -68 -68 -68 -68 -68 -68 -68 -68 -68 -68 -68 -68 -68 -68 -68 | +68 | 0r:1124 1r:1124 2r:1124 3r:1124 4r:1124 5r:1124 6r:1124 7r:1124 8r:1124 9r:1124 10r:1124 11r:1124 12r:1124 13r:1124 14r:1124 15r:1124 |
| 11 | 0000 | 0000 | +157 +157 +157 +157 +157 +157 +157 +157 +157 +157 +157 +157 +157 +157 +157 +157 | +157 | 0f:1149 1f:1149 2f:1149 3f:1149 4f:1149 5f:1149 6f:1149 7f:1149 8f:1149 9f:1149 10f:1149 11f:1149 12f:1149 13f:1149 14f:1149 15f:1149 |
| 12 | 0000 | 0000 | +169 +169 +169 +169 +169 +169 +169 +169 +169 +169 +169 +169 +169 +169 +169 +169 | +169 | - |
| 13 | FFFF | FFFF | -69 -69 -69 -69 -69 -69 -69 -69 -69 -69 -69 -69 -69 -69 -69 -69 | +69 | 0r:1124 1r:1124 2r:1124 3r:1124 4r:1124 5r:1124 6r:1124 7r:1124 8r:1124 9r:1124 10r:1124 11r:1124 12r:1124 13r:1124 14r:1124 15r:1124 |
| 14 | 0000 | 0000 | +154 +154 +154 +154 +154 +154 +154 +154 +154 +154 +154 +154 +154 +154 +154 +154 | +154 | 0f:1150 1f:1150 2f:1150 3f:1150 4f:1150 5f:1150 6f:1150 7f:1150 8f:1150 9f:1150 10f:1150 11f:1150 12f:1150 13f:1150 14f:1150 15f:1150 |
| 15 | FFFF | FFFF | -74 -74 -74 -74 -74 -74 -74 -74 -74 -74 -74 -74 -74 -74 -74 -74 | +74 | 0r:1123 1r:1123 2r:1123 3r:1123 4r:1123 5r:1123 6r:1123 7r:1123 8r:1123 9r:1123 10r:1123 11r:1123 12r:1123 13r:1123 14r:1123 15r:1123 |
| 16 | FFFF | FFFF | -80 -80 -80 -80 -80 -80 -80 -80 -80 -80 -80 -80 -80 -80 -80 -80 | +80 | - |
| 17 | 0000 | 0000 | +160 +160 +160 +160 +160 +160 +160 +160 +160 +160 +160 +160 +160 +160 +160 +160 | +160 | 0f:1149 1f:1149 2f:1149 3f:1149 4f:1149 5f:1149 6f:1149 7f:1149 8f:1149 9f:1149 10f:1149 11f:1149 12f:1149 13f:1149 14f:1149 15f:1149 |
| 18 | FFFF | FFFF | -81 -81 -81 -81 -81 -81 -81 -81 -81 -81 -81 -81 -81 -81 -81 -81 | +81 | 0r:1123 1r:1123 2r:1123 3r:1123 4r:1123 5r:1123 6r:1123 7r:1123 8r:1123 9r:1123 10r:1123 11r:1123 12r:1123 13r:1123 14r:1123 15r:1123 |
| 19 | 0000 | 0000 | +157 +157 +157 +157 +157 +157 +157 +157 +157 +157 +157 +157 +157 +157 +157 +157 | +157 | 0f:1149 1f:1149 2f:1149 3f:1149 4f:1149 5f:1149 6f:1149 7f:1149 8f:1149 9f:1149 10f:1149 11f:1149 12f:1149 13f:1149 14f:1149 15f:1149 |
| 20 | 0000 | 0000 | +169 +169 +169 +169 +169 +169 +169 +169 +169 +169 +169 +169 +169 +169 +169 +169 | +169 | - |
| 21 | FFFF | FFFF | -79 -79 -79 -79 -79 -79 -79 -79 -79 -79 -79 -79 -79 -79 -79 -79 | +79 | 0r:1123 1r:1123 2r:1123 3r:1123 4r:1123 5r:1123 6r:1123 7r:1123 8r:1123 9r:1123 10r:1123 11r:1123 12r:1123 13r:1123 14r:1123 15r:1123 |
| 22 | 0000 | 0000 | +154 +154 +154 +154 +154 +154 +154 +154 +154 +154 +154 +154 +154 +154 +154 +154 | +154 | 0f:1149 1f:1149 2f:1149 3f:1149 4f:1149 5f:1149 6f:1149 7f:1149 8f:1149 9f:1149 10f:1149 11f:1149 12f:1149 13f:1149 14f:1149 15f:1149 |
| 23 | FFFF | FFFF | -83 -83 -83 -83 -83 -83 -83 -83 -83 -83 -83 -83 -83 -83 -83 -83 | +83 | 0r:1123 1r:1123 2r:1123 3r:1123 4r:1123 5r:1123 6r:1123 7r:1123 8r:1123 9r:1123 10r:1123 11r:1123 12r:1123 13r:1123 14r:1123 15r:1123 |
| 24 | FFFF | FFFF | -82 -82 -82 -82 -82 -82 -82 -82 -82 -82 -82 -82 -82 -82 -82 -82 | +82 | - |
| 25 | 0000 | 0000 | +160 +160 +160 +160 +160 +160 +160 +160 +160 +160 +160 +160 +160 +160 +160 +160 | +160 | 0f:1149 1f:1149 2f:1149 3f:1149 4f:1149 5f:1149 6f:1149 7f:1149 8f:1149 9f:1149 10f:1149 11f:1149 12f:1149 13f:1149 14f:1149 15f:1149 |
| 26 | FFFF | FFFF | -88 -88 -88 -88 -88 -88 -88 -88 -88 -88 -88 -88 -88 -88 -88 -88 | +88 | 0r:1122 1r:1122 2r:1122 3r:1122 4r:1122 5r:1122 6r:1122 7r:1122 8r:1122 9r:1122 10r:1122 11r:1122 12r:1122 13r:1122 14r:1122 15r:1122 |
| 27 | 0000 | 0000 | +157 +157 +157 +157 +157 +157 +157 +157 +157 +157 +157 +157 +157 +157 +157 +157 | +157 | 0f:1149 1f:1149 2f:1149 3f:1149 4f:1149 5f:1149 6f:1149 7f:1149 8f:1149 9f:1149 10f:1149 11f:1149 12f:1149 13f:1149 14f:1149 15f:1149 |
| 28 | 0000 | 0000 | +169 +169 +169 +169 +169 +169 +169 +169 +169 +169 +169 +169 +169 +169 +169 +169 | +169 | - |
| 29 | FFFF | FFFF | -85 -85 -85 -85 -85 -85 -85 -85 -85 -85 -85 -85 -85 -85 -85 -85 | +85 | 0r:1123 1r:1123 2r:1123 3r:1123 4r:1123 5r:1123 6r:1123 7r:1123 8r:1123 9r:1123 10r:1123 11r:1123 12r:1123 13r:1123 14r:1123 15r:1123 |
| 30 | 0000 | 0000 | +154 +154 +154 +154 +154 +154 +154 +154 +154 +154 +154 +154 +154 +154 +154 +154 | +154 | 0f:1149 1f:1149 2f:1149 3f:1149 4f:1149 5f:1149 6f:1149 7f:1149 8f:1149 9f:1149 10f:1149 11f:1149 12f:1149 13f:1149 14f:1149 15f:1149 |
| 31 | FFFF | FFFF | -89 -89 -89 -89 -89 -89 -89 -89 -89 -89 -89 -89 -89 -89 -89 -89 | +89 | 0r:1123 1r:1123 2r:1123 3r:1123 4r:1123 5r:1123 6r:1123 7r:1123 8r:1123 9r:1123 10r:1123 11r:1123 12r:1123 13r:1123 14r:1123 15r:1123 |
| 32 | FFFF | FFFF | -95 -95 -95 -95 -95 -95 -95 -95 -95 -95 -95 -95 -95 -95 -95 -95 | +95 | - |
| 33 | 0000 | 0000 | +160 +160 +160 +160 +160 +160 +160 +160 +160 +160 +160 +160 +160 +160 +160 +160 | +160 | 0f:1149 1f:1149 2f:1149 3f:1149 4f:1149 5f:1149 6f:1149 7f:1149 8f:1149 9f:1149 10f:1149 11f:1149 12f:1149 13f:1149 14f:1149 15f:1149 |
| 34 | FFFF | FFFF | -94 -94 -94 -94 -94 -94 -94 -94 -94 -94 -94 -94 -94 -94 -94 -94 | +94 | 0r:1122 1r:1122 2r:1122 3r:1122 4r:1122 5r:1122 6r:1122 7r:1122 8r:1122 9r:1122 10r:1122 11r:1122 12r:1122 13r:1122 14r:1122 15r:1122 |
| 35 | 0000 | 0000 | +157 +157 +157 +157 +157 +157 +157 +157 +157 +157 +157 +157 +157 +157 +157 +157 | +157 | 0f:1149 1f:1149 2f:1149 3f:1149 4f:1149 5f:1149 6f:1149 7f:1149 8f:1149 9f:1149 10f:1149 11f:1149 12f:1149 13f:1149 14f:1149 15f:1149 |
| 36 | 0000 | 0000 | +169 +169 +169 +169 +169 +169 +169 +169 +169 +169 +169 +169 +169 +169 +169 +169 | +169 | - |
| 37 | FFFF | FFFF | -90 -90 -90 -90 -90 -90 -90 -90 -90 -90 -90 -90 -90 -90 -90 -90 | +90 | 0r:1122 1r:1122 2r:1122 3r:1122 4r:1122 5r:1122 6r:1122 7r:1122 8r:1122 9r:1122 10r:1122 11r:1122 12r:1122 13r:1122 14r:1122 15r:1122 |
| 38 | 0000 | 0000 | +154 +154 +154 +154 +154 +154 +154 +154 +154 +154 +154 +154 +154 +154 +154 +154 | +154 | 0f:1149 1f:1149 2f:1149 3f:1149 4f:1149 5f:1149 6f:1149 7f:1149 8f:1149 9f:1149 10f:1149 11f:1149 12f:1149 13f:1149 14f:1149 15f:1149 |
| 39 | FFFF | FFFF | -93 -93 -93 -93 -93 -93 -93 -93 -93 -93 -93 -93 -93 -93 -93 -93 | +93 | 0r:1122 1r:1122 2r:1122 3r:1122 4r:1122 5r:1122 6r:1122 7r:1122 8r:1122 9r:1122 10r:1122 11r:1122 12r:1122 13r:1122 14r:1122 15r:1122 |
| 40 | FFFF | FFFF | -91 -91 -91 -91 -91 -91 -91 -91 -91 -91 -91 -91 -91 -91 -91 -91 | +91 | - |
| 41 | 0000 | 0000 | +160 +160 +160 +160 +160 +160 +160 +160 +160 +160 +160 +160 +160 +160 +160 +160 | +160 | 0f:1149 1f:1149 2f:1149 3f:1149 4f:1149 5f:1149 6f:1149 7f:1149 8f:1149 9f:1149 10f:1149 11f:1149 12f:1149 13f:1149 14f:1149 15f:1149 |
| 42 | FFFF | FFFF | -97 -97 -97 -97 -97 -97 -97 -97 -97 -97 -97 -97 -97 -97 -97 -97 | +97 | 0r:1122 1r:1122 2r:1122 3r:1122 4r:1122 5r:1122 6r:1122 7r:1122 8r:1122 9r:1122 10r:1122 11r:1122 12r:1122 13r:1122 14r:1122 15r:1122 |
| 43 | 0000 | 0000 | +157 +157 +157 +157 +157 +157 +157 +157 +157 +157 +157 +157 +157 +157 +157 +157 | +157 | 0f:1149 1f:1149 2f:1149 3f:1149 4f:1149 5f:1149 6f:1149 7f:1149 8f:1149 9f:1149 10f:1149 11f:1149 12f:1149 13f:1149 14f:1149 15f:1149 |
| 44 | 0000 | 0000 | +169 +169 +169 +169 +169 +169 +169 +169 +169 +169 +169 +169 +169 +169 +169 +169 | +169 | - |
| 45 | FFFF | FFFF | -93 -93 -93 -93 -93 -93 -93 -93 -93 -93 -93 -93 -93 -93 -93 -93 | +93 | 0r:1122 1r:1122 2r:1122 3r:1122 4r:1122 5r:1122 6r:1122 7r:1122 8r:1122 9r:1122 10r:1122 11r:1122 12r:1122 13r:1122 14r:1122 15r:1122 |
| 46 | 0000 | 0000 | +154 +154 +154 +154 +154 +154 +154 +154 +154 +154 +154 +154 +154 +154 +154 +154 | +154 | 0f:1149 1f:1149 2f:1149 3f:1149 4f:1149 5f:1149 6f:1149 7f:1149 8f:1149 9f:1149 10f:1149 11f:1149 12f:1149 13f:1149 14f:1149 15f:1149 |
| 47 | FFFF | FFFF | -96 -96 -96 -96 -96 -96 -96 -96 -96 -96 -96 -96 -96 -96 -96 -96 | +96 | 0r:1122 1r:1122 2r:1122 3r:1122 4r:1122 5r:1122 6r:1122 7r:1122 8r:1122 9r:1122 10r:1122 11r:1122 12r:1122 13r:1122 14r:1122 15r:1122 |
| 48 | FFFF | FFFF | -98 -98 -98 -98 -98 -98 -98 -98 -98 -98 -98 -98 -98 -98 -98 -98 | +98 | - |
| 49 | 0000 | 0000 | +160 +160 +160 +160 +160 +160 +160 +160 +160 +160 +160 +160 +160 +160 +160 +160 | +160 | 0f:1149 1f:1149 2f:1149 3f:1149 4f:1149 5f:1149 6f:1149 7f:1149 8f:1149 9f:1149 10f:1149 11f:1149 12f:1149 13f:1149 14f:1149 15f:1149 |
| 50 | FFFF | FFFF | -100 -100 -100 -100 -100 -100 -100 -100 -100 -100 -100 -100 -100 -100 -100 -100 | +100 | 0r:1122 1r:1122 2r:1122 3r:1122 4r:1122 5r:1122 6r:1122 7r:1122 8r:1122 9r:1122 10r:1122 11r:1122 12r:1122 13r:1122 14r:1122 15r:1122 |
| 51 | 0000 | 0000 | +157 +157 +157 +157 +157 +157 +157 +157 +157 +157 +157 +157 +157 +157 +157 +157 | +157 | 0f:1149 1f:1149 2f:1149 3f:1149 4f:1149 5f:1149 6f:1149 7f:1149 8f:1149 9f:1149 10f:1149 11f:1149 12f:1149 13f:1149 14f:1149 15f:1149 |
| 52 | 0000 | 0000 | +169 +169 +169 +169 +169 +169 +169 +169 +169 +169 +169 +169 +169 +169 +169 +169 | +169 | - |
| 53 | FFFF | FFFF | -96 -96 -96 -96 -96 -96 -96 -96 -96 -96 -96 -96 -96 -96 -96 -96 | +96 | 0r:1122 1r:1122 2r:1122 3r:1122 4r:1122 5r:1122 6r:1122 7r:1122 8r:1122 9r:1122 10r:1122 11r:1122 12r:1122 13r:1122 14r:1122 15r:1122 |
| 54 | 0000 | 0000 | +154 +154 +154 +154 +154 +154 +154 +154 +154 +154 +154 +154 +154 +154 +154 +154 | +154 | 0f:1149 1f:1149 2f:1149 3f:1149 4f:1149 5f:1149 6f:1149 7f:1149 8f:1149 9f:1149 10f:1149 11f:1149 12f:1149 13f:1149 14f:1149 15f:1149 |
| 55 | FFFF | FFFF | -99 -99 -99 -99 -99 -99 -99 -99 -99 -99 -99 -99 -99 -99 -99 -99 | +99 | 0r:1122 1r:1122 2r:1122 3r:1122 4r:1122 5r:1122 6r:1122 7r:1122 8r:1122 9r:1122 10r:1122 11r:1122 12r:1122 13r:1122 14r:1122 15r:1122 |
| 56 | FFFF | FFFF | -96 -96 -96 -96 -96 -96 -96 -96 -96 -96 -96 -96 -96 -96 -96 -96 | +96 | - |
| 57 | 0000 | 0000 | +160 +160 +160 +160 +160 +160 +160 +160 +160 +160 +160 +160 +160 +160 +160 +160 | +160 | 0f:1149 1f:1149 2f:1149 3f:1149 4f:1149 5f:1149 6f:1149 7f:1149 8f:1149 9f:1149 10f:1149 11f:1149 12f:1149 13f:1149 14f:1149 15f:1149 |
| 58 | FFFF | FFFF | -103 -103 -103 -103 -103 -103 -103 -103 -103 -103 -103 -103 -103 -103 -103 -103 | +103 | 0r:1122 1r:1122 2r:1122 3r:1122 4r:1122 5r:1122 6r:1122 7r:1122 8r:1122 9r:1122 10r:1122 11r:1122 12r:1122 13r:1122 14r:1122 15r:1122 |
| 59 | 0000 | 0000 | +157 +157 +157 +157 +157 +157 +157 +157 +157 +157 +157 +157 +157 +157 +157 +157 | +157 | 0f:1149 1f:1149 2f:1149 3f:1149 4f:1149 5f:1149 6f:1149 7f:1149 8f:1149 9f:1149 10f:1149 11f:1149 12f:1149 13f:1149 14f:1149 15f:1149 |
| 60 | 0000 | 0000 | +169 +169 +169 +169 +169 +169 +169 +169 +169 +169 +169 +169 +169 +169 +169 +169 | +169 | - |
| 61 | FFFF | FFFF | -98 -98 -98 -98 -98 -98 -98 -98 -98 -98 -98 -98 -98 -98 -98 -98 | +98 | 0r:1122 1r:1122 2r:1122 3r:1122 4r:1122 5r:1122 6r:1122 7r:1122 8r:1122 9r:1122 10r:1122 11r:1122 12r:1122 13r:1122 14r:1122 15r:1122 |
| 62 | 0000 | 0000 | +154 +154 +154 +154 +154 +154 +154 +154 +154 +154 +154 +154 +154 +154 +154 +154 | +154 | 0f:1149 1f:1149 2f:1149 3f:1149 4f:1149 5f:1149 6f:1149 7f:1149 8f:1149 9f:1149 10f:1149 11f:1149 12f:1149 13f:1149 14f:1149 15f:1149 |
| 63 | FFFF | FFFF | -101 -101 -101 -101 -101 -101 -101 -101 -101 -101 -101 -101 -101 -101 -101 -101 | +101 | 0r:1122 1r:1122 2r:1122 3r:1122 4r:1122 5r:1122 6r:1122 7r:1122 8r:1122 9r:1122 10r:1122 11r:1122 12r:1122 13r:1122 14r:1122 15r:1122 |
| 0 (CS low) | FFFF | FFFF | - | - | - |
| 0 (CS low) | FFFF | FFFF | - | - | - |
| 1 (wake-up) | - | 0000 | - | - | - |
| 2 | FFFF | FFFF | +26 +26 +26 +26 +26 +26 +26 +26 +26 +26 +26 +26 +26 +26 +26 +26 | -26 | 0r:1133 1r:1133 2r:1133 3r:1133 4r:1133 5r:1133 6r:1133 7r:1133 8r:1133 9r:1133 10r:1133 11r:1133 12r:1133 13r:1133 14r:1133 15r:1133 |

## Every corner

`make readback-corners CONFIGS="..."` (`--sweep`): each macro at typ (mos_tt, hbt_typ, 25 C,
VDD 1.2 V), slow (mos_ss, hbt_wcs, 125 C, 1.08 V) and fast (mos_ff, hbt_bcs, -40 C, 1.32 V),
VCC at nominal and at its tolerance limits (1.08 / 1.2 / 1.32 V for +-10 %), the default vectors
(every word), periods 4 ns (rom16x4, rom4x1) and 3 ns (64x16). Energy per read: the integral of
each supply's power over a read's cycle (the bench's waveform analysis; ngspice's own `integ`
agrees within 1 %, test 14). Reading current: its mean over the compared reads' cycles. Idle:
the second of two CS-low edges, CLK still running (the timer and the registers still clock; the
decoder bias is off). VG / VCL: the range over the compared reads' cycles.

### rom16x4 and rom4x1: every word, VCC at nominal and at its limits

every word, VCC all, commit 3f2bcfa:

| macro | corner | VDD V | VCC V | period ns | words right | CS-low kept | margin at SAE mV | clock-to-DOUT rise ps | fall ps | CLK -> SAE ps | energy / read VDD pJ | VCC pJ | reading VDD uA | VCC uA | idle VDD uA | VCC uA | VG V | VCL V | ngspice s |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| rom16x4 | typ | 1.2 | 1.08 | 4 | 17 / 17 | 2 / 2 | +160..+293 | 1063..1065 | 1139..1147 | 820..820 | 2.04..2.35 | 0.71..0.95 | 447 | 200 | 58.25 | 0.10 | 0.86..1.02 | 0.26..0.37 | 250 |
| rom16x4 | typ | 1.2 | 1.2 | 4 | 17 / 17 | 2 / 2 | +160..+293 | 1063..1065 | 1139..1147 | 820..820 | 2.04..2.35 | 0.79..1.06 | 447 | 200 | 58.25 | 0.10 | 0.86..1.02 | 0.26..0.36 | 247 |
| rom16x4 | typ | 1.2 | 1.32 | 4 | 17 / 17 | 2 / 2 | +160..+293 | 1063..1065 | 1139..1147 | 820..820 | 2.04..2.35 | 0.87..1.16 | 447 | 200 | 58.25 | 0.10 | 0.86..1.02 | 0.26..0.36 | 232 |
| rom16x4 | slow | 1.08 | 1.08 | 4 | 17 / 17 | 2 / 2 | +141..+262 | 1700..1703 | 1818..1834 | 1307..1307 | 1.41..1.65 | 0.32..0.48 | 346 | 98 | 50.19 | 0.13 | 0.82..0.97 | 0.13..0.27 | 237 |
| rom16x4 | slow | 1.08 | 1.2 | 4 | 17 / 17 | 2 / 2 | +141..+262 | 1700..1703 | 1818..1834 | 1307..1307 | 1.41..1.65 | 0.36..0.54 | 346 | 98 | 50.19 | 0.13 | 0.82..0.97 | 0.13..0.27 | 227 |
| rom16x4 | slow | 1.08 | 1.32 | 4 | 17 / 17 | 2 / 2 | +141..+262 | 1700..1703 | 1818..1834 | 1307..1307 | 1.41..1.65 | 0.39..0.59 | 346 | 98 | 50.19 | 0.13 | 0.82..0.97 | 0.13..0.27 | 219 |
| rom16x4 | fast | 1.32 | 1.08 | 4 | 17 / 17 | 2 / 2 | +170..+354 | 712..713 | 763..769 | 551..551 | 2.93..3.32 | 1.55..1.86 | 580 | 405 | 67.94 | 0.36 | 0.91..1.09 | 0.32..0.43 | 209 |
| rom16x4 | fast | 1.32 | 1.2 | 4 | 17 / 17 | 2 / 2 | +170..+354 | 712..713 | 763..769 | 551..551 | 2.93..3.32 | 1.72..2.07 | 580 | 405 | 67.94 | 0.36 | 0.91..1.09 | 0.32..0.43 | 217 |
| rom16x4 | fast | 1.32 | 1.32 | 4 | 17 / 17 | 2 / 2 | +170..+354 | 712..713 | 763..769 | 551..551 | 2.93..3.32 | 1.89..2.28 | 580 | 405 | 67.94 | 0.36 | 0.91..1.09 | 0.32..0.43 | 191 |
| rom4x1 | typ | 1.2 | 1.08 | 4 | 5 / 5 | 2 / 2 | +179..+297 | 1047..1048 | 1154..1154 | 814..814 | 1.81..1.90 | 0.37..0.43 | 387 | 91 | 52.54 | 0.00 | 0.88..0.97 | 0.25..0.30 | 56 |
| rom4x1 | typ | 1.2 | 1.2 | 4 | 5 / 5 | 2 / 2 | +179..+298 | 1047..1048 | 1154..1154 | 814..814 | 1.81..1.90 | 0.41..0.47 | 387 | 91 | 52.54 | 0.00 | 0.88..0.97 | 0.25..0.30 | 54 |
| rom4x1 | typ | 1.2 | 1.32 | 4 | 5 / 5 | 2 / 2 | +179..+298 | 1047..1048 | 1154..1154 | 814..814 | 1.81..1.90 | 0.45..0.52 | 387 | 91 | 52.54 | 0.00 | 0.88..0.97 | 0.25..0.30 | 54 |
| rom4x1 | slow | 1.08 | 1.08 | 4 | 5 / 5 | 2 / 2 | +157..+264 | 1677..1677 | 1845..1845 | 1299..1299 | 1.23..1.30 | 0.17..0.21 | 293 | 43 | 45.18 | 0.02 | 0.84..0.93 | 0.13..0.19 | 54 |
| rom4x1 | slow | 1.08 | 1.2 | 4 | 5 / 5 | 2 / 2 | +157..+264 | 1677..1677 | 1845..1845 | 1299..1299 | 1.23..1.30 | 0.19..0.23 | 293 | 43 | 45.18 | 0.02 | 0.84..0.93 | 0.13..0.19 | 54 |
| rom4x1 | slow | 1.08 | 1.32 | 4 | 5 / 5 | 2 / 2 | +157..+265 | 1677..1677 | 1845..1845 | 1299..1299 | 1.23..1.30 | 0.21..0.25 | 293 | 43 | 45.18 | 0.02 | 0.84..0.93 | 0.13..0.19 | 57 |
| rom4x1 | fast | 1.32 | 1.08 | 4 | 5 / 5 | 2 / 2 | +186..+363 | 701..701 | 775..775 | 547..547 | 2.65..2.73 | 0.79..0.87 | 511 | 191 | 61.45 | 0.00 | 0.93..1.03 | 0.31..0.37 | 61 |
| rom4x1 | fast | 1.32 | 1.2 | 4 | 5 / 5 | 2 / 2 | +186..+363 | 701..701 | 775..775 | 547..547 | 2.65..2.73 | 0.88..0.96 | 511 | 191 | 61.45 | 0.00 | 0.94..1.03 | 0.31..0.37 | 61 |
| rom4x1 | fast | 1.32 | 1.32 | 4 | 5 / 5 | 2 / 2 | +186..+363 | 701..701 | 775..775 | 547..547 | 2.65..2.73 | 0.97..1.06 | 511 | 191 | 61.45 | 0.00 | 0.94..1.03 | 0.31..0.37 | 62 |

### The 64x16 images: every word at nominal VCC

every word, VCC nominal, commit 3f2bcfa:

| macro | corner | VDD V | VCC V | period ns | words right | CS-low kept | margin at SAE mV | clock-to-DOUT rise ps | fall ps | CLK -> SAE ps | energy / read VDD pJ | VCC pJ | reading VDD uA | VCC uA | idle VDD uA | VCC uA | VG V | VCL V | ngspice s |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| rom64x16_checker | typ | 1.2 | 1.2 | 3 | 65 / 65 | 2 / 2 | -26..+169 | 1122..1133 | 1149..1150 | 835..835 | 2.85..3.71 | 1.93..3.24 | 856 | 811 | 84.58 | 1.53 | 0.85..1.02 | 0.19..0.53 | 2055 |
| rom64x16_checker | slow | 1.08 | 1.2 | 3 | 65 / 65 | 2 / 2 | -57..+147 | 1787..1823 | 1832..1833 | 1329..1329 | 2.10..2.81 | 0.80..1.66 | 707 | 401 | 73.26 | 2.32 | 0.81..0.98 | 0.08..0.44 | 2236 |
| rom64x16_checker | fast | 1.32 | 1.2 | 3 | 65 / 65 | 2 / 2 | +71..+196 | 749..751 | 769..770 | 562..562 | 3.86..4.90 | 4.54..6.30 | 1043 | 1636 | 98.26 | 2.60 | 0.90..1.08 | 0.26..0.61 | 1984 |
| rom64x16_address | typ | 1.2 | 1.2 | 3 | 65 / 65 | 2 / 2 | -83..+198 | 1132..1172 | 1148..1156 | 835..835 | 2.54..3.15 | 1.93..3.24 | 750 | 811 | 84.62 | 1.53 | 0.85..1.02 | 0.19..0.53 | 1984 |
| rom64x16_address | slow | 1.08 | 1.2 | 3 | 65 / 65 | 2 / 2 | -96..+176 | 1801..1931 | 1831..1844 | 1329..1329 | 1.85..2.34 | 0.80..1.66 | 611 | 401 | 73.30 | 2.32 | 0.81..0.98 | 0.08..0.44 | 2159 |
| rom64x16_address | fast | 1.32 | 1.2 | 3 | 65 / 65 | 2 / 2 | -15..+225 | 755..764 | 768..775 | 562..562 | 3.47..4.23 | 4.54..6.30 | 927 | 1636 | 98.29 | 2.60 | 0.90..1.08 | 0.26..0.61 | 1982 |

### Limits of rom16x4 (bisection, 6 steps after the two ends; each run a full read of the search vectors)

Period: the covering reads (a wake-up edge, then addresses 12, 0, 5, 11, 12), where each compared read holds a word other than the read before it; else (rom4x1's one wordline, the checkerboard's repeated words) the alternating vectors of A's setup below (`period_vectors`). Setup and hold of A: a wake-up edge, then reads alternating between 0 and 15 (every address bit flips, every data bit changes), A changing `setup` before an edge or `hold` after the edge before. CS: a wake-up edge, reads of 0 and 15, then an edge with CS low (CS falling `hold` after the read of 15 and `setup` before the CS-low edge). A negative hold: the value may change that long before the edge.

rom16x4 at typ (VDD 1.2 V, VCC 1.2 V, period 4 ns): period 1288 ps reads every word, 1206 ps does not (8 runs: 800 fails, 6000 ok, 3400 ok, 2100 ok, 1450 ok, 1125 fails, 1288 ok, 1206 fails); commit 3f2bcfa

rom16x4 at typ (VDD 1.2 V, VCC 1.2 V, period 4 ns): setup 66 ps reads every word, 45 ps does not (8 runs: -300 fails, 1000 ok, 350 ok, 25 fails, 188 ok, 106 ok, 66 ok, 45 fails); commit 3f2bcfa

rom16x4 at typ (VDD 1.2 V, VCC 1.2 V, period 4 ns): hold 5 ps reads every word, -16 ps does not (8 runs: -300 fails, 1000 ok, 350 ok, 25 ok, -138 fails, -56 fails, -16 fails, 5 ok); commit 3f2bcfa

rom16x4 at typ (VDD 1.2 V, VCC 1.2 V, period 4 ns): cs-setup 45 ps reads every word, 25 ps does not (8 runs: -300 fails, 1000 ok, 350 ok, 25 fails, 188 ok, 106 ok, 66 ok, 45 ok); commit 3f2bcfa

rom16x4 at typ (VDD 1.2 V, VCC 1.2 V, period 4 ns): cs-hold -16 ps reads every word, -36 ps does not (8 runs: -300 fails, 1000 ok, 350 ok, 25 ok, -138 fails, -56 fails, -16 ok, -36 fails); commit 3f2bcfa

rom16x4 at slow (VDD 1.08 V, VCC 1.2 V, period 4 ns): period 2100 ps reads every word, 2019 ps does not (8 runs: 800 fails, 6000 ok, 3400 ok, 2100 ok, 1450 fails, 1775 fails, 1938 fails, 2019 fails); commit 3f2bcfa

rom16x4 at slow (VDD 1.08 V, VCC 1.2 V, period 4 ns): setup 106 ps reads every word, 86 ps does not (8 runs: -300 fails, 1000 ok, 350 ok, 25 fails, 188 ok, 106 ok, 66 fails, 86 fails); commit 3f2bcfa

rom16x4 at slow (VDD 1.08 V, VCC 1.2 V, period 4 ns): hold -16 ps reads every word, -36 ps does not (8 runs: -300 fails, 1000 ok, 350 ok, 25 ok, -138 fails, -56 fails, -16 ok, -36 fails); commit 3f2bcfa

rom16x4 at slow (VDD 1.08 V, VCC 1.2 V, period 4 ns): cs-setup 66 ps reads every word, 45 ps does not (8 runs: -300 fails, 1000 ok, 350 ok, 25 fails, 188 ok, 106 ok, 66 ok, 45 fails); commit 3f2bcfa

rom16x4 at slow (VDD 1.08 V, VCC 1.2 V, period 4 ns): cs-hold -36 ps reads every word, -56 ps does not (8 runs: -300 fails, 1000 ok, 350 ok, 25 ok, -138 fails, -56 fails, -16 ok, -36 ok); commit 3f2bcfa

rom16x4 at fast (VDD 1.32 V, VCC 1.2 V, period 4 ns): period 881 ps reads every word, 800 ps does not (8 runs: 800 fails, 6000 ok, 3400 ok, 2100 ok, 1450 ok, 1125 ok, 962 ok, 881 ok); commit 3f2bcfa

rom16x4 at fast (VDD 1.32 V, VCC 1.2 V, period 4 ns): setup 45 ps reads every word, 25 ps does not (8 runs: -300 fails, 1000 ok, 350 ok, 25 fails, 188 ok, 106 ok, 66 ok, 45 ok); commit 3f2bcfa

rom16x4 at fast (VDD 1.32 V, VCC 1.2 V, period 4 ns): hold 5 ps reads every word, -16 ps does not (8 runs: -300 fails, 1000 ok, 350 ok, 25 ok, -138 fails, -56 fails, -16 fails, 5 ok); commit 3f2bcfa

rom16x4 at fast (VDD 1.32 V, VCC 1.2 V, period 4 ns): cs-setup 25 ps reads every word, 5 ps does not (8 runs: -300 fails, 1000 ok, 350 ok, 25 ok, -138 fails, -56 fails, -16 fails, 5 fails); commit 3f2bcfa

rom16x4 at fast (VDD 1.32 V, VCC 1.2 V, period 4 ns): cs-hold -16 ps reads every word, -36 ps does not (8 runs: -300 fails, 1000 ok, 350 ok, 25 ok, -138 fails, -56 fails, -16 ok, -36 fails); commit 3f2bcfa

### Limits of rom4x1 and the 64x16 (bisection with a fixed count of runs)

`python -m guidedot.bench.macro_read CONFIG --corner C --search KIND --range FAIL PASS --steps N
--period P`, six or eight searches at once. rom4x1: the ranges and steps of rom16x4 above (8 runs,
period 4 ns); its period search reads the alternating vectors (its one wordline gives one
covering read, which a macro too slow to read passed with DOUT left from the wake-up edge: the
search run first on it found "800 ps reads every word" at slow and fast; `period_vectors`). The
64x16 on the address image, period 3 ns: every address bit flips between 0 and 63 and its six
data bits change (the checkerboard's alternating pair, 0 and 62, leaves A0 still); the period on
its covering reads, whose every word differs from the one before; 7 runs for the period
(ranges 1000..3000, 1500..4000, 600..2000 ps at typ, slow, fast: resolution 31..62 ps), 6 for
setup and hold (-100..300 and -200..200 ps: resolution 25 ps). A "-0 ps" below is zero (printed
so before 26bd2fc). No cell, netlist or bench of the read changed between the commits named.

rom4x1 at typ (VDD 1.2 V, VCC 1.2 V, period 4 ns): period 1288 ps reads every word, 1206 ps does not (8 runs: 800 fails, 6000 ok, 3400 ok, 2100 ok, 1450 ok, 1125 fails, 1288 ok, 1206 fails); commit 77efbef

rom4x1 at typ (VDD 1.2 V, VCC 1.2 V, period 4 ns): setup 66 ps reads every word, 45 ps does not (8 runs: -300 fails, 1000 ok, 350 ok, 25 fails, 188 ok, 106 ok, 66 ok, 45 fails); commit 77efbef

rom4x1 at typ (VDD 1.2 V, VCC 1.2 V, period 4 ns): hold 5 ps reads every word, -16 ps does not (8 runs: -300 fails, 1000 ok, 350 ok, 25 ok, -138 fails, -56 fails, -16 fails, 5 ok); commit 77efbef

rom4x1 at typ (VDD 1.2 V, VCC 1.2 V, period 4 ns): cs-setup 45 ps reads every word, 25 ps does not (8 runs: -300 fails, 1000 ok, 350 ok, 25 fails, 188 ok, 106 ok, 66 ok, 45 ok); commit 77efbef

rom4x1 at typ (VDD 1.2 V, VCC 1.2 V, period 4 ns): cs-hold -16 ps reads every word, -36 ps does not (8 runs: -300 fails, 1000 ok, 350 ok, 25 ok, -138 fails, -56 fails, -16 ok, -36 fails); commit 77efbef

rom4x1 at slow (VDD 1.08 V, VCC 1.2 V, period 4 ns): period 2100 ps reads every word, 2019 ps does not (8 runs: 800 fails, 6000 ok, 3400 ok, 2100 ok, 1450 fails, 1775 fails, 1938 fails, 2019 fails); commit 77efbef

rom4x1 at slow (VDD 1.08 V, VCC 1.2 V, period 4 ns): setup 106 ps reads every word, 86 ps does not (8 runs: -300 fails, 1000 ok, 350 ok, 25 fails, 188 ok, 106 ok, 66 fails, 86 fails); commit 77efbef

rom4x1 at slow (VDD 1.08 V, VCC 1.2 V, period 4 ns): hold -16 ps reads every word, -36 ps does not (8 runs: -300 fails, 1000 ok, 350 ok, 25 ok, -138 fails, -56 fails, -16 ok, -36 fails); commit 77efbef

rom4x1 at slow (VDD 1.08 V, VCC 1.2 V, period 4 ns): cs-setup 66 ps reads every word, 45 ps does not (8 runs: -300 fails, 1000 ok, 350 ok, 25 fails, 188 ok, 106 ok, 66 ok, 45 fails); commit 77efbef

rom4x1 at slow (VDD 1.08 V, VCC 1.2 V, period 4 ns): cs-hold -36 ps reads every word, -56 ps does not (8 runs: -300 fails, 1000 ok, 350 ok, 25 ok, -138 fails, -56 fails, -16 ok, -36 ok); commit 77efbef

rom4x1 at fast (VDD 1.32 V, VCC 1.2 V, period 4 ns): period 881 ps reads every word, 800 ps does not (8 runs: 800 fails, 6000 ok, 3400 ok, 2100 ok, 1450 ok, 1125 ok, 962 ok, 881 ok); commit 77efbef

rom4x1 at fast (VDD 1.32 V, VCC 1.2 V, period 4 ns): setup 45 ps reads every word, 25 ps does not (8 runs: -300 fails, 1000 ok, 350 ok, 25 fails, 188 ok, 106 ok, 66 ok, 45 ok); commit 77efbef

rom4x1 at fast (VDD 1.32 V, VCC 1.2 V, period 4 ns): hold 5 ps reads every word, -16 ps does not (8 runs: -300 fails, 1000 ok, 350 ok, 25 ok, -138 fails, -56 fails, -16 fails, 5 ok); commit 77efbef

rom4x1 at fast (VDD 1.32 V, VCC 1.2 V, period 4 ns): cs-setup 25 ps reads every word, 5 ps does not (8 runs: -300 fails, 1000 ok, 350 ok, 25 ok, -138 fails, -56 fails, -16 fails, 5 fails); commit 77efbef

rom4x1 at fast (VDD 1.32 V, VCC 1.2 V, period 4 ns): cs-hold -16 ps reads every word, -36 ps does not (8 runs: -300 fails, 1000 ok, 350 ok, 25 ok, -138 fails, -56 fails, -16 ok, -36 fails); commit 77efbef

rom64x16_address at typ (VDD 1.2 V, VCC 1.2 V, period 3 ns): period 1375 ps reads every word, 1313 ps does not (7 runs: 1000 fails, 3000 ok, 2000 ok, 1500 ok, 1250 fails, 1375 ok, 1313 fails); commit 77efbef

rom64x16_address at typ (VDD 1.2 V, VCC 1.2 V, period 3 ns): setup 75 ps reads every word, 50 ps does not (6 runs: -100 fails, 300 ok, 100 ok, -0 fails, 50 fails, 75 ok); commit f2dcbe5

rom64x16_address at typ (VDD 1.2 V, VCC 1.2 V, period 3 ns): hold 0 ps reads every word, -25 ps does not (6 runs: -200 fails, 200 ok, 0 ok, -100 fails, -50 fails, -25 fails); commit 77efbef

rom64x16_address at typ (VDD 1.2 V, VCC 1.2 V, period 3 ns): cs-setup 50 ps reads every word, 25 ps does not (6 runs: -100 fails, 300 ok, 100 ok, -0 fails, 50 ok, 25 fails); commit 77efbef

rom64x16_address at typ (VDD 1.2 V, VCC 1.2 V, period 3 ns): cs-hold -25 ps reads every word, -50 ps does not (6 runs: -200 fails, 200 ok, 0 ok, -100 fails, -50 fails, -25 ok); commit 77efbef

rom64x16_address at slow (VDD 1.08 V, VCC 1.2 V, period 3 ns): period 2203 ps reads every word, 2125 ps does not (7 runs: 1500 fails, 4000 ok, 2750 ok, 2125 fails, 2438 ok, 2281 ok, 2203 ok); commit 26bd2fc

rom64x16_address at slow (VDD 1.08 V, VCC 1.2 V, period 3 ns): setup 100 ps reads every word, 75 ps does not (6 runs: -100 fails, 300 ok, 100 ok, -0 fails, 50 fails, 75 fails); commit f2dcbe5

rom64x16_address at slow (VDD 1.08 V, VCC 1.2 V, period 3 ns): hold 0 ps reads every word, -25 ps does not (6 runs: -200 fails, 200 ok, 0 ok, -100 fails, -50 fails, -25 fails); commit 77efbef

rom64x16_address at slow (VDD 1.08 V, VCC 1.2 V, period 3 ns): cs-setup 75 ps reads every word, 50 ps does not (6 runs: -100 fails, 300 ok, 100 ok, -0 fails, 50 fails, 75 ok); commit 77efbef

rom64x16_address at slow (VDD 1.08 V, VCC 1.2 V, period 3 ns): cs-hold -50 ps reads every word, -75 ps does not (6 runs: -200 fails, 200 ok, 0 ok, -100 fails, -50 ok, -75 fails); commit 26bd2fc

rom64x16_address at fast (VDD 1.32 V, VCC 1.2 V, period 3 ns): period 906 ps reads every word, 863 ps does not (7 runs: 600 fails, 2000 ok, 1300 ok, 950 ok, 775 fails, 863 fails, 906 ok); commit 77efbef

rom64x16_address at fast (VDD 1.32 V, VCC 1.2 V, period 3 ns): setup 50 ps reads every word, 25 ps does not (6 runs: -100 fails, 300 ok, 100 ok, -0 fails, 50 ok, 25 fails); commit f2dcbe5

rom64x16_address at fast (VDD 1.32 V, VCC 1.2 V, period 3 ns): hold 0 ps reads every word, -25 ps does not (6 runs: -200 fails, 200 ok, 0 ok, -100 fails, -50 fails, -25 fails); commit 77efbef

rom64x16_address at fast (VDD 1.32 V, VCC 1.2 V, period 3 ns): cs-setup 25 ps reads every word, -0 ps does not (6 runs: -100 fails, 300 ok, 100 ok, -0 fails, 50 ok, 25 ok); commit 77efbef

rom64x16_address at fast (VDD 1.32 V, VCC 1.2 V, period 3 ns): cs-hold 0 ps reads every word, -25 ps does not (6 runs: -200 fails, 200 ok, 0 ok, -100 fails, -50 fails, -25 fails); commit 26bd2fc

rom4x1's limits equal rom16x4's at every point the bisections tried: they are the control's (the
timer's chain and the address register), not the array's. The 64x16 needs 87 ps (typ), 103 ps
(slow) and 25 ps (fast) more period than rom16x4, within the searches' resolution of each other's
setup (75 / 100 / 50 ps against 66 / 106 / 45) and hold (0 ps against 5 / -16 / 5); CS setup
50 / 75 / 25 ps (rom16x4 45 / 66 / 25) and hold -25 / -50 / 0 ps (-16 / -36 / -16) at typ / slow /
fast.

### The 64x16 images at the VCC limits: every word

`python -m guidedot.bench.macro_read tests/cases/rom64x16_checker.yaml tests/cases/rom64x16_address.yaml
--sweep --jobs 6 --vcc-points limits --period 3e-9`, started at commit 217d246 and written at
3509611 (no cell, netlist or bench of the read changed between them or since 90dfbf6); six runs at
once beside other work, so the ngspice times are 1.5 to 2 times those of a run alone.

| macro | corner | VDD V | VCC V | period ns | words right | CS-low kept | margin at SAE mV | clock-to-DOUT rise ps | fall ps | CLK -> SAE ps | energy / read VDD pJ | VCC pJ | reading VDD uA | VCC uA | idle VDD uA | VCC uA | VG V | VCL V | ngspice s |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| rom64x16_checker | typ | 1.2 | 1.08 | 3 | 65 / 65 | 2 / 2 | -26..+169 | 1122..1133 | 1149..1150 | 835..835 | 2.85..3.71 | 1.74..2.91 | 856 | 811 | 84.58 | 1.53 | 0.85..1.02 | 0.19..0.53 | 2586 |
| rom64x16_checker | typ | 1.2 | 1.32 | 3 | 65 / 65 | 2 / 2 | -25..+169 | 1122..1133 | 1149..1150 | 835..835 | 2.85..3.71 | 2.12..3.56 | 856 | 811 | 84.58 | 1.53 | 0.85..1.02 | 0.19..0.53 | 2594 |
| rom64x16_checker | slow | 1.08 | 1.08 | 3 | 65 / 65 | 2 / 2 | -57..+147 | 1787..1823 | 1832..1833 | 1329..1329 | 2.10..2.81 | 0.72..1.49 | 707 | 401 | 73.26 | 2.32 | 0.81..0.98 | 0.08..0.45 | 2805 |
| rom64x16_checker | slow | 1.08 | 1.32 | 3 | 65 / 65 | 2 / 2 | -56..+147 | 1787..1823 | 1832..1833 | 1329..1329 | 2.10..2.80 | 0.88..1.83 | 707 | 401 | 73.26 | 2.31 | 0.81..0.98 | 0.08..0.44 | 2788 |
| rom64x16_checker | fast | 1.32 | 1.08 | 3 | 65 / 65 | 2 / 2 | +71..+196 | 749..751 | 769..770 | 562..562 | 3.86..4.90 | 4.08..5.67 | 1043 | 1636 | 98.26 | 2.60 | 0.90..1.08 | 0.26..0.61 | 2537 |
| rom64x16_checker | fast | 1.32 | 1.32 | 3 | 65 / 65 | 2 / 2 | +71..+196 | 749..751 | 769..770 | 562..562 | 3.86..4.90 | 4.99..6.93 | 1043 | 1636 | 98.26 | 2.60 | 0.90..1.08 | 0.26..0.61 | 2490 |
| rom64x16_address | typ | 1.2 | 1.08 | 3 | 65 / 65 | 2 / 2 | -83..+198 | 1132..1172 | 1148..1156 | 835..835 | 2.54..3.15 | 1.74..2.91 | 750 | 811 | 84.62 | 1.53 | 0.85..1.02 | 0.19..0.53 | 2164 |
| rom64x16_address | typ | 1.2 | 1.32 | 3 | 65 / 65 | 2 / 2 | -82..+198 | 1132..1172 | 1148..1156 | 835..835 | 2.54..3.15 | 2.12..3.56 | 750 | 811 | 84.62 | 1.53 | 0.85..1.02 | 0.19..0.53 | 2128 |
| rom64x16_address | slow | 1.08 | 1.08 | 3 | 65 / 65 | 2 / 2 | -96..+176 | 1801..1932 | 1831..1844 | 1329..1329 | 1.85..2.34 | 0.72..1.49 | 611 | 401 | 73.30 | 2.32 | 0.81..0.98 | 0.08..0.45 | 2320 |
| rom64x16_address | slow | 1.08 | 1.32 | 3 | 65 / 65 | 2 / 2 | -96..+176 | 1801..1931 | 1831..1844 | 1329..1329 | 1.85..2.34 | 0.88..1.83 | 611 | 401 | 73.30 | 2.31 | 0.81..0.98 | 0.08..0.44 | 2271 |
| rom64x16_address | fast | 1.32 | 1.08 | 3 | 65 / 65 | 2 / 2 | -16..+225 | 755..764 | 768..775 | 562..562 | 3.47..4.23 | 4.08..5.67 | 927 | 1636 | 98.29 | 2.60 | 0.90..1.08 | 0.26..0.61 | 2016 |
| rom64x16_address | fast | 1.32 | 1.32 | 3 | 65 / 65 | 2 / 2 | -15..+225 | 755..764 | 768..775 | 562..562 | 3.47..4.23 | 4.99..6.93 | 927 | 1636 | 98.29 | 2.60 | 0.90..1.08 | 0.26..0.61 | 2030 |

Every word of both images reads right at typ, slow and fast with VCC at 1.08 and 1.32 V, and no
CS-low edge moved DOUT. Against the nominal rows above, VCC moves the energy from VCC only (and the
worst margin by at most 1 mV, clock-to-DOUT by at most 1 ps); CLK -> SAE, the reading currents
from VDD and VCC and the ranges of VG and VCL do not move (VCL's top at slow by 0.01 V).

### The 64x16 images at the VCC limits: the covering reads

the covering subset of reads, VCC limits, commit 3f2bcfa:

| macro | corner | VDD V | VCC V | period ns | words right | CS-low kept | margin at SAE mV | clock-to-DOUT rise ps | fall ps | CLK -> SAE ps | energy / read VDD pJ | VCC pJ | reading VDD uA | VCC uA | idle VDD uA | VCC uA | VG V | VCL V | ngspice s |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| rom64x16_checker | typ | 1.2 | 1.08 | 3 | 16 / 16 | 0 / 0 | -4..+189 | 1123..1129 | 1146..1149 | 835..835 | 2.82..3.65 | 1.74..2.52 | 862 | 703 | - | - | 0.85..1.02 | 0.19..0.53 | 1272 |
| rom64x16_checker | typ | 1.2 | 1.32 | 3 | 16 / 16 | 0 / 0 | -4..+189 | 1123..1129 | 1146..1149 | 835..835 | 2.82..3.65 | 2.13..3.08 | 862 | 703 | - | - | 0.85..1.02 | 0.19..0.53 | 1264 |
| rom64x16_checker | slow | 1.08 | 1.08 | 3 | 16 / 16 | 0 / 0 | -61..+159 | 1789..1822 | 1828..1832 | 1329..1329 | 2.08..2.76 | 0.72..1.22 | 712 | 329 | - | - | 0.81..0.98 | 0.08..0.45 | 1303 |
| rom64x16_checker | slow | 1.08 | 1.32 | 3 | 16 / 16 | 0 / 0 | -59..+159 | 1789..1821 | 1828..1832 | 1329..1329 | 2.08..2.76 | 0.88..1.50 | 712 | 329 | - | - | 0.81..0.98 | 0.08..0.44 | 1298 |
| rom64x16_checker | fast | 1.32 | 1.08 | 3 | 16 / 16 | 0 / 0 | +50..+227 | 749..752 | 767..769 | 562..562 | 3.81..4.82 | 4.10..5.16 | 1050 | 1494 | - | - | 0.90..1.08 | 0.26..0.61 | 1251 |
| rom64x16_checker | fast | 1.32 | 1.32 | 3 | 16 / 16 | 0 / 0 | +50..+227 | 749..752 | 767..769 | 562..562 | 3.81..4.82 | 5.01..6.31 | 1050 | 1494 | - | - | 0.90..1.08 | 0.26..0.61 | 1257 |
| rom64x16_address | typ | 1.2 | 1.08 | 3 | 16 / 16 | 0 / 0 | -79..+237 | 1132..1170 | 1146..1157 | 835..835 | 2.68..3.05 | 1.74..2.52 | 790 | 703 | - | - | 0.85..1.02 | 0.19..0.53 | 521 |
| rom64x16_address | typ | 1.2 | 1.32 | 3 | 16 / 16 | 0 / 0 | -79..+237 | 1132..1170 | 1146..1157 | 835..835 | 2.68..3.05 | 2.13..3.08 | 789 | 703 | - | - | 0.85..1.02 | 0.19..0.53 | 523 |
| rom64x16_address | slow | 1.08 | 1.08 | 3 | 16 / 16 | 0 / 0 | -74..+200 | 1802..1880 | 1827..1844 | 1329..1329 | 1.96..2.27 | 0.72..1.22 | 646 | 329 | - | - | 0.81..0.98 | 0.08..0.45 | 547 |
| rom64x16_address | slow | 1.08 | 1.32 | 3 | 16 / 16 | 0 / 0 | -74..+200 | 1802..1879 | 1827..1844 | 1329..1329 | 1.96..2.27 | 0.88..1.50 | 646 | 329 | - | - | 0.81..0.98 | 0.08..0.44 | 544 |
| rom64x16_address | fast | 1.32 | 1.08 | 3 | 16 / 16 | 0 / 0 | -28..+285 | 754..765 | 766..775 | 562..562 | 3.65..4.11 | 4.10..5.16 | 972 | 1494 | - | - | 0.90..1.08 | 0.26..0.61 | 509 |
| rom64x16_address | fast | 1.32 | 1.32 | 3 | 16 / 16 | 0 / 0 | -28..+285 | 754..765 | 766..775 | 562..562 | 3.65..4.11 | 5.01..6.31 | 972 | 1494 | - | - | 0.90..1.08 | 0.26..0.61 | 499 |

### (fixed-chain timer) The 64x16 in CI: the covering reads split between the two images, typ

`python -m guidedot.bench.macro_read tests/cases/rom64x16_checker.yaml --sweep --corners typ
--vcc-points nominal --covering lower --period 3e-9` and the same for rom64x16_address with
`--covering upper`, commit 3e0e44b (its uncommitted changes were README.md and
tests/test_14_macro_corners.py only; no bench or design file). tests/test_14_macro_corners.py makes
both runs again and holds them to these rows (within 5 %): a wake-up edge, then the checkerboard
on the wordlines of the lower half rows and the address image on those of the upper ones (each:
every decoder row once, every mux phase twice; together: every wordline; the checkerboard's half:
every amp reads a 0 and a 1). The ngspice times below are of runs sharing the machine with ten
others; alone each is about 5 minutes.

| macro | corner | VDD V | VCC V | period ns | words right | CS-low kept | margin at SAE mV | clock-to-DOUT rise ps | fall ps | CLK -> SAE ps | energy / read VDD pJ | VCC pJ | reading VDD uA | VCC uA | idle VDD uA | VCC uA | VG V | VCL V | ngspice s |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| rom64x16_checker | typ | 1.2 | 1.2 | 3 | 8 / 8 | 0 / 0 | +1..+153 | 1126..1129 | 1150..1150 | 835..835 | 3.13..3.57 | 1.94..2.58 | 924 | 652 | - | - | 0.85..1.02 | 0.19..0.53 | 1242 |
| rom64x16_address | typ | 1.2 | 1.2 | 3 | 8 / 8 | 0 / 0 | -43..+232 | 1131..1154 | 1150..1156 | 835..835 | 2.75..3.11 | 1.94..2.58 | 808 | 652 | - | - | 0.85..1.02 | 0.19..0.53 | 1180 |

### Bias nodes: VG and VCL

Over the reads' cycles (tables above): VG 0.86..1.02 V (rom16x4, typ), 0.81..1.08 V (64x16, all
corners); VCL 0.26..0.37 V (rom16x4, typ), 0.13..0.27 V (rom16x4, slow), and in the 64x16 0.08..0.44
V (slow), 0.19..0.53 V (typ), 0.26..0.61 V (fast): every inverter of every ME slice that pulls its
follower's base low returns its charge into VCL, and the 64x16 has 24 of them. A diagnostic run
with an ideal 1 pF from VG and from VCL to VSS (netlist edit, not a design; covering reads):

| macro, corner | VG V | VCL V | margin at SAE mV | clock-to-DOUT rise ps | fall ps |
|---|---|---|---|---|---|
| rom16x4, typ, as drawn | 0.87..1.02 | 0.26..0.37 | +157..+282 | 1064..1065 | 1139..1148 |
| rom16x4, typ, 1 pF on VG and VCL | 0.96..1.11 | 0.28..0.28 | +157..+329 | 1064..1064 | 1139..1148 |
| rom16x4, slow, as drawn | 0.83..0.97 | 0.13..0.27 | +136..+251 | 1701..1703 | 1818..1836 |
| rom16x4, slow, 1 pF on VG and VCL | 0.94..1.05 | 0.16..0.17 | +137..+288 | 1700..1702 | 1818..1836 |
| rom64x16_address, slow, as drawn | 0.81..0.98 | 0.08..0.44 | -74..+200 | 1802..1880 | 1827..1844 |
| rom64x16_address, slow, 1 pF on VG and VCL | 0.91..1.06 | 0.20..0.27 | +0..+200 | 1799..1822 | 1827..1844 |

In rom16x4 the swing moves no read; in the 64x16 it does: held, the worst stored-1 margin at SAE
rises by 74 mV and the slowest rising DOUT comes 58 ps sooner. VCL also leaves the range the
safety bench covers (0.04..0.45 V) at typ and fast.

Which node: ideal capacitors one at a time (rom64x16_address, slow, covering reads, the same
netlist edit):

| added | VG V | VCL V | worst margin at SAE mV | slowest rising DOUT ps |
|---|---|---|---|---|
| nothing | 0.815..0.981 | 0.078..0.445 | -74 | 1880 |
| 0.3 pF VCL - VDD | 0.817..0.979 | 0.186..0.355 | -69 | 1871 |
| 1 pF VCL - VDD | 0.817..0.981 | 0.200..0.272 | -71 | 1873 |
| 0.3 pF VG - VSS | 0.877..1.033 | 0.077..0.445 | -61 | 1863 |
| 0.3 pF on each | 0.877..1.032 | 0.186..0.356 | -65 | 1866 |

VCL's swing moves no read (1 pF narrows it to 0.20..0.27 V and the margin by 3 mV): it matters
for the clamp level only. What looked like VG's sag moving the reads was VG's level: in these runs,
from power-up, a capacitor keeps VG above its level for tens of nanoseconds (next section but one).

#### VG stiffened or held, VCL clamped harder or held: what moves a read (commit 3e0e44b)

What-if netlists of one leaf cell each (sim/variants/, `--leaf`), the rest of the macro as drawn,
on the CDL. VG on the checkerboard at slow around a CS-low stretch
(`python -m guidedot.bench.macro_read tests/cases/rom64x16_checker.yaml --corner slow --period 3e-9
--vectors sim/vectors/wake_checker64.txt [--leaf gd_vgref=sim/variants/<variant>.cdl]`: a wake-up
edge, the all-1 words 0, 2, 5, 8, two CS-low edges, a wake-up edge, words 2 and 8). Per read: the
margin at SAE (mV) and, in brackets, VG's mean from CLK + 0.4 ns to CLK + 1.3 ns (V), the window in
which the wordline rises (read off wave.txt of each run):

| gd_vgref | VG over the reads V | 0 | 2 | 5 | 8 | after the CS-low stretch: 2 | 8 | slowest rising DOUT ps |
|---|---|---|---|---|---|---|---|---|
| as drawn | 0.821..0.981 | -44 (0.914) | -6 (0.906) | +10 (0.904) | +5 (0.901) | -65 (0.916) | -45 (0.908) | 1829 |
| ten times stiffer (gd_vgref_stiff10: MPI 0.3/0.4, MREP x 10) | 0.838..0.967 | -70 (0.903) | -44 (0.898) | -34 (0.894) | -40 (0.891) | -97 (0.906) | -87 (0.897) | 1868 |
| ideal 300 fF VG - VSS (gd_vgref_cap300f) | 0.915..1.033 | +81 (1.021) | +66 (0.981) | +49 (0.956) | +23 (0.938) | -79 (0.931) | -63 (0.923) | 1841 |

- The stiffer replica narrows VG's swing (its dips at each read and its rise as the dot returns)
  and makes every read worse by 26..44 mV: it holds VG a few mV lower through the window.
- The capacitor's gain on the first reads is VG's level, not its hold: at power-up, with the bias
  off, VG sits at VDD (MPI pulls it up and nothing sinks), and when the bias wakes a held VG
  comes down at about 10 mV per ns (1.02 V in the first read's window, 0.94 V in the fourth; as drawn
  it is at 0.91 V within a nanosecond). After the CS-low stretch, with VG back near its level, the
  capacitor made both reads worse than as drawn (-79 / -63 against -65 / -45 mV). The ideal 1 pF
  of the tables above (covering reads from power-up; VG 0.91..1.06 V against 0.81..0.98 V drawn)
  reads the same way.
- So VG's swing as such moves no read the right way, and holding it does not help; its level does:
  a higher VG turns the restorers' common-gate devices on harder and brings the wordline sooner
  against the timer's fixed SAE. No capacitor or buffer is added to VG; where its level should sit
  belongs to the sense-instant work (a SAE that tracks the wordline).

VCL on the address image at fast, where it swings most (`python -m guidedot.bench.macro_read
tests/cases/rom64x16_address.yaml --corner fast --period 3e-9 --covering [--leaf
gd_clamp=sim/variants/<variant>.cdl]`):

| gd_clamp | VCL over the reads V | margin at SAE mV | clock-to-DOUT rise ps | fall ps |
|---|---|---|---|---|
| as drawn (one schottky_nbl1, 1.0 x 0.3 um) | 0.255..0.611 | -28..+285 | 754..765 | 766..775 |
| four Schottky diodes in parallel (gd_clamp_schottky4) | 0.210..0.524 | -32..+285 | 755..766 | 766..775 |
| ideal 190 fF VCL - VDD, what three gd_decap_vcl hold (gd_clamp_cap190f) | 0.324..0.519 | -25..+285 | 754..765 | 766..775 |

- VCL's swing moves no read (margins within 4 mV, clock-to-DOUT within 1 ps), and neither a
  four times larger clamp diode nor the decoupling that fits brings its top under the 0.45 V the
  safety bench reaches (0.52 V either way).
- Which side matters for the devices: a deselected follower's reverse Vbe is the dot's level
  minus its base, which sits at VCL, so a higher VCL lowers it; the worst reverse Vbe comes with
  VCL at its lowest. The macro's lowest VCL (0.078 V slow, 0.186 V typ, 0.255 V fast, tables
  above) stays above the lowest the safety bench checked at each corner (-0.072 / 0.036 / 0.145 V,
  reports/safety.md). The top (0.53 V typ, 0.61 V fast) is outside what the bench simulated; Vce
  does not depend on VCL. So no decoupling is added to VCL either; reports/unmet.md keeps the
  row until the npn13G2 limits are checked in the macro's own transient (every device, both
  sides of VCL's swing).

#### Decoupling cells placed and measured (commit 083eb9c), then taken out

gd_decap_vg (71 fF) and gd_decap_vcl (62 fF at typ; thin-oxide PMOS capacitors of 4 columns,
`python -m guidedot.bench.decap`, tests/test_22_decap.py) in the fill slots right of gd_vgref and
gd_clamp, on a Metal2 bus the macro's wiring drew from those cells: 3 + 3 in the 64x16 (0.21 pF
on VG, 0.19 pF on VCL), 1 + 1 in rom16x4, the VCL cell only in rom4x1 (its VG slots hold the
wordline-pair tie stacks). Every macro stayed kit DRC clean and LVS matched. Read back on the
CDL:

rom16x4 and rom4x1, every word, VCC at nominal and at its limits (compare the table "rom16x4 and
rom4x1" above):

| macro | corner | VDD V | VCC V | period ns | words right | CS-low kept | margin at SAE mV | clock-to-DOUT rise ps | fall ps | CLK -> SAE ps | energy / read VDD pJ | VCC pJ | reading VDD uA | VCC uA | idle VDD uA | VCC uA | VG V | VCL V | ngspice s |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| rom16x4 | typ | 1.2 | 1.08 | 4 | 17 / 17 | 2 / 2 | +159..+247 | 1063..1065 | 1139..1147 | 820..820 | 2.04..2.35 | 0.71..0.95 | 446 | 200 | 59.14 | 0.15 | 0.90..0.95 | 0.27..0.32 | 896 |
| rom16x4 | typ | 1.2 | 1.2 | 4 | 17 / 17 | 2 / 2 | +159..+247 | 1063..1065 | 1139..1147 | 820..820 | 2.04..2.35 | 0.79..1.06 | 446 | 200 | 59.14 | 0.15 | 0.90..0.95 | 0.27..0.32 | 905 |
| rom16x4 | typ | 1.2 | 1.32 | 4 | 17 / 17 | 2 / 2 | +159..+247 | 1063..1065 | 1139..1147 | 820..820 | 2.04..2.35 | 0.87..1.16 | 446 | 200 | 59.14 | 0.15 | 0.90..0.95 | 0.27..0.32 | 1282 |
| rom16x4 | slow | 1.08 | 1.08 | 4 | 17 / 17 | 2 / 2 | +140..+231 | 1701..1703 | 1818..1834 | 1307..1307 | 1.41..1.65 | 0.32..0.48 | 345 | 98 | 50.75 | 0.16 | 0.86..0.94 | 0.15..0.22 | 1307 |
| rom16x4 | slow | 1.08 | 1.2 | 4 | 17 / 17 | 2 / 2 | +140..+231 | 1701..1703 | 1818..1834 | 1307..1307 | 1.41..1.65 | 0.36..0.54 | 345 | 98 | 50.75 | 0.16 | 0.86..0.94 | 0.15..0.22 | 1439 |
| rom16x4 | slow | 1.08 | 1.32 | 4 | 17 / 17 | 2 / 2 | +140..+231 | 1701..1703 | 1818..1834 | 1307..1307 | 1.41..1.65 | 0.39..0.59 | 345 | 98 | 50.75 | 0.16 | 0.86..0.94 | 0.15..0.22 | 1479 |
| rom16x4 | fast | 1.32 | 1.08 | 4 | 17 / 17 | 2 / 2 | +169..+311 | 712..713 | 763..769 | 551..551 | 2.93..3.32 | 1.55..1.86 | 580 | 405 | 69.29 | 0.35 | 0.96..1.00 | 0.33..0.38 | 1055 |
| rom16x4 | fast | 1.32 | 1.2 | 4 | 17 / 17 | 2 / 2 | +169..+312 | 712..713 | 763..769 | 551..551 | 2.93..3.32 | 1.72..2.07 | 580 | 405 | 69.29 | 0.35 | 0.96..1.00 | 0.33..0.38 | 1022 |
| rom16x4 | fast | 1.32 | 1.32 | 4 | 17 / 17 | 2 / 2 | +169..+312 | 712..713 | 763..769 | 551..551 | 2.93..3.32 | 1.89..2.28 | 580 | 405 | 69.29 | 0.35 | 0.96..1.00 | 0.33..0.38 | 1233 |
| rom4x1 | typ | 1.2 | 1.08 | 4 | 5 / 5 | 2 / 2 | +179..+298 | 1047..1048 | 1154..1154 | 814..814 | 1.81..1.90 | 0.37..0.43 | 387 | 91 | 52.55 | 0.00 | 0.88..0.97 | 0.27..0.28 | 378 |
| rom4x1 | typ | 1.2 | 1.2 | 4 | 5 / 5 | 2 / 2 | +179..+299 | 1047..1048 | 1154..1154 | 814..814 | 1.81..1.90 | 0.41..0.47 | 387 | 91 | 52.55 | 0.00 | 0.88..0.97 | 0.27..0.28 | 354 |
| rom4x1 | typ | 1.2 | 1.32 | 4 | 5 / 5 | 2 / 2 | +179..+299 | 1047..1048 | 1154..1154 | 814..814 | 1.81..1.90 | 0.45..0.52 | 387 | 91 | 52.55 | 0.00 | 0.88..0.97 | 0.27..0.28 | 373 |
| rom4x1 | slow | 1.08 | 1.08 | 4 | 5 / 5 | 2 / 2 | +157..+266 | 1677..1677 | 1845..1845 | 1299..1299 | 1.23..1.30 | 0.17..0.21 | 293 | 43 | 45.18 | 0.02 | 0.84..0.93 | 0.15..0.17 | 262 |
| rom4x1 | slow | 1.08 | 1.2 | 4 | 5 / 5 | 2 / 2 | +157..+266 | 1677..1677 | 1845..1845 | 1299..1299 | 1.23..1.30 | 0.19..0.23 | 293 | 43 | 45.18 | 0.02 | 0.84..0.93 | 0.15..0.17 | 233 |
| rom4x1 | slow | 1.08 | 1.32 | 4 | 5 / 5 | 2 / 2 | +157..+266 | 1677..1677 | 1845..1845 | 1299..1299 | 1.23..1.30 | 0.21..0.25 | 293 | 43 | 45.18 | 0.02 | 0.84..0.93 | 0.15..0.17 | 234 |
| rom4x1 | fast | 1.32 | 1.08 | 4 | 5 / 5 | 2 / 2 | +186..+364 | 701..701 | 775..775 | 547..547 | 2.65..2.73 | 0.79..0.87 | 511 | 191 | 61.45 | 0.00 | 0.94..1.03 | 0.33..0.35 | 207 |
| rom4x1 | fast | 1.32 | 1.2 | 4 | 5 / 5 | 2 / 2 | +186..+364 | 701..701 | 775..775 | 547..547 | 2.65..2.73 | 0.88..0.96 | 511 | 191 | 61.45 | 0.00 | 0.94..1.03 | 0.33..0.35 | 277 |
| rom4x1 | fast | 1.32 | 1.32 | 4 | 5 / 5 | 2 / 2 | +186..+364 | 701..701 | 775..775 | 547..547 | 2.65..2.73 | 0.97..1.06 | 511 | 191 | 61.45 | 0.00 | 0.94..1.03 | 0.33..0.35 | 262 |

rom64x16_checker, every word, VCC at its limits (the nominal rows of the table "The 64x16 images"
above are the same macro without the cells; VCC moved no figure but the VCC energy there):

| macro | corner | VDD V | VCC V | period ns | words right | CS-low kept | margin at SAE mV | clock-to-DOUT rise ps | fall ps | CLK -> SAE ps | energy / read VDD pJ | VCC pJ | reading VDD uA | VCC uA | idle VDD uA | VCC uA | VG V | VCL V | ngspice s |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| rom64x16_checker | typ | 1.2 | 1.08 | 3 | 65 / 65 | 2 / 2 | -85..+171 | 1122..1150 | 1149..1150 | 835..835 | 2.85..3.71 | 1.72..2.92 | 857 | 811 | 86.96 | 2.20 | 0.91..1.04 | 0.26..0.47 | 7500 |
| rom64x16_checker | typ | 1.2 | 1.32 | 3 | 65 / 65 | 2 / 2 | -84..+171 | 1122..1149 | 1149..1150 | 835..835 | 2.85..3.71 | 2.10..3.57 | 857 | 812 | 86.95 | 2.19 | 0.91..1.04 | 0.26..0.47 | 7467 |
| rom64x16_checker | slow | 1.08 | 1.08 | 3 | 65 / 65 | 2 / 2 | -120..+148 | 1792..1948 | 1832..1833 | 1329..1329 | 2.10..2.80 | 0.71..1.49 | 707 | 401 | 76.06 | 2.35 | 0.86..1.02 | 0.15..0.39 | 7781 |
| rom64x16_checker | slow | 1.08 | 1.32 | 3 | 65 / 65 | 2 / 2 | -120..+148 | 1792..1947 | 1832..1833 | 1329..1329 | 2.10..2.80 | 0.86..1.83 | 707 | 401 | 76.05 | 2.34 | 0.86..1.02 | 0.15..0.39 | 7836 |
| rom64x16_checker | fast | 1.32 | 1.08 | 3 | 65 / 65 | 2 / 2 | -32..+197 | 749..755 | 769..770 | 562..562 | 3.86..4.91 | 4.08..5.67 | 1043 | 1636 | 100.50 | 3.51 | 0.97..1.07 | 0.32..0.52 | 7277 |

What they did:

- The swing narrowed: 64x16 checkerboard VCL 0.15..0.39 V (slow), 0.26..0.47 (typ), 0.32..0.52
  (fast), against 0.08..0.44 / 0.19..0.53 / 0.26..0.61 V without; VG 0.86..1.02 / 0.91..1.04 /
  0.97..1.07 V against 0.81..0.98 / 0.85..1.02 / 0.90..1.08 V. rom16x4 typ: VG 0.90..0.95 V, VCL
  0.27..0.32 V (0.86..1.02, 0.26..0.36 without). VCL still leaves the safety bench's range at typ
  and fast (0.47, 0.52 V).
- The 64x16's reads got worse at every corner, though every word still read right: worst margin
  at SAE -85 mV typ, -120 slow, -32 fast (-26 / -57 / +71 without), slowest rising DOUT 1150 /
  1948 / 755 ps (1133 / 1823 / 751). The worst reads are the first ones after the wake-up edge
  (address 2: -120 mV at slow) and all-1 words of the checkerboard (address 8: -67 mV at typ,
  -32 at fast). VG and VCL come from weak sources (gd_vgref's diode fed by a few uA, gd_clamp's
  long PMOS); what the worst reads point to, not yet shown on the internal nodes: a capacitor on
  them slows their settling after the bias wakes and between reads, and VG sits higher than the
  level the wordline timing was set at. rom16x4 and rom4x1 did not move by more than 1 ps;
  rom16x4's worst margin stayed +159 mV and its shortest period at typ the same (1288 ps reads
  every word, 1206 ps does not, as without the cells).
- So the cells are not placed: holding VG needs a source that can drive a capacitor (a buffer
  in gd_vgref) or a SAE that follows the wordline (the sense-margin work); the cells stay in the
  library with their bench. reports/unmet.md keeps the row.

### What these runs show

- Every word of rom4x1, rom16x4, rom64x16_checker and rom64x16_address reads right at typ, slow
  and fast with VCC at its nominal value and at both limits (1.08, 1.32 V). No CS-low edge moved
  DOUT.
- The 64x16 reads are settled by regeneration, not decided at SAE: the worst stored-1 line is
  still 15..96 mV above REF when SAE fires (address image: -83 typ, -96 slow, -15 fast; checker
  -26 / -57 / +71 mV). SAE comes from the timer's fixed chain, which does not track the 64x16's
  later wordline (larger decoder, the VCL swing above). rom4x1 and rom16x4 keep +141..+186 mV.
- VCC changes the energy from VCC only (rom16x4 typ 0.71..0.95 / 0.79..1.06 / 0.87..1.16 pJ at
  1.08 / 1.2 / 1.32 V); clock-to-DOUT and margins do not move by a ps or a mV over the VCC range.
- Energy per read of the 64x16: VDD 2.5..3.7 pJ plus VCC 1.9..3.2 pJ at typ, 1.9..2.8 plus
  0.8..1.7 pJ at slow, 3.5..4.9 plus 4.5..6.3 pJ at fast (both images); the VCC part is the ME
  slices' followers and their sinks, which draw while a read runs. Above the 5 pJ goal at typ and
  fast (reports/unmet.md).
