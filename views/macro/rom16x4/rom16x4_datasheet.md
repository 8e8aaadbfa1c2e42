# rom16x4: ROM, 16 words x 4 bits
Content `tests/cases/rom16x4.hex`, configuration `tests/cases/rom16x4.yaml`. Written by guidedot.views.datasheet; every figure names its source (a source column or a footnote). ![layout](rom16x4.png)

## Size, grid and metals
| figure | value | source |
|---|---|---|
| size W x H | 58.56 x 71.82 um | the footprint, its PR boundary (guidedot.rom.plan.geometry) |
| block (LEF SIZE) W x H | 59.52 x 72.24 um = 4,300 um2 | rom16x4.lef: every drawn shape, rounded out to the routing pitch |
| area | 4,206 um2 | W x H |
| area per bit | 65.72 um2 | area / (16 x 4) |
| row / column pitch, bit row | 7.56 / 0.96 / 3.78 um | guidedot/tech.py ROW_PITCH (two CoreSite rows), COL_PITCH, HALF_ROW |
| column mux | 4:1 | the configuration (column_mux) |
| wordlines / bitlines | Metal3 (horizontal, one per row) / Metal2 (vertical, one per column) | guidedot/tech.py METAL_USE |
| VDD / VSS; VCC and bias VB | Metal1 rails (horizontal), Metal4 straps (vertical) in tap slices; Metal5 (horizontal), TopMetal1 straps; never on Metal1 rails | guidedot/tech.py METAL_USE |

## Pins
| pin | direction | use | layer |
|---|---|---|---|
| CLK | INPUT | SIGNAL | Metal4 |
| CS | INPUT | SIGNAL | Metal4 |
| A0..A3 | INPUT | SIGNAL | Metal4 |
| DOUT0..DOUT3 | OUTPUT | SIGNAL | Metal2 |
| VDD | INOUT | POWER | Metal4 |
| VSS | INOUT | GROUND | Metal4 |
| VCC | INOUT | POWER | TopMetal1 |

Signal pins at the bottom edge; rom16x4.lef blocks Metal1 to Metal4 over the whole block but for the pins; a router crosses above on Metal5 and TopMetal1 where its OBS leaves room, and on TopMetal2.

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
| A setup (ps) | 66 [^1] | 106 [^2] | 45 [^3] |
| A hold (ps) | 5 [^4] | -16 [^5] | 5 [^6] |
| CS setup (ps) | 45 [^7] | 66 [^8] | 25 [^9] |
| CS hold (ps) | -16 [^10] | -36 [^11] | -16 [^12] |
| minimum period (ps) | 1375 [^13] | 2325 [^14] | 919 [^15] |
| clock-to-DOUT rise (ps) | 1056..1106 [^16] | 1701..1857 [^17] | 709..741 [^18] |
| clock-to-DOUT fall (ps) | 1094..1141 [^16] | 1764..1909 [^17] | 732..762 [^18] |
| margin at SAE (mV) | +241..+351 [^16] | +207..+318 [^17] | +279..+398 [^18] |
| energy per read, VDD (pJ) | 2.08..2.39 [^16] | 1.44..1.69 [^17] | 2.97..3.37 [^18] |
| energy per read, VCC (pJ) | 0.79..1.50 [^16] | 0.36..0.54 [^17] | 1.72..2.46 [^18] |
| current while reading, VDD (uA) | 455 [^16] | 353 [^17] | 589 [^18] |
| current while reading, VCC (uA) | 301 [^16] | 98 [^17] | 499 [^18] |
| idle (CS low, CLK running), VDD (uA) | 45.50 [^16] | 38.82 [^17] | 53.52 [^18] |
| idle (CS low, CLK running), VCC (uA) | 0.06 [^16] | 0.14 [^17] | 0.19 [^18] |

