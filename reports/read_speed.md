# Read speed before layout: where the read's time goes and which leaf changes take it back

The read on the rising CLK: the timer (RUNI, then WIN) -> gd_rowctl (SE0 / SE1 = WIN and the A2
decode) -> the clocked wordline drivers gd_wldrvclkh_0 / _1 (X pulled to the decoder's dot
through the common gate MCG, then the inverters Y, Z and the WL stage) -> WL -> the replica bitline
RBL3 (TBL) falls -> the trip gate F1 (SAEF) -> S1 (SAEB) -> gd_saedrv (SAE) -> gd_senseamp ->
gd_outlatch -> DOUT. This study changes device widths or finger counts (W x m) in copies of the
leaf CDLs on that path and reads the macro again. **Pre-layout only**: the macro's CDL as written
from the configuration, with the named leaf cells replaced by the copies; no layout was drawn,
nothing was extracted, and the CDL has no wiring (the 64x16's extracted read is ~0.5 ns slower
than its CDL, reports/readback.md). Each variant is a circuit a later layout could draw; the
legend below names the cell and the fingers. None changes a net, a model or the bench.

Bench: `python -m guidedot.bench.speed_study CONFIG --corner C --variants ... --jobs 4 --work
build/s49/variants [--wake cs-low]` (guidedot/bench/speed_study.py). It calls
macro_read.simulate with `netlists=` set to the variant's leaf copies, on the covering reads
(macro_read.covering_vectors: a wake-up edge, then one read per wordline, covering every decoder
row, mux phase and amp; rom16x4 has 4 compared reads, the 64x16 has 16). The period is 4 ns, with
the corner's models and VDD (typ: mos_tt, 25 C, 1.2 V; slow: as macro_read.VDD) and VCC at the
configuration's nominal. Each ngspice run uses one thread (the runner sets it), and at most 4 ran
at once, on cores 4-7. No Monte Carlo and no seed is involved: every run is deterministic. The
runs were started with PYTEST_XDIST_WORKER=s49, so that their run folders (build/sim/s49) and
macro CDL (build/readback/s49) are not shared with another worker's. The waveforms are in
build/memo/spice; the variants' CDLs and one JSON per run are in build/s49/variants. The
"ngspice s" column is the run's own time; a repeated command reads the memo and prints the same
figure again.

**The bias start, and why most tables use `--wake cs-low`.** The dot sinks' bias VB
(gd_febias) begins from the CS register's state in ngspice's operating point. The register is a
latch, so the solver is free to pick either state. With CSQ high at the operating point, VB
starts at its DC level (about 0.94 V typ). With CSQ low, the wake-up edge passes VB through MTN,
which starts it near 0.73 V, and it creeps up for tens of ns (0.81 V at the end of a 64x16 run).
Every dot sink is then weaker: X, and so the wordline, is 10..25 ps later, and the amps resolve
later on the first reads after the wake-up. Which state a run gets can change with any edit to the
netlist. In the "covering reads" tables, some runs started low (column VB): se_nand3, areg_s2x2 and
best_small on rom16x4, and best and latch_qib on the 64x16; the others started high. Those runs'
differences against base were partly the bias, not the variant. `--wake cs-low` puts one CS-low edge
before the covering reads, so every run starts the same way: the bias is off, then comes the wake-up
edge, then the reads. This is also the slower case of the two (VB 0.72..0.83 V typ).

Figures, each 50 % to 50 % on the compared reads, given as min..max over the reads:
- the stage times as guidedot.bench.stages defines them: CLK -> WL (the selected wordline), WL ->
  trip (TBL falling through VDD / 2), trip -> SAE, and SAE -> DOUT (the read's last changing bit);
- a finer chain on the same reads (the second table of each run): CLK -> WIN -> SE (the read's
  SE0 or SE1) -> WL -> trip -> SAEF -> SAEB -> SAE -> amp -> DOUT. "amp" is the last of the
  read's amp outputs to rise (Q for a 1, QB for a 0; one per bit at every read). trip -> SAEF is
  negative when SAEF rises before TBL reaches half the supply;
- clock-to-DOUT: CLK 50 % to DOUT 50 % of every bit that changes, rising and falling. It leaves
  out the first compared read: the wake-up edge before that read leaves on DOUT whatever the
  latches started from, so whether the read changes DOUT at all differs from run to run. The
  same holds for SAE -> DOUT and amp -> DOUT. **CLK -> amp, every read** keeps the first read
  (its amps fire whatever DOUT held) and is the fairer measure of the slowest read;
- PCHB -> WL: how long after the precharge turns off the wordline opens (a faster wordline must
  not open into the precharge). Deselected WL max: the highest any other wordline gets during a
  compared read (a stronger or skewed driver must keep the other rows shut). VG and VB: the two
  bias nodes' ranges over the compared reads;
- least margin per side (sense_margin.least_by_side: DL - REF at the SAE instant, signed to the
  stored bit, least over the stored 0s and over the stored 1s), in mV and in sigma. **Sigma is
  fixed at 24.2 mV (typ) and 24.1 mV (slow), the values reports/readback.md states** (amp Monte
  Carlo 23.6 mV, REF 5.5 / 4.8 mV, REF over the reads). The gate is 6 sigma (145 mV). A variant
  that changes the amp itself (sa_tail2, sa_out2) changes its offset too, which these runs do
  not measure;
- words right: compared reads (CS high) whose DOUT is the content's word;
- vs base: the change in worst clock-to-DOUT, worst CLK -> amp and each side's least margin,
  against the base run of the same table.

Not run: any variant's extraction (there is no layout), the fast corner, every-word reads, the
64x16's other images (address, adverse), a sense-amp offset Monte Carlo of the amp variants, any
variant's shortest-period or setup / hold search, VCC other than nominal, and rom16x4 at slow.

## The variants

| variant | what changed | what the layout would draw |
|---|---|---|
| base | the tree's CDLs | - |
| s1x2 | timer S1 (SAEB NAND2) 2 -> 4 fingers | gd_timer: S1 a four-finger NAND2 (half row 2 grows) |
| s1x4 | timer S1 (SAEB NAND2) 2 -> 8 fingers | gd_timer: S1 an eight-finger NAND2 (half row 2 grows) |
| f1skew | timer F1: TBL PMOS 1 -> 2 fingers, NMOS stack W 0.74 -> 0.5 | gd_timer: F1 a skewed NAND3 (TBL's PMOS two fingers, the NMOS stack 0.5 um) |
| f1skew_s1x2 | f1skew + s1x2 | gd_timer: F1 skewed as f1skew, S1 a four-finger NAND2 |
| f1skew_s1x4 | f1skew + s1x4 | gd_timer: F1 skewed as f1skew, S1 an eight-finger NAND2 |
| f1x2_s1x4 | timer F1 PMOS 2 fingers (TBL's 3), NMOS 0.74 + s1x4 | gd_timer: F1 a NAND3 of two fingers (three on TBL), S1 eight fingers |
| se_nand2 | rowctl SE NAND2s 1 -> 2 fingers | gd_rowctl: N0, N1 two-finger NAND2s |
| se_nand3 | rowctl SE NAND2s 1 -> 3 fingers | gd_rowctl: N0, N1 three-finger NAND2s |
| se_x2 | rowctl SE NAND2s 1 -> 2, SE inverters 6 -> 12 fingers | gd_rowctl: N0, N1 two fingers, I0, I1 twelve |
| areg_s2x2 | address register S2 inverter 1 -> 2 fingers | gd_areg: MNS/MPS two fingers (every address and CS register) |
| wl_out2 | WL driver output 4 -> 8 fingers | gd_wldrvclkh_0/_1: the WL inverter eight fingers |
| wl_chain2 | WL driver Y 1 -> 2, Z 2 -> 4, output 4 -> 8 fingers | gd_wldrvclkh_0/_1: every inverter twice the fingers |
| wl_mcg2 | WL driver MCG 1 -> 2 fingers | gd_wldrvclkh_0/_1: MCG two fingers |
| wl_yskew | WL driver Y PMOS 1 -> 2 fingers | gd_wldrvclkh_0/_1: Y's PMOS two fingers |
| wl_mcg2_yskew | wl_mcg2 + wl_yskew | gd_wldrvclkh_0/_1: MCG and Y's PMOS two fingers |
| wl_mcg3_yskew | WL driver MCG 1 -> 3, Y PMOS 1 -> 2 fingers | gd_wldrvclkh_0/_1: MCG three fingers, Y's PMOS two |
| sa_tail2 | sense amp tail 2 -> 4 fingers | gd_senseamp: MN0, MN1 two fingers each |
| dout_x3 | out latch DOUT inverter 1 -> 3 fingers | gd_outlatch: MN4/MP4 three fingers |
| latch_p2 | out latch NOR PMOS 1 -> 2 fingers | gd_outlatch: MP0..MP3 two fingers |
| latch_qib | out latch QIB's NOR PMOS 1 -> 2, DOUT NMOS 1 -> 2 fingers | gd_outlatch: MP0, MP1 and MN4 two fingers (the falling DOUT's path) |
| latch_qib1 | out latch MP1 (QI-gated PMOS of QIB's NOR) 1 -> 2, DOUT NMOS 1 -> 2 fingers | gd_outlatch: MP1 and MN4 two fingers (no more load on the amp's Q) |
| sa_out2 | sense amp Q / QB inverters 1 -> 2 fingers | gd_senseamp: MN6/MP6, MN7/MP7 two fingers |
| latch_p2_dout2 | out latch NOR PMOS 1 -> 2, DOUT inverter 1 -> 2 fingers | gd_outlatch: MP0..MP3 and MN4/MP4 two fingers |
| front | se_nand2 + wl_mcg3_yskew + latch_qib | gd_rowctl: N0, N1 two-finger NAND2s; gd_wldrvclkh_0/_1: MCG three fingers, Y's PMOS two; gd_outlatch: MP0, MP1 and MN4 two fingers (the falling DOUT's path) |
| best_small | f1skew_s1x2 + se_nand2 + wl_mcg3_yskew + latch_qib | gd_timer: F1 skewed as f1skew, S1 a four-finger NAND2; gd_rowctl: N0, N1 two-finger NAND2s; gd_wldrvclkh_0/_1: MCG three fingers, Y's PMOS two; gd_outlatch: MP0, MP1 and MN4 two fingers (the falling DOUT's path) |
| best | f1x2_s1x4 + se_nand2 + wl_mcg3_yskew + latch_qib | gd_timer: F1 a NAND3 of two fingers (three on TBL), S1 eight fingers; gd_rowctl: N0, N1 two-finger NAND2s; gd_wldrvclkh_0/_1: MCG three fingers, Y's PMOS two; gd_outlatch: MP0, MP1 and MN4 two fingers (the falling DOUT's path) |
| best_nolatch | f1x2_s1x4 + se_nand2 + wl_mcg3_yskew | gd_timer: F1 a NAND3 of two fingers (three on TBL), S1 eight fingers; gd_rowctl: N0, N1 two-finger NAND2s; gd_wldrvclkh_0/_1: MCG three fingers, Y's PMOS two |
| best_q1 | f1x2_s1x4 + se_nand2 + wl_mcg3_yskew + latch_qib1 | gd_timer: F1 a NAND3 of two fingers (three on TBL), S1 eight fingers; gd_rowctl: N0, N1 two-finger NAND2s; gd_wldrvclkh_0/_1: MCG three fingers, Y's PMOS two; gd_outlatch: MP1 and MN4 two fingers (no more load on the amp's Q) |

## Runs

The tables, in order: rom16x4 at typ, every variant, first on the covering reads as they are, then after
one CS-low edge; the 64x16 checkerboard at typ, first as they are (the bias start differed: see VB),
then after one CS-low edge; the 64x16 at slow after one CS-low edge. Each table is followed by its
finer chain.

### rom16x4, typ, CDL, period 4 ns, covering reads

