# Read speed before layout: where the read's time goes and which leaf changes take it back

The read on the rising CLK: the timer (RUNI, then WIN) -> gd_rowctl (SE0 / SE1 = WIN and the A2
decode) -> the clocked wordline drivers gd_wldrvclkh_0 / _1 (X pulled to the decoder's dot
through the common gate MCG, then the inverters Y, Z, WL) -> WL -> the replica bitline RBL3 (TBL)
falls -> the trip gate F1 (SAEF) -> S1 (SAEB) -> gd_saedrv (SAE) -> gd_senseamp -> gd_outlatch ->
DOUT. This study changes device widths or finger counts (W x m) in copies of the leaf CDLs on
that path and reads the macro again. **Pre-layout only**: the macro's CDL as written from the
configuration, with the named leaf cells replaced by the copies; no layout was drawn, nothing was
extracted, the CDL has no wiring (the 64x16's extracted read is ~0.5 ns slower than its CDL,
reports/readback.md). Each variant is a circuit a later layout could draw: the cell and the
fingers are named in the legend below, never a change to a net or a model.

Bench: `python -m guidedot.bench.speed_study CONFIG --corner C --variants ... --jobs 4 --work
build/s49/variants` (guidedot/bench/speed_study.py): macro_read.simulate with `netlists=` the
variant's leaf copies, the covering reads (macro_read.covering_vectors: a wake-up edge, then one
read per wordline, every decoder row, mux phase and amp; rom16x4 4 compared reads, the 64x16 16),
period 4 ns, the corner's models and VDD (typ: mos_tt, 25 C, 1.2 V; slow as macro_read.VDD), VCC
at the configuration's nominal, one ngspice thread per run, at most 4 runs at once. No Monte
Carlo and no seed is involved (every run is deterministic). Run folders go where the bench puts
them (build/sim/s49, PYTEST_XDIST_WORKER=s49 set for the runs so that no other worker's macro
CDL is shared), the waveforms to build/memo/spice, the variants' CDLs and one JSON per run to
build/s49/variants.

Figures, every one 50 % to 50 % on the compared reads, min..max over the reads:
- stage times as guidedot.bench.stages computes them: CLK -> WL (the selected wordline), WL ->
  trip (TBL falling through VDD / 2), trip -> SAE, SAE -> DOUT (the read's last changing bit);
- a finer chain on the same reads (second table of each run): CLK -> WIN -> SE (the read's SE0 or
  SE1) -> WL -> trip -> SAEF -> SAEB -> SAE -> amp output (Q, or QB for a 0, of the last DOUT
  bit) -> DOUT. trip -> SAEF is negative when SAEF rises before TBL reaches half the supply;
- PCHB -> WL: how long after the precharge is off the wordline opens (a faster wordline must not
  open into the precharge); deselected WL max: the highest any other wordline gets during a
  compared read (a stronger or skewed driver must keep the other rows shut);
- clock-to-DOUT: CLK 50 % to DOUT 50 % of every bit that changes, rising and falling;
- least margin per side (sense_margin.least_by_side: DL - REF at the SAE instant, signed to the
  stored bit, least over the stored 0s and over the stored 1s) in mV and in sigma, **sigma fixed
  at 24.2 mV (typ) and 24.1 mV (slow) as reports/readback.md states** (amp Monte Carlo 23.6 mV,
  REF 5.5 / 4.8 mV, REF over the reads); the gate is 6 sigma (145 mV). A variant that changes the
  amp itself (sa_tail2, sa_out2) changes its offset too, which these runs do not measure;
- words right: compared reads whose DOUT is the content's word.
- vs base: the change of the worst clock-to-DOUT and of each side's least margin against the
  base run of the same table.

Not run: the extraction of any variant (no layout exists), the fast corner, every-word reads, the
64x16's other images (address, adverse), a sense-amp offset Monte Carlo of the amp variants, the
shortest period or setup / hold searches of any variant, VCC other than nominal.

## The variants

| variant | what changed | what the layout would draw |
|---|---|---|
| base | the tree's CDLs | - |
| s1x2 | timer S1 (SAEB NAND2) 2 -> 4 fingers | gd_timer: S1 a four-finger NAND2 (two more columns in half row 2) |
| s1x4 | timer S1 (SAEB NAND2) 2 -> 8 fingers | gd_timer: S1 an eight-finger NAND2 (six more columns in half row 2) |
| f1skew | timer F1: TBL PMOS 1 -> 2 fingers, NMOS stack W 0.74 -> 0.5 | gd_timer: F1 a skewed NAND3 (TBL's PMOS two fingers, the NMOS stack 0.5 um; one more column) |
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
| sa_out2 | sense amp Q / QB inverters 1 -> 2 fingers | gd_senseamp: MN6/MP6, MN7/MP7 two fingers |
| latch_p2_dout2 | out latch NOR PMOS 1 -> 2, DOUT inverter 1 -> 2 fingers | gd_outlatch: MP0..MP3 and MN4/MP4 two fingers |
| front | se_nand2 + wl_mcg3_yskew + latch_qib | gd_rowctl: N0, N1 two-finger NAND2s; gd_wldrvclkh_0/_1: MCG three fingers, Y's PMOS two; gd_outlatch: MP0, MP1 and MN4 two fingers (the falling DOUT's path) |
| best_small | f1skew_s1x2 + se_nand2 + wl_mcg3_yskew + latch_qib | gd_timer: F1 skewed as f1skew, S1 a four-finger NAND2; gd_rowctl: N0, N1 two-finger NAND2s; gd_wldrvclkh_0/_1: MCG three fingers, Y's PMOS two; gd_outlatch: MP0, MP1 and MN4 two fingers (the falling DOUT's path) |
| best | f1x2_s1x4 + se_nand2 + wl_mcg3_yskew + latch_qib | gd_timer: F1 a NAND3 of two fingers (three on TBL), S1 eight fingers; gd_rowctl: N0, N1 two-finger NAND2s; gd_wldrvclkh_0/_1: MCG three fingers, Y's PMOS two; gd_outlatch: MP0, MP1 and MN4 two fingers (the falling DOUT's path) |