## Read from the pins after flat extraction
| figure | typ | slow | fast |
|---|---|---|---|
| minimum period (ps) | 2750 [^19] | 4425 [^20] | not measured [^21] |
| clock-to-DOUT rise (ps) | 1555..1651 [^22] | 2534..2686 [^23] | not measured [^24] |
| clock-to-DOUT fall (ps) | 1618..1705 [^22] | 2639..2796 [^23] | not measured [^24] |
| energy per read, VDD (pJ) | 2.54..2.90 [^22] | 2.00..2.29 [^23] | not measured [^24] |
| energy per read, VCC (pJ) | 0.69..1.65 [^22] | 0.49..0.72 [^23] | not measured [^24] |

## Against the kit's SRAM macros
IHP's single-port SRAM macros (RAM: write port, BIST) nearest in words and bits, read from the kit when this page was written: size from the LEF, the rest from the typ Liberty (1.20 V, 25 C; CLK -> DOUT at the table's sharpest CLK edge and the load nearest 10 fF, setup / hold at the sharpest edges, energy of a read's CLK edge).

| kit macro | words x bits | size um | area um2 | um2 per bit | this macro's area / kit's | clock-to-DOUT rise / fall ns | A setup / hold ns | energy per read pJ |
|---|---|---|---|---|---|---|---|---|
| RM_IHPSG13_1P_256x8_c3_bm_bist [^25] | 256 x 8 | 236.8 x 74.1 | 17,547 | 8.57 | 0.24 | 2.976 / 2.911 | -0.331 / 0.525 | 10.21 |
| RM_IHPSG13_1P_256x16_c2_bm_bist [^26] | 256 x 16 | 236.8 x 118.78 | 28,127 | 6.87 | 0.15 | 2.994 / 2.929 | -0.331 / 0.525 | 14.19 |
| RM_IHPSG13_1P_512x8_c3_bm_bist [^27] | 512 x 8 | 236.8 x 110.38 | 26,138 | 6.38 | 0.16 | 2.977 / 2.912 | -0.331 / 0.525 | 12.13 |

