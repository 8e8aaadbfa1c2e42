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

rom16x4 reads every word at typ, slow and fast, rom64x16_checker at typ. In the 64x16 the larger
decoder's wordline comes later against the timer's fixed chain: when SAE fires a stored-1 line is
only 19..106 mV below REF, and on the read right after a wake-up edge (the bias still settling)
24 mV above it; every read still settles right as the lines part during regeneration (at slow, a
run of five reads: -44..+194 mV, all right). A SAE that tracks the wordline (a replica bitline)
is the lever for the margin work.

### rom16x4, typ, cdl, commit 2df7def

rom16x4 at typ (VDD 1.2 V, VCC 1.2 V, period 4 ns): 17 of 17 words read right, 1 of 1 CS-low edges kept DOUT; margin at SAE +160..+293 mV; clock-to-DOUT rise 1063..1065 ps, fall 1139..1147 ps; CLK -> SAE 820..820 ps; ngspice 223 s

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
| 1 (wake-up) | - | 0 | - | - | - |
| 2 | 1 | 1 | -244 +161 +171 +171 | +161 | 0r:1065 |

### rom64x16_checker, typ, cdl, commit ed2aee8

rom64x16_checker at typ (VDD 1.2 V, VCC 1.2 V, period 3 ns): 65 of 65 words read right, 1 of 1 CS-low edges kept DOUT; margin at SAE -24..+169 mV; clock-to-DOUT rise 1122..1133 ps, fall 1149..1150 ps; CLK -> SAE 835..835 ps; ngspice 1946 s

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
| 1 (wake-up) | - | 0000 | - | - | - |
| 2 | FFFF | FFFF | +24 +24 +24 +24 +24 +24 +24 +24 +24 +24 +24 +24 +24 +24 +24 +24 | -24 | 0r:1133 1r:1133 2r:1133 3r:1133 4r:1133 5r:1133 6r:1133 7r:1133 8r:1133 9r:1133 10r:1133 11r:1133 12r:1133 13r:1133 14r:1133 15r:1133 |

### rom16x4, slow, cdl, commit ed2aee8

rom16x4 at slow (VDD 1.08 V, VCC 1.2 V, period 4 ns): 17 of 17 words read right, 1 of 1 CS-low edges kept DOUT; margin at SAE +141..+262 mV; clock-to-DOUT rise 1700..1703 ps, fall 1818..1834 ps; CLK -> SAE 1307..1307 ps; ngspice 230 s

| address | DOUT expected | DOUT read | DL - REF at SAE, bit 0.. (mV) | worst margin mV | clock-to-DOUT ps (bit: time) |
|---|---|---|---|---|---|
| 15 (wake-up) | - | 0 | - | - | - |
| 0 | 3 | 3 | -177 -177 +176 +175 | +175 | 0r:1702 1r:1702 |
| 1 | A | A | +144 -224 +155 -235 | +144 | 0f:1832 3r:1702 |
| 2 | 1 | 1 | -230 +141 +150 +149 | +141 | 0r:1702 1f:1834 3f:1828 |
| 3 | 8 | 8 | +141 +151 +151 -246 | +141 | 0f:1834 3r:1702 |
| 4 | F | F | -234 -234 -249 -249 | +234 | 0r:1700 1r:1700 2r:1700 |
| 5 | 6 | 6 | +144 -241 -251 +154 | +144 | 0f:1832 3f:1826 |
| 6 | D | D | -243 +141 -256 -255 | +141 | 0r:1701 1f:1834 3r:1701 |
| 7 | 4 | 4 | +141 +151 -254 +150 | +141 | 0f:1834 3f:1828 |
| 8 | B | B | -251 -250 +176 -262 | +176 | 0r:1701 1r:1701 2f:1818 3r:1701 |
| 9 | 2 | 2 | +144 -248 +155 +154 | +144 | 0f:1832 3f:1826 |
| 10 | 9 | 9 | -250 +141 +150 -260 | +141 | 0r:1701 1f:1834 3r:1701 |
| 11 | 0 | 0 | +141 +151 +151 +150 | +141 | 0f:1834 3f:1828 |
| 12 | 7 | 7 | -244 -244 -258 +176 | +176 | 0r:1701 1r:1701 2r:1701 |
| 13 | E | E | +144 -252 -262 -260 | +144 | 0f:1832 3r:1701 |
| 14 | 5 | 5 | -250 +141 -262 +149 | +141 | 0r:1702 1f:1834 3f:1828 |
| 15 | C | C | +141 +151 -262 -261 | +141 | 0f:1834 3r:1701 |
| 0 (CS low) | C | C | - | - | - |
| 1 (wake-up) | - | 0 | - | - | - |
| 2 | 1 | 1 | -202 +141 +150 +149 | +141 | 0r:1703 |

### rom16x4, fast, cdl, commit ed2aee8

rom16x4 at fast (VDD 1.32 V, VCC 1.2 V, period 4 ns): 17 of 17 words read right, 1 of 1 CS-low edges kept DOUT; margin at SAE +170..+354 mV; clock-to-DOUT rise 712..713 ps, fall 763..769 ps; CLK -> SAE 551..551 ps; ngspice 217 s

| address | DOUT expected | DOUT read | DL - REF at SAE, bit 0.. (mV) | worst margin mV | clock-to-DOUT ps (bit: time) |
|---|---|---|---|---|---|
| 15 (wake-up) | - | 0 | - | - | - |
| 0 | 3 | 3 | -295 -295 +216 +215 | +215 | 0r:712 1r:712 |
| 1 | A | A | +171 -331 +185 -342 | +171 | 0f:769 3r:712 |
| 2 | 1 | 1 | -328 +172 +185 +184 | +172 | 0r:713 1f:769 3f:766 |
| 3 | 8 | 8 | +170 +177 +184 -344 | +170 | 0f:769 3r:712 |
| 4 | F | F | -328 -328 -345 -346 | +328 | 0r:712 1r:712 2r:712 |
| 5 | 6 | 6 | +171 -334 -348 +184 | +171 | 0f:769 3f:766 |
| 6 | D | D | -335 +172 -351 -350 | +172 | 0r:712 1f:769 3r:712 |
| 7 | 4 | 4 | +170 +177 -347 +182 | +170 | 0f:769 3f:767 |
| 8 | B | B | -339 -339 +216 -353 | +216 | 0r:712 1r:712 2f:763 3r:712 |
| 9 | 2 | 2 | +172 -338 +186 +185 | +172 | 0f:769 3f:766 |
| 10 | 9 | 9 | -338 +172 +185 -352 | +172 | 0r:712 1f:769 3r:712 |
| 11 | 0 | 0 | +170 +177 +184 +183 | +170 | 0f:769 3f:767 |
| 12 | 7 | 7 | -332 -332 -348 +216 | +216 | 0r:712 1r:712 2r:712 |
| 13 | E | E | +171 -341 -354 -352 | +171 | 0f:769 3r:712 |
| 14 | 5 | 5 | -336 +172 -352 +184 | +172 | 0r:712 1f:769 3f:766 |
| 15 | C | C | +170 +177 -352 -350 | +170 | 0f:769 3r:712 |
| 0 (CS low) | C | C | - | - | - |
| 1 (wake-up) | - | 0 | - | - | - |
| 2 | 1 | 1 | -321 +172 +185 +184 | +172 | 0r:713 |