Run: commit 1c690fe (with uncommitted changes); command `python -m guidedot.bench.speed_study tests/cases/rom16x4.yaml --corner typ --variants base s1x2 s1x4 f1skew f1skew_s1x2 f1skew_s1x4 f1x2_s1x4 se_nand2 se_nand3 se_x2 areg_s2x2 wl_out2 wl_chain2 wl_mcg2 wl_yskew wl_mcg2_yskew wl_mcg3_yskew sa_tail2 dout_x3 latch_p2 latch_qib latch_qib1 sa_out2 latch_p2_dout2 front best_small best best_nolatch best_q1 --jobs 3 --work build/s49/variants --report reports/read_speed.md`; sigma 24.2 mV (reports/readback.md), gate 6 sigma = 145 mV.

| variant | what changed | CLK -> WL ps | WL -> trip ps | trip -> SAE ps | SAE -> DOUT ps | clock-to-DOUT ps | CLK -> amp ps, every read | CLK -> SAE ps | least margin stored 0 / stored 1 mV (sigma) | words right | vs base: worst clock-to-DOUT / worst CLK -> amp / stored 0 / stored 1 |
|---|---|---|---|---|---|---|---|---|---|---|---|
| base | the tree's CDLs | 668..699 | 48..48 | 248..249 | 272..323 | 1237..1310 | 1123..1166 | 964..995 | +248 / +359 (10.2 / 14.8) | 4 / 4 | - |
| s1x2 | timer S1 (SAEB NAND2) 2 -> 4 fingers | 668..699 | 48..49 | 222..222 | 276..317 | 1214..1278 | 1091..1142 | 938..969 | +244 / +354 (10.1 / 14.6) | 4 / 4 | -32 ps / -24 ps / -4 mV / -4 mV |
| s1x4 | timer S1 (SAEB NAND2) 2 -> 8 fingers | 668..699 | 48..49 | 248..248 | 276..315 | 1240..1302 | 1115..1168 | 964..995 | +243 / +362 (10.0 / 15.0) | 4 / 4 | -8 ps / +2 ps / -5 mV / +4 mV |
| f1skew | timer F1: TBL PMOS 1 -> 2 fingers, NMOS stack W 0.74 -> 0.5 | 668..699 | 51..51 | 221..221 | 273..323 | 1212..1285 | 1098..1142 | 939..970 | +248 / +352 (10.2 / 14.6) | 4 / 4 | -25 ps / -25 ps / -0 mV / -6 mV |
| f1skew_s1x2 | f1skew + s1x2 | 668..699 | 51..52 | 179..180 | 276..316 | 1174..1238 | 1051..1103 | 898..929 | +243 / +342 (10.0 / 14.1) | 4 / 4 | -73 ps / -63 ps / -5 mV / -17 mV |
| f1skew_s1x4 | f1skew + s1x4 | 668..699 | 51..52 | 179..179 | 275..313 | 1173..1235 | 1047..1101 | 898..929 | +241 / +343 (10.0 / 14.2) | 4 / 4 | -76 ps / -65 ps / -7 mV / -15 mV |
| f1x2_s1x4 | timer F1 PMOS 2 fingers (TBL's 3), NMOS 0.74 + s1x4 | 668..699 | 58..59 | 165..165 | 275..313 | 1166..1227 | 1040..1094 | 891..923 | +240 / +341 (9.9 / 14.1) | 4 / 4 | -83 ps / -72 ps / -8 mV / -17 mV |
| se_nand2 | rowctl SE NAND2s 1 -> 2 fingers | 627..659 | 48..48 | 248..249 | 274..323 | 1198..1269 | 1082..1128 | 924..955 | +248 / +359 (10.2 / 14.8) | 4 / 4 | -41 ps / -38 ps / -0 mV / +0 mV |
| se_nand3 | rowctl SE NAND2s 1 -> 3 fingers | 631..672 | 48..48 | 248..249 | 276..323 | 1204..1273 | 1085..1151 | 928..969 | +247 / +359 (10.2 / 14.9) | 4 / 4 | -38 ps / -15 ps / -0 mV / +1 mV |
| se_x2 | rowctl SE NAND2s 1 -> 2, SE inverters 6 -> 12 fingers | 669..699 | 48..48 | 248..249 | 274..323 | 1240..1310 | 1123..1167 | 966..995 | +248 / +359 (10.2 / 14.8) | 4 / 4 | -0 ps / +1 ps / -0 mV / +0 mV |
| areg_s2x2 | address register S2 inverter 1 -> 2 fingers | 690..718 | 48..49 | 248..249 | 273..315 | 1285..1330 | 1116..1186 | 987..1015 | +256 / +360 (10.6 / 14.9) | 4 / 4 | +20 ps / +20 ps / +8 mV / +1 mV |
| wl_out2 | WL driver output 4 -> 8 fingers | 683..715 | 46..46 | 248..248 | 273..323 | 1249..1323 | 1136..1179 | 977..1008 | +248 / +359 (10.2 / 14.8) | 4 / 4 | +13 ps / +13 ps / -0 mV / -0 mV |
| wl_chain2 | WL driver Y 1 -> 2, Z 2 -> 4, output 4 -> 8 fingers | 712..745 | 43..43 | 248..248 | 273..323 | 1275..1348 | 1161..1207 | 1003..1036 | +248 / +359 (10.2 / 14.8) | 4 / 4 | +38 ps / +40 ps / +0 mV / -0 mV |
| wl_mcg2 | WL driver MCG 1 -> 2 fingers | 625..655 | 48..48 | 248..249 | 272..323 | 1194..1269 | 1082..1122 | 921..951 | +247 / +359 (10.2 / 14.8) | 4 / 4 | -41 ps / -44 ps / -0 mV / +0 mV |
| wl_yskew | WL driver Y PMOS 1 -> 2 fingers | 662..694 | 47..48 | 248..249 | 272..323 | 1230..1304 | 1116..1160 | 958..989 | +248 / +359 (10.2 / 14.8) | 4 / 4 | -7 ps / -6 ps / -0 mV / +0 mV |
| wl_mcg2_yskew | wl_mcg2 + wl_yskew | 614..644 | 47..48 | 248..249 | 272..323 | 1182..1257 | 1070..1111 | 910..940 | +247 / +359 (10.2 / 14.8) | 4 / 4 | -53 ps / -55 ps / -0 mV / +0 mV |
| wl_mcg3_yskew | WL driver MCG 1 -> 3, Y PMOS 1 -> 2 fingers | 599..628 | 47..48 | 248..249 | 272..323 | 1167..1243 | 1056..1095 | 894..924 | +247 / +359 (10.2 / 14.8) | 4 / 4 | -67 ps / -72 ps / -0 mV / +0 mV |
| sa_tail2 | sense amp tail 2 -> 4 fingers | 668..699 | 48..48 | 252..253 | 266..316 | 1234..1307 | 1120..1164 | 968..999 | +252 / +357 (10.4 / 14.8) | 4 / 4 | -3 ps / -2 ps / +4 mV / -1 mV |
| dout_x3 | out latch DOUT inverter 1 -> 3 fingers | 668..699 | 48..48 | 248..249 | 266..355 | 1230..1342 | 1123..1166 | 964..995 | +248 / +359 (10.2 / 14.8) | 4 / 4 | +32 ps / +0 ps / -0 mV / +0 mV |
| latch_p2 | out latch NOR PMOS 1 -> 2 fingers | 668..699 | 48..48 | 248..249 | 299..312 | 1263..1300 | 1131..1174 | 964..995 | +248 / +359 (10.2 / 14.8) | 4 / 4 | -11 ps / +8 ps / -0 mV / +0 mV |
| latch_qib | out latch QIB's NOR PMOS 1 -> 2, DOUT NMOS 1 -> 2 fingers | 668..699 | 48..48 | 248..249 | 274..304 | 1238..1269 | 1123..1174 | 964..995 | +248 / +359 (10.2 / 14.8) | 4 / 4 | -41 ps / +8 ps / -0 mV / +0 mV |
| latch_qib1 | out latch MP1 (QI-gated PMOS of QIB's NOR) 1 -> 2, DOUT NMOS 1 -> 2 fingers | 668..699 | 48..48 | 248..249 | 288..305 | 1252..1293 | 1123..1166 | 964..995 | +248 / +359 (10.2 / 14.8) | 4 / 4 | -18 ps / +0 ps / -0 mV / +0 mV |
| sa_out2 | sense amp Q / QB inverters 1 -> 2 fingers | 668..699 | 48..48 | 248..249 | 286..340 | 1250..1327 | 1140..1182 | 964..995 | +248 / +359 (10.2 / 14.8) | 4 / 4 | +17 ps / +16 ps / +0 mV / +0 mV |
| latch_p2_dout2 | out latch NOR PMOS 1 -> 2, DOUT inverter 1 -> 2 fingers | 668..699 | 48..48 | 248..249 | 289..313 | 1253..1301 | 1131..1174 | 964..995 | +248 / +359 (10.2 / 14.8) | 4 / 4 | -10 ps / +8 ps / -0 mV / +0 mV |
| front | se_nand2 + wl_mcg3_yskew + latch_qib | 556..586 | 47..48 | 248..249 | 274..306 | 1127..1158 | 1014..1062 | 852..882 | +247 / +359 (10.2 / 14.8) | 4 / 4 | -152 ps / -104 ps / -1 mV / +0 mV |
| best_small | f1skew_s1x2 + se_nand2 + wl_mcg3_yskew + latch_qib | 565..612 | 51..51 | 179..180 | 267..309 | 1065..1106 | 958..1033 | 796..842 | +242 / +343 (10.0 / 14.2) | 4 / 4 | -204 ps / -133 ps / -6 mV / -16 mV |
| best | f1x2_s1x4 + se_nand2 + wl_mcg3_yskew + latch_qib | 556..586 | 58..59 | 165..165 | 264..307 | 1044..1087 | 931..989 | 779..809 | +240 / +341 (9.9 / 14.1) | 4 / 4 | -223 ps / -177 ps / -8 mV / -18 mV |
| best_nolatch | f1x2_s1x4 + se_nand2 + wl_mcg3_yskew | 556..586 | 58..59 | 165..165 | 275..313 | 1054..1118 | 931..980 | 779..809 | +240 / +341 (9.9 / 14.1) | 4 / 4 | -192 ps / -186 ps / -8 mV / -18 mV |
| best_q1 | f1x2_s1x4 + se_nand2 + wl_mcg3_yskew + latch_qib1 | 556..586 | 58..59 | 165..165 | 291..296 | 1070..1101 | 931..980 | 779..809 | +240 / +341 (9.9 / 14.1) | 4 / 4 | -210 ps / -186 ps / -8 mV / -18 mV |

| variant | CLK -> WIN ps | WIN -> SE ps | SE -> WL ps | WL -> trip ps | trip -> SAEF ps | SAEF -> SAEB ps | SAEB -> SAE ps | SAE -> amp ps | amp -> DOUT ps | PCHB -> WL ps | deselected WL max mV | VG V | VB V | ngspice s |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| base | 251..251 | 183..210 | 230..237 | 48..48 | 58..58 | 129..129 | 61..62 | 135..171 | 104..187 | 283..315 | 15 | 0.84..1.00 | 0.92..1.01 | 55 |
| s1x2 | 251..251 | 183..210 | 230..237 | 48..49 | 75..75 | 99..99 | 48..48 | 130..174 | 105..187 | 283..315 | 15 | 0.84..1.00 | 0.92..1.01 | 55 |
| s1x4 | 251..251 | 183..210 | 230..237 | 48..49 | 109..109 | 96..96 | 44..44 | 127..173 | 106..187 | 283..315 | 15 | 0.84..1.00 | 0.92..1.01 | 55 |
| f1skew | 251..251 | 183..210 | 230..237 | 51..51 | 43..43 | 117..117 | 61..61 | 135..171 | 104..187 | 283..315 | 15 | 0.84..1.00 | 0.92..1.01 | 54 |
| f1skew_s1x2 | 251..251 | 183..210 | 230..237 | 51..52 | 52..53 | 81..81 | 46..46 | 129..173 | 105..187 | 283..315 | 15 | 0.84..1.00 | 0.92..1.01 | 56 |
| f1skew_s1x4 | 251..251 | 183..210 | 230..237 | 51..52 | 70..70 | 71..71 | 38..38 | 126..172 | 106..187 | 283..315 | 15 | 0.84..1.00 | 0.92..1.01 | 54 |
| f1x2_s1x4 | 251..251 | 183..210 | 230..237 | 58..59 | 64..64 | 64..64 | 37..37 | 126..171 | 106..187 | 283..315 | 14 | 0.84..1.00 | 0.92..1.01 | 56 |
| se_nand2 | 262..264 | 133..158 | 229..238 | 48..48 | 58..58 | 129..129 | 61..62 | 136..172 | 104..187 | 243..275 | 15 | 0.84..1.00 | 0.92..1.01 | 55 |
| se_nand3 | 272..275 | 116..136 | 243..261 | 48..48 | 58..58 | 129..129 | 61..62 | 136..182 | 104..187 | 247..288 | 15 | 0.86..1.02 | 0.75..0.82 | 61 |
| se_x2 | 263..264 | 174..198 | 230..237 | 48..48 | 58..58 | 129..129 | 61..61 | 135..173 | 104..187 | 285..314 | 15 | 0.84..1.00 | 0.92..1.01 | 60 |
| areg_s2x2 | 251..251 | 194..220 | 244..250 | 48..49 | 58..58 | 129..129 | 61..61 | 129..179 | 104..187 | 306..333 | 15 | 0.88..0.98 | 0.75..0.82 | 58 |
| wl_out2 | 251..251 | 183..210 | 245..253 | 46..46 | 57..58 | 129..129 | 61..62 | 135..171 | 104..187 | 299..330 | 8 | 0.84..1.00 | 0.92..1.01 | 61 |
| wl_chain2 | 251..251 | 183..210 | 274..283 | 43..43 | 57..57 | 129..129 | 61..61 | 135..171 | 104..187 | 328..361 | 8 | 0.84..1.00 | 0.92..1.01 | 60 |
| wl_mcg2 | 251..251 | 183..210 | 189..193 | 48..48 | 58..58 | 129..129 | 61..61 | 135..171 | 104..187 | 241..271 | 15 | 0.82..1.05 | 0.93..1.01 | 55 |
| wl_yskew | 251..251 | 183..210 | 224..232 | 47..48 | 58..58 | 129..129 | 61..62 | 135..171 | 104..187 | 277..309 | 15 | 0.84..1.00 | 0.92..1.01 | 58 |
| wl_mcg2_yskew | 251..251 | 183..210 | 177..182 | 47..48 | 58..58 | 129..129 | 61..62 | 136..171 | 104..187 | 229..260 | 15 | 0.82..1.05 | 0.93..1.01 | 59 |
| wl_mcg3_yskew | 251..251 | 184..211 | 163..166 | 47..48 | 58..58 | 129..129 | 61..62 | 136..171 | 104..187 | 214..244 | 15 | 0.81..1.07 | 0.93..1.01 | 58 |
| sa_tail2 | 251..251 | 183..210 | 230..237 | 48..48 | 58..58 | 129..129 | 66..66 | 129..165 | 104..187 | 283..315 | 15 | 0.84..1.00 | 0.92..1.01 | 58 |
| dout_x3 | 251..251 | 183..210 | 230..237 | 48..48 | 58..58 | 129..129 | 61..62 | 135..171 | 98..219 | 283..315 | 15 | 0.84..1.00 | 0.92..1.01 | 59 |
| latch_p2 | 251..251 | 183..210 | 230..237 | 48..48 | 58..58 | 129..129 | 61..62 | 144..178 | 123..168 | 283..315 | 15 | 0.84..1.00 | 0.92..1.01 | 58 |
| latch_qib | 251..251 | 183..210 | 230..237 | 48..48 | 58..58 | 129..129 | 61..62 | 135..178 | 127..138 | 283..315 | 15 | 0.84..1.00 | 0.92..1.01 | 63 |
| latch_qib1 | 251..251 | 183..210 | 230..237 | 48..48 | 58..58 | 129..129 | 61..62 | 135..171 | 120..170 | 283..315 | 15 | 0.84..1.00 | 0.92..1.01 | 131 |
| sa_out2 | 251..251 | 183..210 | 230..237 | 48..48 | 58..58 | 129..129 | 62..62 | 153..186 | 102..187 | 283..315 | 15 | 0.84..1.00 | 0.92..1.01 | 64 |
| latch_p2_dout2 | 251..251 | 183..210 | 230..237 | 48..48 | 58..58 | 129..129 | 61..62 | 144..178 | 113..170 | 283..315 | 15 | 0.84..1.00 | 0.92..1.01 | 63 |
| front | 262..264 | 134..158 | 160..165 | 47..48 | 58..58 | 129..129 | 61..61 | 136..180 | 127..138 | 172..202 | 15 | 0.81..1.07 | 0.93..1.01 | 63 |
| best_small | 262..264 | 134..158 | 169..191 | 51..51 | 52..53 | 81..81 | 46..46 | 129..191 | 128..138 | 181..228 | 15 | 0.85..1.10 | 0.75..0.83 | 63 |
| best | 262..264 | 134..158 | 160..165 | 58..59 | 64..64 | 64..64 | 37..37 | 126..179 | 129..138 | 172..202 | 14 | 0.81..1.07 | 0.93..1.01 | 61 |
| best_nolatch | 262..264 | 134..158 | 160..165 | 58..59 | 64..64 | 64..64 | 37..37 | 126..171 | 106..187 | 172..202 | 14 | 0.81..1.07 | 0.93..1.01 | 129 |
| best_q1 | 262..264 | 134..158 | 160..165 | 58..59 | 64..64 | 64..64 | 37..37 | 126..171 | 122..170 | 172..202 | 14 | 0.81..1.07 | 0.93..1.01 | 132 |

### rom16x4, typ, CDL, period 4 ns, covering reads after one CS-low edge

Run: commit 1c690fe (with uncommitted changes); command `python -m guidedot.bench.speed_study tests/cases/rom16x4.yaml --corner typ --variants base s1x2 s1x4 f1skew f1skew_s1x2 f1skew_s1x4 f1x2_s1x4 se_nand2 se_nand3 se_x2 areg_s2x2 wl_out2 wl_chain2 wl_mcg2 wl_yskew wl_mcg2_yskew wl_mcg3_yskew sa_tail2 dout_x3 latch_p2 latch_qib latch_qib1 sa_out2 latch_p2_dout2 front best_small best best_nolatch best_q1 --wake cs-low --jobs 4 --work build/s49/variants --report reports/read_speed.md`; sigma 24.2 mV (reports/readback.md), gate 6 sigma = 145 mV.

| variant | what changed | CLK -> WL ps | WL -> trip ps | trip -> SAE ps | SAE -> DOUT ps | clock-to-DOUT ps | CLK -> amp ps, every read | CLK -> SAE ps | least margin stored 0 / stored 1 mV (sigma) | words right | vs base: worst clock-to-DOUT / worst CLK -> amp / stored 0 / stored 1 |
|---|---|---|---|---|---|---|---|---|---|---|---|
| base | the tree's CDLs | 678..716 | 48..48 | 248..249 | 272..323 | 1248..1322 | 1134..1191 | 975..1012 | +248 / +359 (10.2 / 14.9) | 4 / 4 | - |
| s1x2 | timer S1 (SAEB NAND2) 2 -> 4 fingers | 678..716 | 48..49 | 222..222 | 276..317 | 1225..1289 | 1102..1167 | 949..986 | +244 / +355 (10.1 / 14.7) | 4 / 4 | -32 ps / -24 ps / -4 mV / -4 mV |
| s1x4 | timer S1 (SAEB NAND2) 2 -> 8 fingers | 678..716 | 48..49 | 248..248 | 276..315 | 1251..1313 | 1126..1194 | 975..1012 | +243 / +363 (10.0 / 15.0) | 4 / 4 | -8 ps / +3 ps / -5 mV / +4 mV |
| f1skew | timer F1: TBL PMOS 1 -> 2 fingers, NMOS stack W 0.74 -> 0.5 | 678..716 | 51..51 | 221..221 | 273..323 | 1223..1297 | 1109..1167 | 950..987 | +248 / +353 (10.2 / 14.6) | 4 / 4 | -25 ps / -25 ps / -0 mV / -6 mV |
| f1skew_s1x2 | f1skew + s1x2 | 678..716 | 51..52 | 179..180 | 276..316 | 1185..1249 | 1062..1128 | 909..946 | +243 / +343 (10.0 / 14.2) | 4 / 4 | -73 ps / -63 ps / -5 mV / -16 mV |
| f1skew_s1x4 | f1skew + s1x4 | 678..716 | 51..52 | 179..179 | 275..313 | 1185..1246 | 1059..1126 | 909..946 | +241 / +345 (9.9 / 14.3) | 4 / 4 | -76 ps / -65 ps / -7 mV / -14 mV |
| f1x2_s1x4 | timer F1 PMOS 2 fingers (TBL's 3), NMOS 0.74 + s1x4 | 678..716 | 58..59 | 165..165 | 275..313 | 1178..1239 | 1052..1120 | 903..939 | +240 / +343 (9.9 / 14.2) | 4 / 4 | -83 ps / -72 ps / -7 mV / -16 mV |
| se_nand2 | rowctl SE NAND2s 1 -> 2 fingers | 638..679 | 48..48 | 248..249 | 274..323 | 1210..1282 | 1095..1156 | 935..975 | +247 / +359 (10.2 / 14.9) | 4 / 4 | -40 ps / -36 ps / -0 mV / -0 mV |
| se_nand3 | rowctl SE NAND2s 1 -> 3 fingers | 631..671 | 48..48 | 248..249 | 276..323 | 1204..1273 | 1085..1150 | 928..968 | +247 / +359 (10.2 / 14.9) | 4 / 4 | -49 ps / -41 ps / -0 mV / +0 mV |
| se_x2 | rowctl SE NAND2s 1 -> 2, SE inverters 6 -> 12 fingers | 680..715 | 48..49 | 248..249 | 274..323 | 1251..1321 | 1134..1193 | 977..1012 | +248 / +360 (10.2 / 14.9) | 4 / 4 | -0 ps / +2 ps / +0 mV / +0 mV |
| areg_s2x2 | address register S2 inverter 1 -> 2 fingers | 690..718 | 48..49 | 248..249 | 273..315 | 1285..1330 | 1116..1186 | 987..1015 | +256 / +360 (10.6 / 14.9) | 4 / 4 | +9 ps / -6 ps / +8 mV / +0 mV |
| wl_out2 | WL driver output 4 -> 8 fingers | 694..731 | 46..46 | 248..248 | 273..323 | 1260..1335 | 1147..1204 | 988..1025 | +248 / +359 (10.2 / 14.8) | 4 / 4 | +13 ps / +13 ps / +0 mV / -0 mV |
| wl_chain2 | WL driver Y 1 -> 2, Z 2 -> 4, output 4 -> 8 fingers | 728..770 | 43..43 | 248..248 | 273..323 | 1292..1365 | 1178..1240 | 1019..1061 | +248 / +359 (10.3 / 14.8) | 4 / 4 | +44 ps / +49 ps / +0 mV / -0 mV |
| wl_mcg2 | WL driver MCG 1 -> 2 fingers | 635..672 | 48..48 | 248..249 | 272..323 | 1204..1281 | 1093..1148 | 932..969 | +248 / +359 (10.2 / 14.9) | 4 / 4 | -41 ps / -43 ps / -0 mV / -0 mV |
| wl_yskew | WL driver Y PMOS 1 -> 2 fingers | 673..711 | 48..48 | 248..249 | 272..323 | 1242..1316 | 1129..1186 | 970..1007 | +248 / +359 (10.2 / 14.9) | 4 / 4 | -6 ps / -5 ps / -0 mV / -0 mV |
| wl_mcg2_yskew | wl_mcg2 + wl_yskew | 624..662 | 48..48 | 248..249 | 272..323 | 1193..1269 | 1082..1137 | 921..958 | +247 / +359 (10.2 / 14.8) | 4 / 4 | -52 ps / -54 ps / -0 mV / -0 mV |
| wl_mcg3_yskew | WL driver MCG 1 -> 3, Y PMOS 1 -> 2 fingers | 607..646 | 48..48 | 248..249 | 272..323 | 1176..1255 | 1068..1121 | 904..942 | +247 / +359 (10.2 / 14.8) | 4 / 4 | -66 ps / -70 ps / -0 mV / -0 mV |
| sa_tail2 | sense amp tail 2 -> 4 fingers | 678..716 | 48..48 | 252..253 | 266..316 | 1246..1319 | 1132..1189 | 979..1016 | +252 / +358 (10.4 / 14.8) | 4 / 4 | -3 ps / -2 ps / +4 mV / -1 mV |
| dout_x3 | out latch DOUT inverter 1 -> 3 fingers | 678..716 | 48..48 | 248..249 | 266..355 | 1242..1354 | 1134..1191 | 975..1012 | +248 / +359 (10.2 / 14.9) | 4 / 4 | +32 ps / +0 ps / +0 mV / +0 mV |
| latch_p2 | out latch NOR PMOS 1 -> 2 fingers | 678..716 | 48..48 | 248..249 | 299..312 | 1275..1311 | 1143..1199 | 975..1012 | +248 / +359 (10.2 / 14.9) | 4 / 4 | -11 ps / +8 ps / -0 mV / -0 mV |
| latch_qib | out latch QIB's NOR PMOS 1 -> 2, DOUT NMOS 1 -> 2 fingers | 678..716 | 48..48 | 248..249 | 274..304 | 1252..1282 | 1134..1199 | 975..1012 | +248 / +359 (10.2 / 14.9) | 4 / 4 | -39 ps / +8 ps / -0 mV / +0 mV |
| latch_qib1 | out latch MP1 (QI-gated PMOS of QIB's NOR) 1 -> 2, DOUT NMOS 1 -> 2 fingers | 678..716 | 48..48 | 248..249 | 288..305 | 1264..1304 | 1134..1191 | 975..1012 | +248 / +359 (10.2 / 14.9) | 4 / 4 | -18 ps / +0 ps / +0 mV / +0 mV |
| sa_out2 | sense amp Q / QB inverters 1 -> 2 fingers | 678..716 | 48..48 | 248..249 | 286..340 | 1262..1339 | 1152..1207 | 975..1012 | +248 / +359 (10.2 / 14.9) | 4 / 4 | +17 ps / +15 ps / +0 mV / +0 mV |
| latch_p2_dout2 | out latch NOR PMOS 1 -> 2, DOUT inverter 1 -> 2 fingers | 678..716 | 48..48 | 248..249 | 289..313 | 1264..1312 | 1143..1199 | 975..1012 | +248 / +359 (10.2 / 14.9) | 4 / 4 | -10 ps / +8 ps / -0 mV / -0 mV |
| front | se_nand2 + wl_mcg3_yskew + latch_qib | 565..612 | 48..48 | 248..249 | 274..306 | 1138..1170 | 1030..1097 | 862..908 | +247 / +359 (10.2 / 14.8) | 4 / 4 | -152 ps / -94 ps / -1 mV / -0 mV |
| best_small | f1skew_s1x2 + se_nand2 + wl_mcg3_yskew + latch_qib | 565..612 | 51..51 | 179..180 | 268..309 | 1065..1106 | 958..1033 | 796..842 | +242 / +343 (10.0 / 14.2) | 4 / 4 | -215 ps / -158 ps / -6 mV / -16 mV |
| best | f1x2_s1x4 + se_nand2 + wl_mcg3_yskew + latch_qib | 565..612 | 58..59 | 165..165 | 264..307 | 1055..1098 | 947..1024 | 789..836 | +239 / +343 (9.9 / 14.2) | 4 / 4 | -223 ps / -167 ps / -8 mV / -17 mV |
| best_nolatch | f1x2_s1x4 + se_nand2 + wl_mcg3_yskew | 565..612 | 58..59 | 165..165 | 275..313 | 1063..1134 | 947..1015 | 789..836 | +239 / +343 (9.9 / 14.2) | 4 / 4 | -187 ps / -176 ps / -8 mV / -17 mV |
| best_q1 | f1x2_s1x4 + se_nand2 + wl_mcg3_yskew + latch_qib1 | 565..612 | 58..59 | 165..165 | 291..296 | 1079..1117 | 947..1016 | 789..836 | +239 / +343 (9.9 / 14.2) | 4 / 4 | -205 ps / -176 ps / -8 mV / -17 mV |

| variant | CLK -> WIN ps | WIN -> SE ps | SE -> WL ps | WL -> trip ps | trip -> SAEF ps | SAEF -> SAEB ps | SAEB -> SAE ps | SAE -> amp ps | amp -> DOUT ps | PCHB -> WL ps | deselected WL max mV | VG V | VB V | ngspice s |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| base | 251..251 | 183..210 | 241..254 | 48..48 | 58..58 | 129..129 | 61..62 | 135..179 | 104..187 | 294..331 | 15 | 0.87..1.02 | 0.75..0.82 | 103 |
| s1x2 | 251..251 | 183..210 | 241..254 | 48..49 | 75..75 | 99..99 | 48..48 | 130..182 | 105..187 | 294..331 | 15 | 0.87..1.02 | 0.75..0.82 | 105 |
| s1x4 | 251..251 | 183..210 | 241..254 | 48..49 | 108..109 | 96..96 | 44..44 | 127..182 | 106..187 | 294..331 | 15 | 0.87..1.02 | 0.75..0.82 | 111 |
| f1skew | 251..251 | 183..210 | 241..254 | 51..51 | 43..43 | 117..117 | 61..61 | 135..180 | 104..187 | 294..331 | 15 | 0.87..1.02 | 0.75..0.82 | 106 |
| f1skew_s1x2 | 251..251 | 183..210 | 241..254 | 51..52 | 52..53 | 81..81 | 46..46 | 129..182 | 105..187 | 294..331 | 14 | 0.87..1.02 | 0.75..0.82 | 103 |
| f1skew_s1x4 | 251..251 | 183..210 | 241..254 | 51..52 | 69..70 | 71..71 | 38..38 | 126..180 | 106..187 | 294..331 | 15 | 0.87..1.02 | 0.75..0.82 | 110 |
| f1x2_s1x4 | 251..251 | 183..210 | 241..254 | 58..59 | 64..64 | 64..64 | 37..37 | 126..180 | 106..187 | 294..331 | 14 | 0.87..1.02 | 0.75..0.82 | 110 |
| se_nand2 | 262..264 | 133..157 | 242..258 | 48..48 | 58..58 | 129..129 | 61..62 | 135..181 | 104..187 | 254..294 | 15 | 0.87..1.02 | 0.75..0.82 | 99 |
| se_nand3 | 272..275 | 116..135 | 243..261 | 48..48 | 58..58 | 129..129 | 61..61 | 136..182 | 104..187 | 247..287 | 15 | 0.87..1.02 | 0.75..0.82 | 114 |
| se_x2 | 263..264 | 174..198 | 241..254 | 48..49 | 58..58 | 129..129 | 61..61 | 135..181 | 104..187 | 296..331 | 15 | 0.87..1.02 | 0.75..0.82 | 111 |
| areg_s2x2 | 251..251 | 194..220 | 244..250 | 48..49 | 58..58 | 129..129 | 61..61 | 129..179 | 104..187 | 306..333 | 15 | 0.88..0.98 | 0.75..0.82 | 124 |
| wl_out2 | 251..251 | 183..210 | 257..270 | 46..46 | 57..58 | 129..129 | 61..61 | 135..179 | 104..187 | 310..347 | 8 | 0.87..1.02 | 0.75..0.82 | 117 |
| wl_chain2 | 251..251 | 183..210 | 291..308 | 43..43 | 57..57 | 129..129 | 61..62 | 135..179 | 104..187 | 344..386 | 8 | 0.87..1.02 | 0.75..0.82 | 111 |
| wl_mcg2 | 251..251 | 183..210 | 200..210 | 48..48 | 58..58 | 129..129 | 61..62 | 135..179 | 104..187 | 251..288 | 15 | 0.86..1.07 | 0.75..0.82 | 122 |
| wl_yskew | 251..251 | 183..210 | 236..250 | 48..48 | 58..58 | 129..129 | 61..62 | 135..179 | 104..187 | 289..327 | 15 | 0.87..1.02 | 0.75..0.82 | 139 |
| wl_mcg2_yskew | 251..251 | 183..210 | 189..201 | 48..48 | 58..58 | 129..129 | 61..62 | 135..179 | 104..187 | 240..278 | 15 | 0.86..1.07 | 0.75..0.82 | 129 |
| wl_mcg3_yskew | 251..251 | 184..211 | 173..184 | 48..48 | 58..58 | 129..129 | 61..62 | 136..179 | 104..187 | 223..262 | 15 | 0.86..1.10 | 0.75..0.83 | 137 |
| sa_tail2 | 251..251 | 183..210 | 241..254 | 48..48 | 58..58 | 129..129 | 66..66 | 129..173 | 104..187 | 294..331 | 15 | 0.87..1.02 | 0.75..0.82 | 133 |
| dout_x3 | 251..251 | 183..210 | 241..254 | 48..48 | 58..58 | 129..129 | 61..62 | 135..179 | 98..219 | 294..331 | 15 | 0.87..1.02 | 0.75..0.82 | 138 |
| latch_p2 | 251..251 | 183..210 | 241..254 | 48..48 | 58..58 | 129..129 | 61..62 | 144..187 | 123..168 | 294..331 | 15 | 0.87..1.02 | 0.75..0.82 | 120 |
| latch_qib | 251..251 | 183..210 | 241..254 | 48..48 | 58..58 | 129..129 | 61..62 | 135..187 | 127..138 | 294..331 | 15 | 0.87..1.02 | 0.75..0.82 | 124 |
| latch_qib1 | 251..251 | 183..210 | 241..254 | 48..48 | 58..58 | 129..129 | 61..62 | 135..179 | 120..170 | 294..331 | 15 | 0.87..1.02 | 0.75..0.82 | 129 |
| sa_out2 | 251..251 | 183..210 | 241..254 | 48..48 | 58..58 | 129..129 | 62..62 | 153..194 | 102..187 | 294..331 | 15 | 0.87..1.02 | 0.75..0.82 | 148 |
| latch_p2_dout2 | 251..251 | 183..210 | 241..254 | 48..48 | 58..58 | 129..129 | 61..62 | 144..187 | 113..170 | 294..331 | 15 | 0.87..1.02 | 0.75..0.82 | 143 |
| front | 262..264 | 134..158 | 169..191 | 48..48 | 58..58 | 129..129 | 61..62 | 136..189 | 127..138 | 181..228 | 15 | 0.85..1.10 | 0.75..0.83 | 108 |
| best_small | 262..264 | 134..158 | 169..191 | 51..51 | 52..53 | 81..81 | 46..46 | 129..191 | 128..138 | 181..228 | 15 | 0.85..1.10 | 0.75..0.83 | 107 |
| best | 262..264 | 134..158 | 169..191 | 58..59 | 64..64 | 64..64 | 37..37 | 126..189 | 129..138 | 181..228 | 14 | 0.85..1.10 | 0.75..0.83 | 104 |
| best_nolatch | 262..264 | 134..158 | 169..191 | 58..59 | 64..64 | 64..64 | 37..37 | 126..180 | 106..187 | 181..228 | 14 | 0.85..1.10 | 0.75..0.83 | 147 |
| best_q1 | 262..264 | 134..158 | 169..191 | 58..59 | 64..64 | 64..64 | 37..37 | 126..180 | 122..170 | 181..228 | 14 | 0.85..1.10 | 0.75..0.83 | 147 |

### rom64x16_checker, typ, CDL, period 4 ns, covering reads

Run: commit 1c690fe (with uncommitted changes); command `python -m guidedot.bench.speed_study tests/cases/rom64x16_checker.yaml --corner typ --variants base front best_small best f1skew_s1x2 f1x2_s1x4 wl_mcg3_yskew latch_qib --jobs 4 --work build/s49/variants --report reports/read_speed.md`; sigma 24.2 mV (reports/readback.md), gate 6 sigma = 145 mV.

| variant | what changed | CLK -> WL ps | WL -> trip ps | trip -> SAE ps | SAE -> DOUT ps | clock-to-DOUT ps | CLK -> amp ps, every read | CLK -> SAE ps | least margin stored 0 / stored 1 mV (sigma) | words right | vs base: worst clock-to-DOUT / worst CLK -> amp / stored 0 / stored 1 |
|---|---|---|---|---|---|---|---|---|---|---|---|
| base | the tree's CDLs | 701..729 | 93..95 | 291..291 | 318..332 | 1429..1445 | 1220..1339 | 1085..1113 | +257 / +384 (10.6 / 15.9) | 16 / 16 | - |
| front | se_nand2 + wl_mcg3_yskew + latch_qib | 594..633 | 93..95 | 291..291 | 269..363 | 1277..1381 | 1113..1252 | 978..1018 | +256 / +385 (10.6 / 15.9) | 16 / 16 | -65 ps / -87 ps / -1 mV / +0 mV |
| best_small | f1skew_s1x2 + se_nand2 + wl_mcg3_yskew + latch_qib | 594..633 | 96..99 | 215..216 | 262..366 | 1199..1311 | 1035..1182 | 906..946 | +243 / +380 (10.0 / 15.7) | 16 / 16 | -134 ps / -157 ps / -14 mV / -4 mV |
| best | f1x2_s1x4 + se_nand2 + wl_mcg3_yskew + latch_qib | 601..661 | 105..107 | 198..199 | 259..366 | 1201..1321 | 1031..1230 | 904..965 | +236 / +383 (9.8 / 15.8) | 16 / 16 | -125 ps / -109 ps / -20 mV / -1 mV |
| f1skew_s1x2 | f1skew + s1x2 | 701..729 | 96..99 | 215..216 | 311..335 | 1351..1376 | 1142..1269 | 1013..1041 | +244 / +380 (10.1 / 15.7) | 16 / 16 | -69 ps / -70 ps / -12 mV / -4 mV |
| f1x2_s1x4 | timer F1 PMOS 2 fingers (TBL's 3), NMOS 0.74 + s1x4 | 701..729 | 105..107 | 198..199 | 308..335 | 1339..1367 | 1130..1260 | 1005..1033 | +238 / +383 (9.8 / 15.8) | 16 / 16 | -78 ps / -79 ps / -19 mV / -1 mV |
| wl_mcg3_yskew | WL driver MCG 1 -> 3, Y PMOS 1 -> 2 fingers | 641..670 | 93..95 | 291..291 | 318..332 | 1371..1386 | 1159..1280 | 1025..1055 | +257 / +385 (10.6 / 15.9) | 16 / 16 | -59 ps / -59 ps / -0 mV / +0 mV |
| latch_qib | out latch QIB's NOR PMOS 1 -> 2, DOUT NMOS 1 -> 2 fingers | 710..744 | 93..95 | 291..291 | 268..363 | 1389..1488 | 1230..1391 | 1095..1128 | +257 / +384 (10.6 / 15.9) | 16 / 16 | +42 ps / +52 ps / +0 mV / -0 mV |

| variant | CLK -> WIN ps | WIN -> SE ps | SE -> WL ps | WL -> trip ps | trip -> SAEF ps | SAEF -> SAEB ps | SAEB -> SAE ps | SAE -> amp ps | amp -> DOUT ps | PCHB -> WL ps | deselected WL max mV | VG V | VB V | ngspice s |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| base | 251..251 | 203..230 | 244..248 | 93..95 | 73..74 | 129..129 | 88..88 | 131..227 | 106..186 | 307..335 | 42 | 0.83..0.99 | 0.93..0.98 | 875 |
| front | 262..264 | 150..174 | 182..196 | 93..95 | 73..74 | 129..129 | 88..88 | 131..235 | 128..137 | 200..239 | 43 | 0.86..1.02 | 0.93..0.98 | 911 |
| best_small | 262..264 | 150..174 | 182..196 | 96..99 | 67..67 | 83..83 | 66..66 | 125..237 | 129..137 | 200..239 | 42 | 0.86..1.02 | 0.93..0.98 | 874 |
| best | 262..264 | 150..174 | 188..223 | 105..107 | 78..79 | 66..66 | 54..54 | 122..265 | 130..137 | 207..267 | 42 | 0.87..1.06 | 0.72..0.83 | 870 |
| f1skew_s1x2 | 251..251 | 203..230 | 244..248 | 96..99 | 67..67 | 83..83 | 66..66 | 125..228 | 107..186 | 307..335 | 42 | 0.83..0.99 | 0.93..0.98 | 765 |
| f1x2_s1x4 | 251..251 | 203..230 | 244..248 | 105..107 | 78..79 | 66..66 | 54..54 | 122..228 | 107..186 | 307..335 | 42 | 0.83..0.99 | 0.93..0.98 | 771 |
| wl_mcg3_yskew | 251..251 | 204..231 | 184..188 | 93..95 | 73..74 | 129..129 | 88..88 | 131..226 | 106..186 | 247..276 | 43 | 0.86..1.02 | 0.93..0.98 | 771 |
| latch_qib | 251..251 | 203..230 | 255..265 | 93..95 | 73..74 | 129..129 | 88..88 | 131..263 | 128..137 | 316..350 | 43 | 0.85..1.01 | 0.72..0.83 | 731 |

### rom64x16_checker, typ, CDL, period 4 ns, covering reads after one CS-low edge

Run: commit 1c690fe (with uncommitted changes); command `python -m guidedot.bench.speed_study tests/cases/rom64x16_checker.yaml --corner typ --variants base f1skew_s1x2 f1x2_s1x4 se_nand2 wl_mcg3_yskew latch_qib sa_tail2 front best_small best best_nolatch best_q1 --wake cs-low --jobs 4 --work build/s49/variants --report reports/read_speed.md`; sigma 24.2 mV (reports/readback.md), gate 6 sigma = 145 mV.

| variant | what changed | CLK -> WL ps | WL -> trip ps | trip -> SAE ps | SAE -> DOUT ps | clock-to-DOUT ps | CLK -> amp ps, every read | CLK -> SAE ps | least margin stored 0 / stored 1 mV (sigma) | words right | vs base: worst clock-to-DOUT / worst CLK -> amp / stored 0 / stored 1 |
|---|---|---|---|---|---|---|---|---|---|---|---|
| base | the tree's CDLs | 710..744 | 93..95 | 291..291 | 318..332 | 1438..1457 | 1230..1383 | 1095..1128 | +257 / +384 (10.6 / 15.9) | 16 / 16 | - |
| f1skew_s1x2 | f1skew + s1x2 | 710..744 | 96..99 | 215..216 | 311..335 | 1360..1387 | 1152..1312 | 1023..1056 | +244 / +380 (10.1 / 15.7) | 16 / 16 | -69 ps / -71 ps / -12 mV / -4 mV |
| f1x2_s1x4 | timer F1 PMOS 2 fingers (TBL's 3), NMOS 0.74 + s1x4 | 710..744 | 105..107 | 198..199 | 308..335 | 1348..1379 | 1140..1304 | 1014..1048 | +237 / +384 (9.8 / 15.8) | 16 / 16 | -78 ps / -79 ps / -20 mV / -1 mV |
| se_nand2 | rowctl SE NAND2s 1 -> 2 fingers | 665..711 | 93..95 | 291..291 | 318..333 | 1396..1426 | 1186..1351 | 1050..1095 | +257 / +384 (10.6 / 15.9) | 16 / 16 | -31 ps / -32 ps / -0 mV / -0 mV |
| wl_mcg3_yskew | WL driver MCG 1 -> 3, Y PMOS 1 -> 2 fingers | 647..688 | 93..95 | 291..291 | 318..332 | 1380..1400 | 1167..1327 | 1031..1072 | +256 / +385 (10.6 / 15.9) | 16 / 16 | -57 ps / -56 ps / -1 mV / +0 mV |
| latch_qib | out latch QIB's NOR PMOS 1 -> 2, DOUT NMOS 1 -> 2 fingers | 710..744 | 93..95 | 291..291 | 268..363 | 1389..1488 | 1230..1391 | 1095..1128 | +257 / +384 (10.6 / 15.9) | 16 / 16 | +31 ps / +8 ps / +0 mV / +0 mV |
| sa_tail2 | sense amp tail 2 -> 4 fingers | 710..744 | 93..95 | 302..302 | 313..331 | 1445..1466 | 1237..1391 | 1106..1140 | +266 / +376 (11.0 / 15.6) | 16 / 16 | +10 ps / +8 ps / +10 mV / -8 mV |
| front | se_nand2 + wl_mcg3_yskew + latch_qib | 601..660 | 93..95 | 291..291 | 269..364 | 1292..1399 | 1121..1308 | 985..1044 | +256 / +384 (10.6 / 15.9) | 16 / 16 | -58 ps / -75 ps / -1 mV / -0 mV |
| best_small | f1skew_s1x2 + se_nand2 + wl_mcg3_yskew + latch_qib | 601..660 | 96..99 | 215..216 | 262..366 | 1213..1329 | 1043..1237 | 913..972 | +244 / +380 (10.1 / 15.7) | 16 / 16 | -128 ps / -146 ps / -13 mV / -4 mV |
| best | f1x2_s1x4 + se_nand2 + wl_mcg3_yskew + latch_qib | 601..660 | 105..107 | 198..199 | 259..366 | 1201..1321 | 1031..1229 | 904..963 | +236 / +383 (9.8 / 15.8) | 16 / 16 | -136 ps / -155 ps / -21 mV / -1 mV |
| best_nolatch | f1x2_s1x4 + se_nand2 + wl_mcg3_yskew | 601..660 | 105..107 | 198..199 | 308..335 | 1250..1289 | 1031..1220 | 904..963 | +236 / +383 (9.8 / 15.8) | 16 / 16 | -168 ps / -163 ps / -21 mV / -1 mV |
| best_q1 | f1x2_s1x4 + se_nand2 + wl_mcg3_yskew + latch_qib1 | 601..660 | 105..107 | 198..199 | 290..351 | 1232..1305 | 1031..1220 | 904..963 | +236 / +383 (9.8 / 15.8) | 16 / 16 | -152 ps / -163 ps / -21 mV / -1 mV |

| variant | CLK -> WIN ps | WIN -> SE ps | SE -> WL ps | WL -> trip ps | trip -> SAEF ps | SAEF -> SAEB ps | SAEB -> SAE ps | SAE -> amp ps | amp -> DOUT ps | PCHB -> WL ps | deselected WL max mV | VG V | VB V | ngspice s |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| base | 251..251 | 203..230 | 255..265 | 93..95 | 73..74 | 129..129 | 88..88 | 131..255 | 106..186 | 316..350 | 43 | 0.85..1.01 | 0.72..0.83 | 906 |
| f1skew_s1x2 | 251..251 | 203..230 | 255..265 | 96..99 | 67..67 | 83..83 | 66..66 | 125..256 | 107..186 | 316..350 | 42 | 0.85..1.01 | 0.72..0.83 | 785 |
| f1x2_s1x4 | 251..251 | 203..230 | 255..265 | 105..107 | 78..79 | 66..66 | 54..54 | 122..256 | 107..186 | 316..350 | 42 | 0.85..1.01 | 0.72..0.83 | 801 |
| se_nand2 | 262..264 | 149..173 | 254..274 | 93..95 | 73..74 | 129..129 | 88..88 | 131..255 | 106..186 | 271..317 | 43 | 0.84..1.01 | 0.72..0.83 | 1058 |
| wl_mcg3_yskew | 251..251 | 204..231 | 192..205 | 93..95 | 73..74 | 129..129 | 88..88 | 131..255 | 106..186 | 253..294 | 43 | 0.87..1.06 | 0.72..0.83 | 850 |
| latch_qib | 251..251 | 203..230 | 255..265 | 93..95 | 73..74 | 129..129 | 88..88 | 131..263 | 128..137 | 316..349 | 43 | 0.85..1.01 | 0.72..0.83 | 993 |
| sa_tail2 | 251..251 | 203..230 | 255..265 | 93..95 | 73..74 | 129..129 | 99..99 | 127..252 | 106..186 | 316..350 | 43 | 0.85..1.01 | 0.72..0.83 | 779 |
| front | 262..264 | 150..175 | 188..222 | 93..95 | 73..74 | 129..129 | 88..88 | 131..263 | 128..137 | 207..266 | 43 | 0.87..1.06 | 0.72..0.83 | 925 |
| best_small | 262..264 | 150..175 | 188..222 | 96..99 | 67..67 | 83..83 | 66..66 | 125..265 | 129..137 | 207..266 | 42 | 0.87..1.06 | 0.72..0.83 | 895 |
| best | 262..264 | 150..174 | 188..221 | 105..107 | 78..79 | 66..66 | 54..54 | 122..266 | 130..137 | 207..265 | 42 | 0.87..1.06 | 0.72..0.83 | 873 |
| best_nolatch | 262..264 | 150..175 | 188..222 | 105..107 | 78..79 | 66..66 | 54..54 | 122..257 | 108..186 | 207..266 | 42 | 0.87..1.06 | 0.72..0.83 | 1044 |
| best_q1 | 262..264 | 150..174 | 188..221 | 105..107 | 78..79 | 66..66 | 54..54 | 122..257 | 124..169 | 207..265 | 42 | 0.87..1.06 | 0.72..0.83 | 1022 |

### rom64x16_checker, slow, CDL, period 4 ns, covering reads after one CS-low edge

Run: commit 1c690fe (with uncommitted changes); command `python -m guidedot.bench.speed_study tests/cases/rom64x16_checker.yaml --corner slow --variants base front best_small best best_nolatch --wake cs-low --jobs 4 --work build/s49/variants --report reports/read_speed.md`; sigma 24.1 mV (reports/readback.md), gate 6 sigma = 145 mV.

| variant | what changed | CLK -> WL ps | WL -> trip ps | trip -> SAE ps | SAE -> DOUT ps | clock-to-DOUT ps | CLK -> amp ps, every read | CLK -> SAE ps | least margin stored 0 / stored 1 mV (sigma) | words right | vs base: worst clock-to-DOUT / worst CLK -> amp / stored 0 / stored 1 |
|---|---|---|---|---|---|---|---|---|---|---|---|
| base | the tree's CDLs | 1119..1198 | 152..155 | 464..465 | 510..526 | 2296..2328 | 1957..2215 | 1736..1815 | +217 / +351 (9.0 / 14.6) | 16 / 16 | - |
| front | se_nand2 + wl_mcg3_yskew + latch_qib | 949..1097 | 152..155 | 464..465 | 433..576 | 2078..2260 | 1787..2127 | 1566..1714 | +216 / +351 (9.0 / 14.6) | 16 / 16 | -67 ps / -87 ps / -1 mV / +0 mV |
| best_small | f1skew_s1x2 + se_nand2 + wl_mcg3_yskew + latch_qib | 949..1097 | 157..160 | 345..346 | 422..579 | 1953..2150 | 1662..2015 | 1452..1601 | +206 / +345 (8.6 / 14.3) | 16 / 16 | -178 ps / -199 ps / -11 mV / -7 mV |
| best | f1x2_s1x4 + se_nand2 + wl_mcg3_yskew + latch_qib | 949..1097 | 170..173 | 318..319 | 416..578 | 1933..2136 | 1642..2002 | 1438..1587 | +201 / +347 (8.3 / 14.4) | 16 / 16 | -192 ps / -213 ps / -16 mV / -4 mV |
| best_nolatch | f1x2_s1x4 + se_nand2 + wl_mcg3_yskew | 949..1097 | 170..173 | 318..319 | 493..529 | 2011..2086 | 1642..1989 | 1438..1587 | +201 / +347 (8.3 / 14.4) | 16 / 16 | -241 ps / -226 ps / -16 mV / -4 mV |

| variant | CLK -> WIN ps | WIN -> SE ps | SE -> WL ps | WL -> trip ps | trip -> SAEF ps | SAEF -> SAEB ps | SAEB -> SAE ps | SAE -> amp ps | amp -> DOUT ps | PCHB -> WL ps | deselected WL max mV | VG V | VB V | ngspice s |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| base | 393..394 | 321..372 | 403..433 | 152..155 | 119..120 | 202..202 | 142..142 | 215..400 | 169..296 | 503..581 | 36 | 0.81..0.98 | 0.62..0.74 | 819 |
| front | 410..412 | 237..283 | 301..402 | 152..155 | 119..120 | 202..202 | 142..142 | 215..413 | 204..218 | 333..481 | 36 | 0.83..1.00 | 0.61..0.75 | 831 |
| best_small | 410..412 | 237..283 | 301..402 | 157..160 | 109..110 | 130..130 | 106..106 | 204..415 | 205..218 | 333..481 | 36 | 0.83..1.00 | 0.61..0.75 | 822 |
| best | 410..412 | 237..283 | 301..402 | 170..173 | 127..129 | 104..104 | 86..86 | 198..415 | 207..218 | 333..481 | 36 | 0.83..1.00 | 0.61..0.75 | 826 |
| best_nolatch | 410..412 | 237..283 | 301..402 | 170..173 | 127..129 | 104..104 | 86..86 | 198..402 | 171..296 | 333..481 | 36 | 0.83..1.00 | 0.61..0.75 | 1270 |

## What the runs say

Every ngspice run was made between commits 1a5599a and 1c690fe. None of the commits in between
touches the circuit or the read-back bench (views/, guidedot/cells, guidedot/rom,
guidedot/bench/macro_read.py and spice.py, sim/macro_read.sp). The tables above were written by
repeating each command at 1c690fe, and every deck was found in the memo except three rom16x4
edge-mode runs (latch_qib1, best_nolatch, best_q1), which ran then. "With uncommitted changes"
refers first to guidedot/bench/speed_study.py, this study's own code (b966b1e committed an earlier
copy of it). Working-tree edits made elsewhere in the tree also appeared while the tables were being
written. guidedot/views/lef.py (the LEF writer, which the bench does not read) changed before the
three 64x16 tables. macro_read.py, stages.py and sense_margin.py changed before the slow table was
written: the waveform reader and the crossing rule moved into macro_read. The slow table's figures
equal those its runs gave before that edit (build/s49/logs/cslC_64slow.log, cslE_64slow.log). In the
edge-mode tables, five rows started with the bias low (VB 0.72..0.83 V): rom16x4's se_nand3,
areg_s2x2 and best_small, and the 64x16's best and latch_qib. Those rows are not comparable with
their base, so the figures below come from the CS-low tables.

The 64x16 at typ, against base (worst clock-to-DOUT 1457 ps, least margin +257 / +384 mV):
- **Before the wordline, no margin cost** (the sense instant still follows the replica):
  wl_mcg3_yskew -57 ps (SE -> WL 255..265 -> 192..205 ps; X falls through the single MCG finger
  into the dot, and that slope, not the WL stage, sets the driver's time). se_nand2 -31 ps (the
  SE NAND2 waits for the A2 register, whose A2C rises about 320 ps after CLK, while WIN is there
  at 251; with two fingers WIN -> SE goes from 203..230 to 149..173 ps, and WIN is 11 ps later for its
  larger load).
  Both leave the deselected wordlines where they were (43 mV). Even combined, the wordline opens
  at least 207 ps after the precharge is off (333 ps at slow). VG swings a little more (0.85..1.01
  -> 0.87..1.06 V).
- **The timer, paid in stored-0 margin**: f1x2_s1x4 -78 ps (trip -> SAE 291 -> 198 ps; stored
  0 +257 -> +237 mV, 9.8 sigma); f1skew_s1x2 -69 ps (+244 mV, 10.1 sigma). The replica's
  extra PMOS gates on TBL cost 3..12 ps of WL -> trip.
- **Best on the 64x16: best_nolatch** (f1x2_s1x4 + se_nand2 + wl_mcg3_yskew). Worst
  clock-to-DOUT 1457 -> 1289 ps (-168), worst CLK -> amp 1383 -> 1220 ps, least margin +236 /
  +383 mV (9.8 / 15.8 sigma), 16 / 16 words. At slow: 2328 -> 2086 ps (-241), +217 -> +201 /
  +351 -> +347 mV (8.3 / 14.4 sigma), 16 / 16 words. best (the same plus latch_qib) is the best
  on rom16x4 (-223 ps, margin -8 / -17 mV, 9.9 / 14.2 sigma) but takes only -136 ps on the 64x16.
  No variant reaches the 64x16 target on the CDL (1.17 ns); best_nolatch leaves 1.25..1.29 ns,
  and the extraction adds about 0.5 ns, which no variant here addresses.
- **Variants that lose (kept)**: (a) s1x4 alone -8 ps (rom16x4). F1's single finger then drives
  eight S1 fingers, and trip -> SAEF goes from 58 to 109 ps; s1x2 alone -32 ps. (d) se_x2 0 ps:
  twelve-finger SE inverters load S0B by as much as the wider NAND gains. (e) wl_out2 +13 ps,
  wl_chain2 +44 ps: the WL stage takes only ~30 ps, and wider Y / Z load the slow X and Y nodes.
  areg_s2x2 +9 ps; dout_x3 +32 ps; sa_out2 +17 ps; sa_tail2 +10 ps on the 64x16 (stored 0
  +10 mV, stored 1 -8 mV; its offset is not measured). latch_qib takes 39 ps off rom16x4 (the
  falling DOUT's three stages, amp -> DOUT 187 -> 138 ps) but adds 31 ps on the 64x16. There the
  slowest read is a rising DOUT after the amp's slowest decision; latch_qib's MP0 loads the amp's
  Q and MN4 loads QIB (amp -> DOUT 106 -> 128 ps on that read). latch_qib1 (MP1 and MN4 only,
  in best_q1) is -152 ps against best_nolatch's -168 ps.

What the next step would have to address (seen, not varied): on the 64x16 the amp decides the
all-1 words 226..257 ps after SAE, against 131 ps for the all-0 words. Within 50 ps of SAE, REF
drops from about 0.90 to 0.65 V, as the 16 amps draw through their REF inputs at once. It comes
back over about 200 ps, and the stored-1 decisions wait for it. REF's stiffness (gd_sa_ref's load
PMOS, REF's capacitance) also sets REF's level and so the balance of the two margins, which a
width change alone would move; it is not in this study. The bias start (above) also makes the
first reads after a wake-up slower than the rest. In every CS-low run but one (rom16x4's
areg_s2x2), the first compared read has the slowest CLK -> amp: 30..74 ps behind the next
slowest on the 64x16 and 43..54 ps on rom16x4 (checked from the same waveforms with
build/s49/firstread.py, a scratch script).

To take best_nolatch, the layout would change three cells and nothing else:
- gd_timer: F1 (the trip NAND3) gets PMOS of two fingers on A5 and CSQ and three on TBL, with its
  NMOS stack unchanged (0.74 um, one finger per input). S1 goes from two to eight fingers. Half
  row 2 (fallback chain, F1, S1) grows, and TBL carries two more PMOS gates. gd_saedrv is
  unchanged.
- gd_rowctl: N0 and N1 become two-finger NAND2s (the timer library's nand2x2). The SE inverters
  stay at six fingers.
- gd_wldrvclkh_0 / _1: MCG gets three fingers (two more gates on the NMOS strip beside DOT and
  NX, sharing their diffusions), and Y's PMOS gets two. In every row the cell grows in width, not
  in height (3.78 um). VG carries three times MCG's gate.

The margin it costs is stored-0 only: -21 mV at typ and -16 mV at slow, against the 6-sigma gate's
145 mV, leaving 91 mV (typ) and 56 mV (slow) of room. Then the extraction of that layout would
show what the wiring leaves of the 168 ps; this study did not run it.

## REF capacitor on REF (runs not tabled here)

Variants best_nolatch_ref8 / _ref16 / _ref32 (best_nolatch plus an NMOS gate capacitor of 8, 16
or 32 um2 on REF in gd_sa_ref, to hold REF when the 16 amps draw through it at SAE), on the tree of
24491f4 with the leaf CDLs of 1c690fe, `python -m guidedot.bench.speed_study
tests/cases/rom64x16_checker.yaml --corner typ --variants best_nolatch best_nolatch_ref8
best_nolatch_ref16 best_nolatch_ref32 --wake cs-low --jobs 4 --work build/s49/variants`. Their table
was not written into this report; the figures are those the runs printed (clock-to-DOUT, least
margin stored 0 / stored 1): best_nolatch 1250..1289 ps, +236 / +383 mV; ref8 1212..1282 ps,
+186 / +421 mV; ref16 1190..1304 ps, +122 / +483 mV; ref32 1178..1356 ps, +63 / +548 mV. A
negative: the capacitor slows REF's fall from its VDD precharge, so REF sits higher at SAE and the
stored-0 side loses what the stored-1 side gains (ref16 and ref32 fall below the 6-sigma gate's
145 mV). win_x2 and best_nolatch_win (the WIN inverter W2 in four fingers) were started and not
run to the end: no figure.

## Drawn: commit 8fcf56b

The layout now draws best_nolatch with one change: SAEB's NAND left gd_timer for gd_saedrv (SAEW
and SAEF abut at the two cells' shared edge), in four fingers instead of eight. With eight,
SAEF's load (its own seven PMOS drains and S1's eight fingers) made SAEF fall so slowly once CSQ
returned high after a deselected cycle that, on the cells' kpex netlists at slow, the timer bench's
read d (CSQ high 500 ps before CLK) lost its RUN (test_08); with four it passes at every corner,
and SAE comes 8 ps (typ) / 14 ps (slow) later in that bench. gd_rowctl: N0 and N1 two-finger
NAND2s. gd_wldrvclkh_0 / _1: MCG three fingers, Y's PMOS two (8.64 um wide; gd_wlpass 2.88 um,
the driver column still 11.52 um). Every cell DRC clean and LVS matched; rom4x1, rom16x4, rom44x7
and rom64x16_checker DRC clean and LVS matched (`make macro-signoff`).

The 64x16 checkerboard's covering reads at 4 ns on the CDL (guidedot.bench.stages, no CS-low edge
first; the study's figures above are after one), before (the unmet row's runs, circuit of
b240ae1) and drawn (commit 8fcf56b, `python -m guidedot.bench.stages
tests/cases/rom64x16_checker.yaml --corner C`):

| corner | circuit | CLK -> WL ps | WL -> trip ps | trip -> SAE ps | SAE -> DOUT ps | clock-to-DOUT ps |
|---|---|---|---|---|---|---|
| typ | before | 701..729 | 93..95 | 291 | 318..332 | 1429..1445 |
| typ | drawn | 594..633 | 105..107 | 208..209 | 311..335 | 1248..1281 |
| slow | before | 1119..1203 | 152..155 | 464..465 | 510..526 | 2297..2328 |
| slow | drawn | 949..1108 | 170..173 | 335..337 | 499..529 | 2034..2104 |

Against the study's best_nolatch (CS-low edge first: 1250..1289 ps typ, 2011..2086 ps slow) the
drawn circuit is within 8 ps at typ and 18 ps slower at slow (four S1 fingers, not eight). The
targets (1.17 ns typ, 1.93 ns slow on the CDL) are not met: 111 ps and 174 ps short.

## The shortest period on the drawn circuit: what holds it, and a what-if

The drawn circuit's rom16x4 period at typ is 1856 ps (reports/readback.md, "The limits searched on
the drawn circuit"), against the fixed chain's 1288 ps. The timer's reset waits on the replica
bitline (the probed read there): after SAEF, five skewed stages with 0.28 um devices hold RUN for
535 ps; the precharge returns 253 ps after RUN's end; SAEF falls 293 ps after the replica's
half-swing; RSTB is high again 243 ps later.

What-if on the CDL (no layout): gd_timer's CDL replaced in a scratch worktree of 8fcf56b by
`ctrl.gate_cdl` of `ctrl.timer_gates(N_FB, lc=0.20)` (the post-SAEF stages' long devices 0.20 um
instead of 0.28), `python -m guidedot.bench.macro_read tests/cases/rom16x4.yaml --corner typ
--search period --range 800e-12 6000e-12 --steps 6`: period 1694 ps reads every word, 1612 ps
does not (8 runs: 800 fails, 6000 ok, 3400 ok, 2100 ok, 1450 fails, 1775 ok, 1612 fails, 1694
ok). -162 ps, not enough alone; its SAE pulse is shorter too (not measured), which the extracted
amp at slow needs (SAE -> DOUT 670..700 ps there).

Two more what-ifs of the same kind (scratch worktrees of 8fcf56b, gd_timer's CDL edited, the same
search command; 8 runs each):
- v1: F1's NMOS stack in two fingers per input (m=2: SAEF falls sooner once the replica is back)
  and R3 a NAND2 of U2 and SAEF (RSTB rises as soon as SAEF falls, without waiting for the four
  stages before it): 1775 ps reads every word, 1694 ps does not (800 fails, 6000 ok, 3400 ok, 2100
  ok, 1450 fails, 1775 ok, 1612 fails, 1694 fails): -81 ps.
- v2: v1 with the post-SAEF stages at 0.20 um: 1694 ps reads every word, 1612 ps does not (the
  same runs as the 0.20 um what-if alone): nothing more at this resolution (81 ps).
So neither the replica's reset nor RSTB's return is what holds the period once the stages are
shorter; what does was not traced. None of the three reaches 1288 ps; none was drawn.

The extracted slow run before the drawing, made afterwards in a scratch worktree of e2b00cd (its
cells and macro built there, flat kpex, `python -m guidedot.bench.stages
tests/cases/rom64x16_checker.yaml --corner slow --netlist pex`, 6 ns): CLK -> WL 1329..1538 ps,
WL -> trip 348..362, trip -> SAE 674..677, SAE -> DOUT 686..712, clock-to-DOUT 3205..3276 ps;
drawn (reports/readback.md): 1179..1403 / 369..384 / 485..488 / 670..700 / 2847..2927 ps.

## The period's reset traced (commit f612ff9, circuit of 8fcf56b): what holds SAEF, and timer what-ifs

Runs: each is one step of a period search done by hand: `macro_read.simulate` on
`macro_read.period_vectors` (rom16x4: its covering reads, 4 compared; the 64x16 checkerboard: 16)
at one period, with gd_timer's CDL replaced by a variant (`netlists={"gd_timer": FILE}`, as
`--leaf gd_timer=FILE` does), and the timer's nets kept in the wave file. The caller is a scratch
script outside the tree (/tmp/runs/wi/trace.py; its variants written by /tmp/runs/wi/mk.py from
`ctrl.timer_gates` and `ctrl.gate_cdl`, the base one byte for byte views/cdl/gd_timer.cdl). CDL
only, period as named, CLK edges 50 ps, one thread per run, up to six runs at once beside a CI
run. "passes" = every compared word right and decided, as a search step counts it. No layout was
drawn for any variant.

**What holds the period on the drawn circuit** (rom16x4, typ, 1901 ps, the second read; times
after its CLK edge, 50 % crossings): RUN rises 208, TBL falls 648, SAEF rises 698, SAE 823 to
1273, RSTB falls 1103, RUN falls 1343, PCHB_N rises 1308, TBL back through half 1543. The
fallback chain's last stage A5 falls at **1393, 50 ps after RUN has fallen**: the chain (about
1185 ps from RUN's rise to A5) is as long as RUN's high time, so its slow wave reaches A5 just as
RUN ends, and A5 is high again only at 1699, once the reset has run down five stage pairs. SAEF =
NAND(A5, CSQ, TBL) falls at 1834, 135 ps after A5 and 291 ps after TBL; RSTB is high again 2027
(127 ps into the next cycle). So SAEF waits on A5 first and TBL second: TBL's precharge (PCHB_N
to TBL's half swing 235 ps, two 0.34 um PMOS per bitline) and the five-stage reset after SAEF
(RSTB high 193..243 ps after SAEF falls) come next.

Variants (each a change of gd_timer's CDL only):
- lc20: the stages after SAEF with 0.20 um long devices (0.28);
- c5: the chain's last stage C5 a NAND2 of RUN and T4 (long NMOS on T4, as before): A5 rises as
  soon as RUN falls; call: every C stage but C1 so;
- pu / pu2: a pull-up on TBL in the timer, four / two PMOS 0.9 / 0.13 um from VDD with the gate
  on RUN (on only while RUN is low);
- rungate: F1's seven PMOS from a node that four PMOS gated by RUNBB (RUN's complement) join to
  VDD, and one NMOS from SAEF to VSS gated by RUNBB: SAEF falls when RUN ends;
- nr: Q1 = NAND(RUNI, SAEF) (the stages after SAEF reset when RUN ends) and SAEW = NOR(U2,
  PCHB_N) (no SAE outside a selected RUN); r3: RSTB = NAND(SAEF, U2).

| variant | rom16x4 typ: passes / fails at (ps) | rom16x4 slow | 64x16 checker typ | SAE of the second read (typ, ps after CLK; base 823) | what the traces show |
|---|---|---|---|---|---|
| base (drawn) | 1856 / 1775 (reports/readback.md's search) | 2994 | 1938 (reports/unmet.md) | 823 | above |
| lc20 | 1694 / 1612 (read_speed's what-if above); fails 1400 | - | - | - | A5 still resets after RUN |
| pu | fails 1500 | - | - | - | TBL back 29 ps after RUN falls, SAEF still waits 466 ps on A5 |
| rungate | 1500 / 1400 | - | - | 848 | at 1400 SAEF rises again at the next RUN (TBL not back) |
| rungate + lc20 | 1350 / 1300 | - | - | - | at 1350 the words are right, but SAEF pulses 278..367 ps into two reads before its real rise: a hazard, not a pass to draw |
| nr, nr + lc20, nr + pu | fail 1500, 1400 / 1350, 1300 / 1250 | - | - | - | Q1 falls again when the next RUNI rises while SAEF is still high (A5 or TBL not back) and ends that read's RUN |
| c5 + lc20 | 1650 / 1500 | - | - | 827 | SAEF waits on TBL's precharge (292 ps into the next cycle at 1500) |
| c5 + pu | 1550 / 1475 | 2700 passes | 1650 passes | 843 | SAEF falls 125 ps after TBL; RSTB high 240 ps after SAEF |
| c5 + pu + lc20 | 1400 / 1351 | 2600 / 2300 | 1500 / 1401 | 843 | the same chain, 90 ps shorter; SAE 360 ps wide (455 with 0.28 um) |
| c5 + pu2 + lc20 | 1400 and 1450 pass | - | - | 833 | two pull-up fingers: TBL back 34 ps after RUN, SAE 10 ps later than base |
| call + pu (+ lc20) | fails 1450 (1400 passes) | - | - | - | no better than c5 |
| c5 + pu + r3 (+ lc20) | fails 1450, 1350 (1350, 1300, 1250) | - | - | - | RSTB's NAND stack falls later (RUN ends 30..50 ps later) and Q1, so WIN, rises late in the next read |
| c5 + pu + nr, call + pu + nr (+ lc20) | fail 1320, 1250 (1250, 1200, 1150) | - | - | - | as nr |

What they say: two changes take 450 ps off rom16x4's period at typ without touching the read path
but for TBL's load: C5 reset by RUN's end and a RUN-gated pull-up on TBL (c5 + pu2 + lc20: 1400
ps, against 1856; c5 + pu + lc20 at slow 2600 against 2994, on the 64x16 at typ 1500 against
1938). Each pull-up finger on TBL delays the replica's trip, so SAE comes 10 ps (two fingers) to
20 ps (four) later on every read. None reaches the fixed chain's 1288 ps: after them the cycle is
SAE's width (360 ps at 0.20 um, which the extracted slow amp also needs: SAE -> DOUT 670..700 ps
there, not run with 0.20 um), RSTB's fall to RUN's (about 240 ps through the RUN latch and its
buffer), TBL's return, SAEF's fall after it (125 ps: F1's pull-up is strong so that it trips
early on TBL's fall) and the five-stage reset to RSTB (240 ps). Gating the reset on RUN instead
of SAEF (nr, r3) or gating SAEF itself (rungate) only moves the hazard: SAEF must be low before
the next RUN, and it is not sooner than TBL and A5 allow. Not run: any variant's layout or
extraction, fast, setup and hold, the 64x16's other images, the extracted slow SAE width.

### Drawn: commit 9bb5074

gd_timer draws c5 + pu2 + lc20 above (C5 = NAND(T4, RUN), TU two PMOS on RUN, the stages after
SAEF at 0.20 um); its channel router took the pull-up only after F1 at the end of half row 2
(the cell 0.96 um wider) with an empty column before S0. The searches on the drawn circuit are in
reports/readback.md ("The reset out of the cycle"): rom16x4 typ 1375 ps (1359 fails; the what-if
gave 1400 passing with its coarser steps), slow 2325, fast 919; rom4x1 typ 1344.

One more what-if on the drawn circuit (the same scratch caller, rom16x4 typ): R3 as a plain
inverter (0.74 / 0.90 um, 0.13 um long) to sharpen RSTB's fall: 1300 and 1250 ps fail, as the
drawn circuit does. RSTB's 50 % crossing comes 12 ps later, not earlier: its input U2 rises
slowly through V2's long PMOS, and from RSTB's fall to RUN's the RUN latch and its buffer take
about 230 ps (N3, N2 with RUNI's load of P1, W1, B1 and N3, then B1 and B2). At 1375 ps the next
read starts before the last one has reset: SAEF falls 48..53 ps after the next edge and WIN opens
35..40 ps late, which the reads absorb; at 1359 ps they do not.

### rom64x16_checker, typ, CDL, period 4 ns, covering reads after one CS-low edge

Run: commit 5c9ca32; command `python -m guidedot.bench.speed_study tests/cases/rom64x16_checker.yaml --corner typ --variants base ref_kick1 ref_kick2 ref_kick4 latch_rdirect1 latch_rdirect2 areg_qi2 areg_m2_qi2 --wake cs-low --jobs 4 --work build/s49b/variants --report reports/read_speed.md`; sigma 24.2 mV (reports/readback.md), gate 6 sigma = 145 mV.

| variant | what changed | CLK -> WL ps | WL -> trip ps | trip -> SAE ps | SAE -> DOUT ps | clock-to-DOUT ps | CLK -> amp ps, every read | CLK -> SAE ps | least margin stored 0 / stored 1 mV (sigma) | words right | vs base: worst clock-to-DOUT / worst CLK -> amp / stored 0 / stored 1 |
|---|---|---|---|---|---|---|---|---|---|---|---|
| base | the tree's CDLs | 601..660 | 113..115 | 210..211 | 311..334 | 1273..1309 | 1054..1240 | 925..984 | +243 / +383 (10.0 / 15.8) | 16 / 16 | - |
| ref_kick1 | REF kick cap 1 um2 (NMOS gate on REF, channel on SAE) | 601..661 | 113..115 | 213..214 | 301..318 | 1271..1296 | 1061..1209 | 927..987 | +96 / +529 (4.0 / 21.9) | 16 / 16 | -13 ps / -31 ps / -146 mV / +146 mV |
| ref_kick2 | REF kick cap 2 um2 (NMOS gate on REF, channel on SAE) | 601..660 | 113..115 | 215..216 | 270..335 | 1242..1314 | 1079..1176 | 930..989 | +4 / +618 (0.2 / 25.5) | 16 / 16 | +5 ps / -64 ps / -238 mV / +235 mV |
| ref_kick4 | REF kick cap 4 um2 (NMOS gate on REF, channel on SAE) | - | - | - | - | - | - | - | undecided: read 4 (address 11): DOUT bit(s) [0, 1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12, 13, 14, 15] never crossed; read 6 (address 18): DOUT bit(s) [0, 1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12, 13, 14, 15] never crossed; read 8 (address 25): DOUT bit(s) [0, 1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12, 13, 14, 15] never crossed; read 10 (address 32): DOUT bit(s) [0, 1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12, 13, 14, 15] never crossed; read 12 (address 43): DOUT bit(s) [0, 1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12, 13, 14, 15] never crossed; read 14 (address 50): DOUT bit(s) [0, 1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12, 13, 14, 15] never crossed; read 16 (address 57): DOUT bit(s) [0, 1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12, 13, 14, 15] never crossed | 8 / 16 | - |
| latch_rdirect1 | out latch NMOS on R pulling DOUT down, 1 finger | 601..660 | 113..115 | 210..211 | 219..337 | 1181..1311 | 1060..1240 | 925..984 | +243 / +383 (10.0 / 15.8) | 16 / 16 | +3 ps / +0 ps / -0 mV / +0 mV |
| latch_rdirect2 | out latch NMOS on R pulling DOUT down, 2 fingers | 601..660 | 113..115 | 210..211 | 192..339 | 1154..1314 | 1065..1240 | 925..984 | +243 / +383 (10.0 / 15.8) | 16 / 16 | +5 ps / +0 ps / -0 mV / +0 mV |
| areg_qi2 | address register QI / QBI predrivers 1 -> 2 fingers | 639..713 | 113..115 | 210..211 | 309..335 | 1312..1371 | 1090..1287 | 964..1036 | +259 / +382 (10.7 / 15.8) | 16 / 16 | +62 ps / +48 ps / +16 mV / -1 mV |
| areg_m2_qi2 | address register master inverter M2 and QI / QBI 1 -> 2 fingers | 584..687 | 113..115 | 210..211 | 308..335 | 1281..1345 | 1034..1258 | 908..1010 | +239 / +381 (9.9 / 15.8) | 16 / 16 | +36 ps / +18 ps / -3 mV / -1 mV |

| variant | CLK -> WIN ps | WIN -> SE ps | SE -> WL ps | WL -> trip ps | trip -> SAEF ps | SAEF -> SAEB ps | SAEB -> SAE ps | SAE -> amp ps | amp -> DOUT ps | PCHB -> WL ps | deselected WL max mV | VG V | VB V | ngspice s |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| base | 262..264 | 150..175 | 188..222 | 113..115 | 64..65 | 80..80 | 65..65 | 125..256 | 107..186 | 207..266 | 42 | 0.87..1.06 | 0.72..0.83 | 2238 |
| ref_kick1 | 262..264 | 150..174 | 188..222 | 113..115 | 64..65 | 80..80 | 68..68 | 129..222 | 107..187 | 207..266 | 42 | 0.87..1.05 | 0.72..0.83 | 3138 |
| ref_kick2 | 262..264 | 150..175 | 188..222 | 113..115 | 64..65 | 80..80 | 70..70 | 142..187 | 106..188 | 207..266 | 42 | 0.87..1.06 | 0.72..0.83 | 2348 |
| latch_rdirect1 | 262..264 | 150..175 | 188..222 | 113..115 | 64..65 | 80..80 | 65..65 | 130..256 | 89..109 | 207..266 | 42 | 0.87..1.06 | 0.72..0.83 | 3363 |
| latch_rdirect2 | 262..264 | 150..175 | 188..222 | 113..115 | 64..65 | 80..80 | 65..65 | 135..256 | 56..112 | 207..266 | 42 | 0.87..1.06 | 0.72..0.83 | 3268 |
| areg_qi2 | 263..264 | 159..221 | 195..231 | 113..115 | 64..65 | 80..80 | 65..65 | 123..256 | 107..186 | 245..318 | 42 | 0.86..1.06 | 0.72..0.84 | 3279 |
| areg_m2_qi2 | 262..264 | 134..192 | 188..231 | 113..115 | 64..65 | 80..80 | 65..65 | 122..256 | 107..186 | 190..292 | 42 | 0.86..1.06 | 0.72..0.84 | 3257 |

What these runs say (CDL only, no layout drawn for any of them; the runs were made at 5190b25
with the variants of 5c9ca32 not yet committed, up to eleven ngspice and kpex processes sharing
the 8 cores, and the tables above written at 5c9ca32 from the kept results):
- **REF's kickback is what holds the stored-1 decisions, and a push back on REF costs the stored-0
  side.** ref_kick1 / ref_kick2 take the slowest amp decision from 256 to 222 / 187 ps after SAE,
  but the NMOS gate is inverted while SAE is low and adds its capacitance to REF while REF falls
  from its precharge: REF is higher at SAE and the stored-0 margin falls to +96 / +4 mV (4.0 /
  0.2 sigma, the gate is 6). ref_kick4 leaves half the reads undecided. Negative, as the REF
  capacitor of "REF capacitor on REF" was: anything on REF that holds it against the kick also
  slows its fall.
- **A falling DOUT in one stage after R**: latch_rdirect2 takes amp -> DOUT from 107..186 to
  56..112 ps and the fastest clock-to-DOUT from 1273 to 1154 ps, margins unchanged; the slowest
  stays (1314 ps against 1309): it is a read whose DOUT rises after the amp's slowest decision
  (SAE -> amp up to 256 ps), which this change does not touch. A positive to keep for when the
  stored-1 decision is faster; alone it does not move the worst read.
- **The address register's predrivers**: larger QI / QBI load the slave node S1, which the master
  drives through the transmission gate, and CLK -> WL gets later (areg_qi2 +62 ps worst); with
  the master inverter M2 doubled as well (areg_m2_qi2) some reads get earlier (CLK -> WL from 584
  ps) and the worst is still 36 ps later. Negative.
- Not run: any of these at slow or fast, after extraction, or in a shortest-period or setup /
  hold search; no amp offset Monte Carlo of a variant (none changes the amp).
So on the CDL the 64x16's worst read (1309 ps on these runs, 1291 ps without the CS-low edge first)
is set at both ends: CLK -> WL (601..660 ps; the SE NAND waits for the A2 register's output,
about 320 ps after CLK in "What the runs say" above) and the stored-1 decision with REF kicked
down by the 16 amps.
Reaching 1.17 ns needs both moved: a REF that is stiff at SAE without more capacitance while it
falls (a stronger reference row with a stronger load at the same level, so REF settles sooner and
recovers sooner), or an amp whose decision does not slow when both inputs are low, with the
falling DOUT in one stage as above.