[^1]: reports/readback.md line 139, "The limits searched (CDL)", commit 9bb5074: the row rom16x4, typ (setup search, VDD 1.2 V, VCC 1.2 V)
[^2]: reports/readback.md line 149, "The limits searched (CDL)", commit 9bb5074: the row rom16x4, slow (setup search, VDD 1.08 V, VCC 1.2 V)
[^3]: reports/readback.md line 155, "The limits searched (CDL)", commit 9bb5074: the row rom16x4, fast (setup search, VDD 1.32 V, VCC 1.2 V)
[^4]: reports/readback.md line 141, "The limits searched (CDL)", commit 9bb5074: the row rom16x4, typ (hold search, VDD 1.2 V, VCC 1.2 V)
[^5]: reports/readback.md line 151, "The limits searched (CDL)", commit 9bb5074: the row rom16x4, slow (hold search, VDD 1.08 V, VCC 1.2 V)
[^6]: reports/readback.md line 173, "The limits searched (CDL)", commit 5190b25: the row rom16x4, fast (hold search, VDD 1.32 V, VCC 1.2 V)
[^7]: reports/readback.md line 143, "The limits searched (CDL)", commit 9bb5074: the row rom16x4, typ (cs-setup search, VDD 1.2 V, VCC 1.2 V)
[^8]: reports/readback.md line 169, "The limits searched (CDL)", commit 5190b25: the row rom16x4, slow (cs-setup search, VDD 1.08 V, VCC 1.2 V)
[^9]: reports/readback.md line 175, "The limits searched (CDL)", commit 5190b25: the row rom16x4, fast (cs-setup search, VDD 1.32 V, VCC 1.2 V)
[^10]: reports/readback.md line 145, "The limits searched (CDL)", commit 9bb5074: the row rom16x4, typ (cs-hold search, VDD 1.2 V, VCC 1.2 V)
[^11]: reports/readback.md line 171, "The limits searched (CDL)", commit 5190b25: the row rom16x4, slow (cs-hold search, VDD 1.08 V, VCC 1.2 V)
[^12]: reports/readback.md line 177, "The limits searched (CDL)", commit 5190b25: the row rom16x4, fast (cs-hold search, VDD 1.32 V, VCC 1.2 V)
[^13]: reports/readback.md line 137, "The limits searched (CDL)", commit 9bb5074: the row rom16x4, typ (period search, VDD 1.2 V, VCC 1.2 V)
[^14]: reports/readback.md line 147, "The limits searched (CDL)", commit 9bb5074: the row rom16x4, slow (period search, VDD 1.08 V, VCC 1.2 V)
[^15]: reports/readback.md line 153, "The limits searched (CDL)", commit 9bb5074: the row rom16x4, fast (period search, VDD 1.32 V, VCC 1.2 V)
[^16]: reports/readback.md line 83, "Every corner: rom16x4 and rom4x1, every word, VCC at nominal and its limits", commit 9bb5074: the row rom16x4, typ (VDD 1.2 V, VCC 1.2 V, period 4 ns, 17 / 17 words right)
[^17]: reports/readback.md line 91, "Every corner: rom16x4 and rom4x1, every word, VCC at nominal and its limits", commit 9bb5074: the row rom16x4, slow (VDD 1.08 V, VCC 1.2 V, period 4 ns, 17 / 17 words right)
[^18]: reports/readback.md line 99, "Every corner: rom16x4 and rom4x1, every word, VCC at nominal and its limits", commit 9bb5074: the row rom16x4, fast (VDD 1.32 V, VCC 1.2 V, period 4 ns, 17 / 17 words right)
[^19]: reports/readback.md line 477, "The shortest period after extraction, and why a read was lost at slow with 4 ns", commit 842b716: the row rom16x4, typ (runs 1500 fails, 4000 ok, 2750 ok, 2125, 2438, 2594, 2672 fail)
[^20]: reports/readback.md line 478, "The shortest period after extraction, and why a read was lost at slow with 4 ns", commit 8b34ca1: the row rom16x4, slow (runs 2400 fails, 6000 ok, 4200 fails, 5100 ok, 4650 ok, 4425 ok, 4312 fails)
[^21]: not measured: rom16x4 has no period search after extraction at this corner in reports/readback.md
[^22]: reports/readback.md line 454, "Every read after extraction, in mV and in sigma, beside the CDL", the row names no commit (the paragraph above its table, line 438, names its runs'): the row rom16x4, typ (every word)
[^23]: reports/readback.md line 455, "Every read after extraction, in mV and in sigma, beside the CDL", the row names no commit (the paragraph above its table, line 438, names its runs'): the row rom16x4, slow (every word)
[^24]: not measured: rom16x4 has no read-back run after extraction at this corner in reports/readback.md
[^25]: $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_sram/lef/RM_IHPSG13_1P_256x8_c3_bm_bist.lef line 28 (SIZE); $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_sram/lib/RM_IHPSG13_1P_256x8_c3_bm_bist_typ_1p20V_25C.lib (A_DOUT's CLK arc at line 1471, CLK transition 0.0056 ns, load 0.01 pF; A_ADDR setup_rising / hold_rising; A_CLK internal_power when A_MEN & !A_WEN & A_REN)
[^26]: $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_sram/lef/RM_IHPSG13_1P_256x16_c2_bm_bist.lef line 28 (SIZE); $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_sram/lib/RM_IHPSG13_1P_256x16_c2_bm_bist_typ_1p20V_25C.lib (A_DOUT's CLK arc at line 1471, CLK transition 0.0056 ns, load 0.01 pF; A_ADDR setup_rising / hold_rising; A_CLK internal_power when A_MEN & !A_WEN & A_REN)
[^27]: $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_sram/lef/RM_IHPSG13_1P_512x8_c3_bm_bist.lef line 28 (SIZE); $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_sram/lib/RM_IHPSG13_1P_512x8_c3_bm_bist_typ_1p20V_25C.lib (A_DOUT's CLK arc at line 1477, CLK transition 0.0056 ns, load 0.01 pF; A_ADDR setup_rising / hold_rising; A_CLK internal_power when A_MEN & !A_WEN & A_REN)
