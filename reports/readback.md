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