## Runs

### rom16x4, typ, CDL, period 4 ns, covering reads

Run: commit 1a5599a; command `python -m guidedot.bench.speed_study tests/cases/rom16x4.yaml --corner typ --variants base s1x2 s1x4 f1skew f1skew_s1x2 f1skew_s1x4 f1x2_s1x4 se_nand2 se_nand3 se_x2 areg_s2x2 wl_out2 wl_chain2 wl_mcg2 wl_yskew wl_mcg2_yskew wl_mcg3_yskew sa_tail2 dout_x3 latch_p2 latch_qib sa_out2 latch_p2_dout2 front best_small best --jobs 4 --work build/s49/variants --report reports/read_speed.md`; sigma 24.2 mV (reports/readback.md), gate 6 sigma = 145 mV.

| variant | what changed | CLK -> WL ps | WL -> trip ps | trip -> SAE ps | SAE -> DOUT ps | clock-to-DOUT ps | CLK -> SAE ps | least margin stored 0 / stored 1 mV (sigma) | words right | vs base: worst clock-to-DOUT / stored 0 / stored 1 |
|---|---|---|---|---|---|---|---|---|---|---|
| base | the tree's CDLs | 668..699 | 48..48 | 248..249 | 272..323 | 1237..1310 | 964..995 | +248 / +359 (10.2 / 14.8) | 4 / 4 | - |
| s1x2 | timer S1 (SAEB NAND2) 2 -> 4 fingers | 668..699 | 48..49 | 222..222 | 276..317 | 1214..1278 | 938..969 | +244 / +354 (10.1 / 14.6) | 4 / 4 | -32 ps / -4 mV / -4 mV |
| s1x4 | timer S1 (SAEB NAND2) 2 -> 8 fingers | 668..699 | 48..49 | 248..248 | 276..315 | 1240..1302 | 964..995 | +243 / +362 (10.0 / 15.0) | 4 / 4 | -8 ps / -5 mV / +4 mV |
| f1skew | timer F1: TBL PMOS 1 -> 2 fingers, NMOS stack W 0.74 -> 0.5 | 668..699 | 51..51 | 221..221 | 273..323 | 1212..1285 | 939..970 | +248 / +352 (10.2 / 14.6) | 4 / 4 | -25 ps / -0 mV / -6 mV |
| f1skew_s1x2 | f1skew + s1x2 | 668..699 | 51..52 | 179..180 | 276..316 | 1174..1238 | 898..929 | +243 / +342 (10.0 / 14.1) | 4 / 4 | -73 ps / -5 mV / -17 mV |
| f1skew_s1x4 | f1skew + s1x4 | 668..699 | 51..52 | 179..179 | 275..313 | 1173..1235 | 898..929 | +241 / +343 (10.0 / 14.2) | 4 / 4 | -76 ps / -7 mV / -15 mV |
| f1x2_s1x4 | timer F1 PMOS 2 fingers (TBL's 3), NMOS 0.74 + s1x4 | 668..699 | 58..59 | 165..165 | 275..313 | 1166..1227 | 891..923 | +240 / +341 (9.9 / 14.1) | 4 / 4 | -83 ps / -8 mV / -17 mV |
| se_nand2 | rowctl SE NAND2s 1 -> 2 fingers | 627..659 | 48..48 | 248..249 | 274..323 | 1198..1269 | 924..955 | +248 / +359 (10.2 / 14.8) | 4 / 4 | -41 ps / -0 mV / +0 mV |
| se_nand3 | rowctl SE NAND2s 1 -> 3 fingers | 631..672 | 48..48 | 248..249 | 276..323 | 1204..1273 | 928..969 | +247 / +359 (10.2 / 14.9) | 4 / 4 | -38 ps / -0 mV / +1 mV |
| se_x2 | rowctl SE NAND2s 1 -> 2, SE inverters 6 -> 12 fingers | 669..699 | 48..48 | 248..249 | 274..323 | 1240..1310 | 966..995 | +248 / +359 (10.2 / 14.8) | 4 / 4 | -0 ps / -0 mV / +0 mV |
| areg_s2x2 | address register S2 inverter 1 -> 2 fingers | 690..718 | 48..49 | 248..249 | 273..316 | 1285..1330 | 987..1015 | +256 / +360 (10.6 / 14.9) | 4 / 4 | +20 ps / +8 mV / +1 mV |
| wl_out2 | WL driver output 4 -> 8 fingers | 683..715 | 46..46 | 248..248 | 273..323 | 1249..1323 | 977..1008 | +248 / +359 (10.2 / 14.8) | 4 / 4 | +13 ps / -0 mV / -0 mV |
| wl_chain2 | WL driver Y 1 -> 2, Z 2 -> 4, output 4 -> 8 fingers | 712..745 | 43..43 | 248..248 | 273..323 | 1275..1348 | 1003..1036 | +248 / +359 (10.2 / 14.8) | 4 / 4 | +38 ps / +0 mV / -0 mV |
| wl_mcg2 | WL driver MCG 1 -> 2 fingers | 625..655 | 48..48 | 248..249 | 272..323 | 1194..1269 | 921..951 | +247 / +359 (10.2 / 14.8) | 4 / 4 | -41 ps / -0 mV / +0 mV |
| wl_yskew | WL driver Y PMOS 1 -> 2 fingers | 662..694 | 47..48 | 248..249 | 272..323 | 1230..1304 | 958..989 | +248 / +359 (10.2 / 14.8) | 4 / 4 | -7 ps / -0 mV / +0 mV |
| wl_mcg2_yskew | wl_mcg2 + wl_yskew | 614..644 | 47..48 | 248..249 | 272..323 | 1182..1257 | 910..940 | +247 / +359 (10.2 / 14.8) | 4 / 4 | -53 ps / -0 mV / +0 mV |
| wl_mcg3_yskew | WL driver MCG 1 -> 3, Y PMOS 1 -> 2 fingers | 599..628 | 47..48 | 248..249 | 272..323 | 1167..1243 | 894..924 | +247 / +359 (10.2 / 14.8) | 4 / 4 | -67 ps / -0 mV / +0 mV |
| sa_tail2 | sense amp tail 2 -> 4 fingers | 668..699 | 48..48 | 252..253 | 266..316 | 1234..1307 | 968..999 | +252 / +357 (10.4 / 14.8) | 4 / 4 | -3 ps / +4 mV / -1 mV |
| dout_x3 | out latch DOUT inverter 1 -> 3 fingers | 668..699 | 48..48 | 248..249 | 266..355 | 1230..1342 | 964..995 | +248 / +359 (10.2 / 14.8) | 4 / 4 | +32 ps / -0 mV / +0 mV |
| latch_p2 | out latch NOR PMOS 1 -> 2 fingers | 668..699 | 48..48 | 248..249 | 299..312 | 1263..1300 | 964..995 | +248 / +359 (10.2 / 14.8) | 4 / 4 | -11 ps / -0 mV / +0 mV |
| latch_qib | out latch QIB's NOR PMOS 1 -> 2, DOUT NMOS 1 -> 2 fingers | 668..699 | 48..48 | 248..249 | 261..304 | 1238..1269 | 964..995 | +248 / +359 (10.2 / 14.8) | 4 / 4 | -41 ps / -0 mV / +0 mV |
| sa_out2 | sense amp Q / QB inverters 1 -> 2 fingers | 668..699 | 48..48 | 248..249 | 286..340 | 1250..1327 | 964..995 | +248 / +359 (10.2 / 14.8) | 4 / 4 | +17 ps / +0 mV / +0 mV |
| latch_p2_dout2 | out latch NOR PMOS 1 -> 2, DOUT inverter 1 -> 2 fingers | 668..699 | 48..48 | 248..249 | 289..313 | 1253..1301 | 964..995 | +248 / +359 (10.2 / 14.8) | 4 / 4 | -10 ps / -0 mV / +0 mV |
| front | se_nand2 + wl_mcg3_yskew + latch_qib | 556..586 | 47..48 | 248..249 | 261..306 | 1127..1158 | 852..882 | +247 / +359 (10.2 / 14.8) | 4 / 4 | -152 ps / -1 mV / +0 mV |
| best_small | f1skew_s1x2 + se_nand2 + wl_mcg3_yskew + latch_qib | 565..612 | 51..51 | 179..180 | 267..318 | 1065..1160 | 796..842 | +242 / +343 (10.0 / 14.2) | 4 / 4 | -150 ps / -6 mV / -16 mV |
| best | f1x2_s1x4 + se_nand2 + wl_mcg3_yskew + latch_qib | 556..586 | 58..59 | 165..165 | 251..307 | 1044..1087 | 779..809 | +240 / +341 (9.9 / 14.1) | 4 / 4 | -223 ps / -8 mV / -18 mV |

| variant | CLK -> WIN ps | WIN -> SE ps | SE -> WL ps | WL -> trip ps | trip -> SAEF ps | SAEF -> SAEB ps | SAEB -> SAE ps | SAE -> amp ps | amp -> DOUT ps | PCHB -> WL ps | deselected WL max mV | VG V | ngspice s |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| base | 251..251 | 183..210 | 230..237 | 48..48 | 58..58 | 129..129 | 61..62 | 124..168 | 104..187 | 283..315 | 15 | 0.84..1.00 | 55 |
| s1x2 | 251..251 | 183..210 | 230..237 | 48..49 | 75..75 | 99..99 | 48..48 | 118..171 | 105..187 | 283..315 | 15 | 0.84..1.00 | 55 |
| s1x4 | 251..251 | 183..210 | 230..237 | 48..49 | 109..109 | 96..96 | 44..44 | 116..170 | 106..187 | 283..315 | 15 | 0.84..1.00 | 55 |
| f1skew | 251..251 | 183..210 | 230..237 | 51..51 | 43..43 | 117..117 | 61..61 | 124..169 | 104..187 | 283..315 | 15 | 0.84..1.00 | 54 |
| f1skew_s1x2 | 251..251 | 183..210 | 230..237 | 51..52 | 52..53 | 81..81 | 46..46 | 117..171 | 105..187 | 283..315 | 15 | 0.84..1.00 | 56 |
| f1skew_s1x4 | 251..251 | 183..210 | 230..237 | 51..52 | 70..70 | 71..71 | 38..38 | 114..169 | 106..187 | 283..315 | 15 | 0.84..1.00 | 54 |
| f1x2_s1x4 | 251..251 | 183..210 | 230..237 | 58..59 | 64..64 | 64..64 | 37..37 | 114..169 | 106..187 | 283..315 | 14 | 0.84..1.00 | 56 |
| se_nand2 | 262..264 | 133..158 | 229..238 | 48..48 | 58..58 | 129..129 | 61..62 | 124..170 | 104..187 | 243..275 | 15 | 0.84..1.00 | 55 |
| se_nand3 | 272..275 | 116..136 | 243..261 | 48..48 | 58..58 | 129..129 | 61..62 | 136..182 | 104..187 | 247..288 | 15 | 0.86..1.02 | 61 |
| se_x2 | 263..264 | 174..198 | 230..237 | 48..48 | 58..58 | 129..129 | 61..61 | 124..170 | 104..187 | 285..314 | 15 | 0.84..1.00 | 60 |
| areg_s2x2 | 251..251 | 194..220 | 244..250 | 48..49 | 58..58 | 129..129 | 61..61 | 129..168 | 104..187 | 306..333 | 15 | 0.88..0.98 | 58 |
| wl_out2 | 251..251 | 183..210 | 245..253 | 46..46 | 57..58 | 129..129 | 61..62 | 124..168 | 104..187 | 299..330 | 8 | 0.84..1.00 | 61 |
| wl_chain2 | 251..251 | 183..210 | 274..283 | 43..43 | 57..57 | 129..129 | 61..61 | 124..168 | 104..187 | 328..361 | 8 | 0.84..1.00 | 60 |
| wl_mcg2 | 251..251 | 183..210 | 189..193 | 48..48 | 58..58 | 129..129 | 61..61 | 124..168 | 104..187 | 241..271 | 15 | 0.82..1.05 | 55 |
| wl_yskew | 251..251 | 183..210 | 224..232 | 47..48 | 58..58 | 129..129 | 61..62 | 124..168 | 104..187 | 277..309 | 15 | 0.84..1.00 | 58 |
| wl_mcg2_yskew | 251..251 | 183..210 | 177..182 | 47..48 | 58..58 | 129..129 | 61..62 | 124..168 | 104..187 | 229..260 | 15 | 0.82..1.05 | 59 |
| wl_mcg3_yskew | 251..251 | 184..211 | 163..166 | 47..48 | 58..58 | 129..129 | 61..62 | 124..168 | 104..187 | 214..244 | 15 | 0.81..1.07 | 58 |
| sa_tail2 | 251..251 | 183..210 | 230..237 | 48..48 | 58..58 | 129..129 | 66..66 | 118..163 | 104..187 | 283..315 | 15 | 0.84..1.00 | 58 |
| dout_x3 | 251..251 | 183..210 | 230..237 | 48..48 | 58..58 | 129..129 | 61..62 | 124..168 | 98..219 | 283..315 | 15 | 0.84..1.00 | 59 |
| latch_p2 | 251..251 | 183..210 | 230..237 | 48..48 | 58..58 | 129..129 | 61..62 | 132..176 | 123..168 | 283..315 | 15 | 0.84..1.00 | 58 |
| latch_qib | 251..251 | 183..210 | 230..237 | 48..48 | 58..58 | 129..129 | 61..62 | 124..178 | 127..138 | 283..315 | 15 | 0.84..1.00 | 63 |
| sa_out2 | 251..251 | 183..210 | 230..237 | 48..48 | 58..58 | 129..129 | 62..62 | 137..184 | 102..187 | 283..315 | 15 | 0.84..1.00 | 64 |
| latch_p2_dout2 | 251..251 | 183..210 | 230..237 | 48..48 | 58..58 | 129..129 | 61..62 | 132..176 | 113..170 | 283..315 | 15 | 0.84..1.00 | 63 |
| front | 262..264 | 134..158 | 160..165 | 47..48 | 58..58 | 129..129 | 61..61 | 124..179 | 127..138 | 172..202 | 15 | 0.81..1.07 | 63 |
| best_small | 262..264 | 134..158 | 169..191 | 51..51 | 52..53 | 81..81 | 46..46 | 129..191 | 128..138 | 181..228 | 15 | 0.85..1.10 | 63 |
| best | 262..264 | 134..158 | 160..165 | 58..59 | 64..64 | 64..64 | 37..37 | 114..179 | 129..138 | 172..202 | 14 | 0.81..1.07 | 61 |
