# rom64x16_checker: ROM, 64 words x 16 bits
Content `tests/cases/rom64x16_checker.hex`, configuration `tests/cases/rom64x16_checker.yaml`. Written by guidedot.views.datasheet; every figure names its source (a source column or a footnote). ![layout](rom64x16_checker.png)

## Size, grid and metals
| figure | value | source |
|---|---|---|
| size W x H | 113.28 x 117.18 um | the footprint, its PR boundary (guidedot.rom.plan.geometry) |
| block (LEF SIZE) W x H | 114.24 x 117.6 um = 13,435 um2 | rom64x16_checker.lef: every drawn shape, rounded out to the routing pitch |
| area | 13,274 um2 | W x H |
| area per bit | 12.96 um2 | area / (64 x 16) |
| row / column pitch, bit row | 7.56 / 0.96 / 3.78 um | guidedot/tech.py ROW_PITCH (two CoreSite rows), COL_PITCH, HALF_ROW |
| column mux | 4:1 | the configuration (column_mux) |
| wordlines / bitlines | Metal3 (horizontal, one per row) / Metal2 (vertical, one per column) | guidedot/tech.py METAL_USE |
| VDD / VSS; VCC and bias VB | Metal1 rails (horizontal), Metal4 straps (vertical) in tap slices; Metal5 (horizontal), TopMetal1 straps; never on Metal1 rails | guidedot/tech.py METAL_USE |

## Pins
| pin | direction | use | layer |
|---|---|---|---|
| CLK | INPUT | SIGNAL | Metal4 |
| CS | INPUT | SIGNAL | Metal4 |
| A0..A5 | INPUT | SIGNAL | Metal4 |
| DOUT0..DOUT15 | OUTPUT | SIGNAL | Metal2 |
| VDD | INOUT | POWER | Metal4 |
| VSS | INOUT | GROUND | Metal4 |
| VCC | INOUT | POWER | TopMetal1 |

Signal pins at the bottom edge; rom64x16_checker.lef blocks Metal1 to Metal4 over the whole block but for the pins; a router crosses above on Metal5 and TopMetal1 where its OBS leaves room, and on TopMetal2.

## Supplies
| supply | min V | nominal V | max V | source |
|---|---|---|---|---|
| VDD (CMOS core) | 1.08 | 1.20 | 1.32 | guidedot/tech.py VDD_NOM, VDD_TOL (10%) |
| VCC (read path, npn13G2 collectors) | 1.08 | 1.20 | 1.32 | the configuration (vcc_rp: nominal 1.2 V, tolerance 0.1) |
| VSS | 0 | 0 | 0 | ground |

VCC max 1.32 V is 80 mV below npn13G2 BVceo 1.4 V min (guidedot/tech.py BVCEO_MIN); the configuration reader refuses a max at or above 1.35 V (VCC_RP_MAX).

## Read from the pins on the CDL (no wiring), VCC at the nominal 1.2 V
| figure | typ | slow | fast |
|---|---|---|---|
| A setup (ps) | not measured [^1] | not measured [^1] | not measured [^1] |
| A hold (ps) | not measured [^1] | not measured [^1] | not measured [^1] |
| CS setup (ps) | not measured [^1] | not measured [^1] | not measured [^1] |
| CS hold (ps) | not measured [^1] | not measured [^1] | not measured [^1] |
| minimum period (ps) | not measured [^1] | not measured [^1] | not measured [^1] |
| clock-to-DOUT rise (ps) | 1442..1445 [^2] | 2314..2328 [^3] | 970..972 [^4] |
| clock-to-DOUT fall (ps) | 1429..1432 [^2] | 2297..2322 [^3] | 958..962 [^4] |
| margin at SAE (mV) | +257..+385 [^2] | +217..+352 [^3] | +314..+425 [^4] |
| energy per read, VDD (pJ) | 3.02..3.84 [^2] | 2.19..2.86 [^3] | 4.15..5.16 [^4] |
| energy per read, VCC (pJ) | 5.76..5.80 [^2] | 1.18..1.90 [^3] | 6.31..7.81 [^4] |
| current while reading, VDD (uA) | 688 [^2] | 553 [^3] | 845 [^4] |
| current while reading, VCC (uA) | 1202 [^2] | 347 [^3] | 1531 [^4] |
| idle (CS low, CLK running), VDD (uA) | not measured [^5] | not measured [^5] | not measured [^5] |
| idle (CS low, CLK running), VCC (uA) | not measured [^5] | not measured [^5] | not measured [^5] |

## Read from the pins after flat extraction
| figure | typ | slow | fast |
|---|---|---|---|
| minimum period (ps) | 3062 [^6] | 5000 [^7] | not measured [^8] |
| clock-to-DOUT rise (ps) | 1977..1984 [^9] | 3200..3219 [^10] | not measured [^11] |
| clock-to-DOUT fall (ps) | 1992..2011 [^9] | 3228..3276 [^10] | not measured [^11] |
| energy per read, VDD (pJ) | 4.74..5.78 [^9] | 3.77..4.63 [^10] | not measured [^11] |
| energy per read, VCC (pJ) | 2.48..3.69 [^9] | 1.72..2.80 [^10] | not measured [^11] |

## Against the kit's SRAM macros
IHP's single-port SRAM macros (RAM: write port, BIST) nearest in words and bits, read from the kit when this page was written: size from the LEF, the rest from the typ Liberty (1.20 V, 25 C; CLK -> DOUT at the table's sharpest CLK edge and the load nearest 10 fF, setup / hold at the sharpest edges, energy of a read's CLK edge).

| kit macro | words x bits | size um | area um2 | um2 per bit | this macro's area / kit's | clock-to-DOUT rise / fall ns | A setup / hold ns | energy per read pJ |
|---|---|---|---|---|---|---|---|---|
| RM_IHPSG13_1P_256x16_c2_bm_bist [^12] | 256 x 16 | 236.8 x 118.78 | 28,127 | 6.87 | 0.47 | 2.994 / 2.929 | -0.331 / 0.525 | 14.19 |
| RM_IHPSG13_1P_64x64_c2_bm_bist [^13] | 64 x 64 | 784.48 x 64.36 | 50,489 | 12.33 | 0.26 | 3.090 / 3.026 | -0.331 / 0.525 | 39.05 |
| RM_IHPSG13_1P_256x8_c3_bm_bist [^14] | 256 x 8 | 236.8 x 74.1 | 17,547 | 8.57 | 0.76 | 2.976 / 2.911 | -0.331 / 0.525 | 10.21 |

[^1]: not measured: rom64x16_checker has no search of this limit on the CDL in reports/readback.md
[^2]: reports/readback.md line 622, "Every corner since the replica timer", commit 9ce9f81: the row rom64x16_checker, typ (VDD 1.2 V, VCC 1.2 V, period 4 ns, 16 / 16 words right)
[^3]: reports/readback.md line 625, "Every corner since the replica timer", commit 9ce9f81: the row rom64x16_checker, slow (VDD 1.08 V, VCC 1.2 V, period 4 ns, 16 / 16 words right)
[^4]: reports/readback.md line 628, "Every corner since the replica timer", commit 9ce9f81: the row rom64x16_checker, fast (VDD 1.32 V, VCC 1.2 V, period 4 ns, 16 / 16 words right)
[^5]: not measured: the run cited in this column has no CS-low edge ('-' in its row)
[^6]: reports/readback.md line 479, "The shortest period after extraction, and why a read was lost at slow with 4 ns", commit 8b34ca1: the row rom64x16_checker, typ (runs 2500 fails, 4000 ok, 3250 ok, 2875 fails, 3062 ok)
[^7]: reports/readback.md line 480, "The shortest period after extraction, and why a read was lost at slow with 4 ns", commit 8b34ca1: the row rom64x16_checker, slow (runs 4000 fails, 6000 ok, 5000 ok, 4500 fails, 4750 fails)
[^8]: not measured: rom64x16_checker has no period search after extraction at this corner in reports/readback.md
[^9]: reports/readback.md line 457, "Every read after extraction, in mV and in sigma, beside the CDL", the row names no commit (the paragraph above its table, line 438, names its runs'): the row rom64x16_checker, typ (covering)
[^10]: reports/readback.md line 458, "Every read after extraction, in mV and in sigma, beside the CDL", the row names no commit (the paragraph above its table, line 438, names its runs'): the row rom64x16_checker, slow (covering)
[^11]: not measured: rom64x16_checker has no read-back run after extraction at this corner in reports/readback.md
[^12]: $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_sram/lef/RM_IHPSG13_1P_256x16_c2_bm_bist.lef line 28 (SIZE); $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_sram/lib/RM_IHPSG13_1P_256x16_c2_bm_bist_typ_1p20V_25C.lib (A_DOUT's CLK arc at line 1471, CLK transition 0.0056 ns, load 0.01 pF; A_ADDR setup_rising / hold_rising; A_CLK internal_power when A_MEN & !A_WEN & A_REN)
[^13]: $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_sram/lef/RM_IHPSG13_1P_64x64_c2_bm_bist.lef line 27 (SIZE); $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_sram/lib/RM_IHPSG13_1P_64x64_c2_bm_bist_typ_1p20V_25C.lib (A_DOUT's CLK arc at line 1458, CLK transition 0.0056 ns, load 0.01 pF; A_ADDR setup_rising / hold_rising; A_CLK internal_power when A_MEN & !A_WEN & A_REN)
[^14]: $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_sram/lef/RM_IHPSG13_1P_256x8_c3_bm_bist.lef line 28 (SIZE); $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_sram/lib/RM_IHPSG13_1P_256x8_c3_bm_bist_typ_1p20V_25C.lib (A_DOUT's CLK arc at line 1471, CLK transition 0.0056 ns, load 0.01 pF; A_ADDR setup_rising / hold_rising; A_CLK internal_power when A_MEN & !A_WEN & A_REN)
