# rom4x1: ROM, 4 words x 1 bits
Content `tests/cases/rom4x1.hex`, configuration `tests/cases/rom4x1.yaml`. Written by guidedot.views.datasheet; every figure names its source (a source column or a footnote). ![layout](rom4x1.png)

## Size, grid and metals
| figure | value | source |
|---|---|---|
| size W x H | 47.04 x 64.26 um | the footprint, its PR boundary (guidedot.rom.plan.geometry) |
| block (LEF SIZE) W x H | 48 x 64.68 um = 3,105 um2 | rom4x1.lef: every drawn shape, rounded out to the routing pitch |
| area | 3,023 um2 | W x H |
| area per bit | 755.70 um2 | area / (4 x 1) |
| row / column pitch, bit row | 7.56 / 0.96 / 3.78 um | guidedot/tech.py ROW_PITCH (two CoreSite rows), COL_PITCH, HALF_ROW |
| column mux | 4:1 | the configuration (column_mux) |
| wordlines / bitlines | Metal3 (horizontal, one per row) / Metal2 (vertical, one per column) | guidedot/tech.py METAL_USE |
| VDD / VSS; VCC and bias VB | Metal1 rails (horizontal), Metal4 straps (vertical) in tap slices; Metal5 (horizontal), TopMetal1 straps; never on Metal1 rails | guidedot/tech.py METAL_USE |

## Pins
| pin | direction | use | layer |
|---|---|---|---|
| CLK | INPUT | SIGNAL | Metal4 |
| CS | INPUT | SIGNAL | Metal4 |
| A0..A1 | INPUT | SIGNAL | Metal4 |
| DOUT0 | OUTPUT | SIGNAL | Metal2 |
| VDD | INOUT | POWER | Metal4 |
| VSS | INOUT | GROUND | Metal4 |
| VCC | INOUT | POWER | TopMetal1 |

Signal pins at the bottom edge; rom4x1.lef blocks Metal1 to Metal4 over the whole block but for the pins; a router crosses above on Metal5 and TopMetal1 where its OBS leaves room, and on TopMetal2.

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
| minimum period (ps) | 1344 [^13] | 2175 [^14] | 897 [^15] |
| clock-to-DOUT rise (ps) | 1008..1008 [^16] | 1633..1633 [^17] | 680..680 [^18] |
| clock-to-DOUT fall (ps) | 1071..1086 [^16] | 1740..1750 [^17] | 720..722 [^18] |
| margin at SAE (mV) | +255..+336 [^16] | +219..+308 [^17] | +293..+389 [^18] |
| energy per read, VDD (pJ) | 1.85..1.91 [^16] | 1.26..1.31 [^17] | 2.69..2.78 [^18] |
| energy per read, VCC (pJ) | 0.41..0.75 [^16] | 0.19..0.23 [^17] | 0.88..0.96 [^18] |
| current while reading, VDD (uA) | 393 [^16] | 298 [^17] | 519 [^18] |
| current while reading, VCC (uA) | 142 [^16] | 44 [^17] | 191 [^18] |
| idle (CS low, CLK running), VDD (uA) | 39.72 [^16] | 33.81 [^17] | 46.83 [^18] |
| idle (CS low, CLK running), VCC (uA) | 0.00 [^16] | 0.02 [^17] | 0.00 [^18] |

## Read from the pins after flat extraction
| figure | typ | slow | fast |
|---|---|---|---|
| minimum period (ps) | not measured [^19] | not measured [^19] | not measured [^19] |
| clock-to-DOUT rise (ps) | 1523 [^20] | not measured [^21] | not measured [^21] |
| clock-to-DOUT fall (ps) | 1601 [^20] | not measured [^21] | not measured [^21] |
| energy per read, VDD (pJ) | 2.13..2.20 [^20] | not measured [^21] | not measured [^21] |
| energy per read, VCC (pJ) | 0.37..0.75 [^20] | not measured [^21] | not measured [^21] |

## Against the kit's SRAM macros
IHP's single-port SRAM macros (RAM: write port, BIST) nearest in words and bits, read from the kit when this page was written: size from the LEF, the rest from the typ Liberty (1.20 V, 25 C; CLK -> DOUT at the table's sharpest CLK edge and the load nearest 10 fF, setup / hold at the sharpest edges, energy of a read's CLK edge).

| kit macro | words x bits | size um | area um2 | um2 per bit | this macro's area / kit's | clock-to-DOUT rise / fall ns | A setup / hold ns | energy per read pJ |
|---|---|---|---|---|---|---|---|---|
| RM_IHPSG13_1P_256x8_c3_bm_bist [^22] | 256 x 8 | 236.8 x 74.1 | 17,547 | 8.57 | 0.17 | 2.976 / 2.911 | -0.331 / 0.525 | 10.21 |
| RM_IHPSG13_1P_256x16_c2_bm_bist [^23] | 256 x 16 | 236.8 x 118.78 | 28,127 | 6.87 | 0.11 | 2.994 / 2.929 | -0.331 / 0.525 | 14.19 |
| RM_IHPSG13_1P_512x8_c3_bm_bist [^24] | 512 x 8 | 236.8 x 110.38 | 26,138 | 6.38 | 0.12 | 2.977 / 2.912 | -0.331 / 0.525 | 12.13 |

[^1]: reports/readback.md line 179, "The limits searched (CDL)", commit 5190b25: the row rom4x1, typ (setup search, VDD 1.2 V, VCC 1.2 V)
[^2]: reports/readback.md line 187, "The limits searched (CDL)", commit 5190b25: the row rom4x1, slow (setup search, VDD 1.08 V, VCC 1.2 V)
[^3]: reports/readback.md line 195, "The limits searched (CDL)", commit 5190b25: the row rom4x1, fast (setup search, VDD 1.32 V, VCC 1.2 V)
[^4]: reports/readback.md line 181, "The limits searched (CDL)", commit 5190b25: the row rom4x1, typ (hold search, VDD 1.2 V, VCC 1.2 V)
[^5]: reports/readback.md line 189, "The limits searched (CDL)", commit 5190b25: the row rom4x1, slow (hold search, VDD 1.08 V, VCC 1.2 V)
[^6]: reports/readback.md line 197, "The limits searched (CDL)", commit 5190b25: the row rom4x1, fast (hold search, VDD 1.32 V, VCC 1.2 V)
[^7]: reports/readback.md line 183, "The limits searched (CDL)", commit 5190b25: the row rom4x1, typ (cs-setup search, VDD 1.2 V, VCC 1.2 V)
[^8]: reports/readback.md line 191, "The limits searched (CDL)", commit 5190b25: the row rom4x1, slow (cs-setup search, VDD 1.08 V, VCC 1.2 V)
[^9]: reports/readback.md line 199, "The limits searched (CDL)", commit 5190b25: the row rom4x1, fast (cs-setup search, VDD 1.32 V, VCC 1.2 V)
[^10]: reports/readback.md line 185, "The limits searched (CDL)", commit 5190b25: the row rom4x1, typ (cs-hold search, VDD 1.2 V, VCC 1.2 V)
[^11]: reports/readback.md line 193, "The limits searched (CDL)", commit 5190b25: the row rom4x1, slow (cs-hold search, VDD 1.08 V, VCC 1.2 V)
[^12]: reports/readback.md line 201, "The limits searched (CDL)", commit 5190b25: the row rom4x1, fast (cs-hold search, VDD 1.32 V, VCC 1.2 V)
[^13]: reports/readback.md line 157, "The limits searched (CDL)", commit 9bb5074: the row rom4x1, typ (period search, VDD 1.2 V, VCC 1.2 V)
[^14]: reports/readback.md line 159, "The limits searched (CDL)", commit 9bb5074: the row rom4x1, slow (period search, VDD 1.08 V, VCC 1.2 V)
[^15]: reports/readback.md line 161, "The limits searched (CDL)", commit 9bb5074: the row rom4x1, fast (period search, VDD 1.32 V, VCC 1.2 V)
[^16]: reports/readback.md line 106, "Every corner: rom16x4 and rom4x1, every word, VCC at nominal and its limits", commit 9bb5074: the row rom4x1, typ (VDD 1.2 V, VCC 1.2 V, period 4 ns, 5 / 5 words right)
[^17]: reports/readback.md line 114, "Every corner: rom16x4 and rom4x1, every word, VCC at nominal and its limits", commit 9bb5074: the row rom4x1, slow (VDD 1.08 V, VCC 1.2 V, period 4 ns, 5 / 5 words right)
[^18]: reports/readback.md line 122, "Every corner: rom16x4 and rom4x1, every word, VCC at nominal and its limits", commit 9bb5074: the row rom4x1, fast (VDD 1.32 V, VCC 1.2 V, period 4 ns, 5 / 5 words right)
[^19]: not measured: rom4x1 has no period search after extraction in reports/readback.md
[^20]: reports/readback.md line 453, "Every read after extraction, in mV and in sigma, beside the CDL", commit 1ce8993: the row rom4x1, typ (every word)
[^21]: not measured: rom4x1 has no read-back run after extraction at this corner in reports/readback.md
[^22]: $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_sram/lef/RM_IHPSG13_1P_256x8_c3_bm_bist.lef line 28 (SIZE); $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_sram/lib/RM_IHPSG13_1P_256x8_c3_bm_bist_typ_1p20V_25C.lib (A_DOUT's CLK arc at line 1471, CLK transition 0.0056 ns, load 0.01 pF; A_ADDR setup_rising / hold_rising; A_CLK internal_power when A_MEN & !A_WEN & A_REN)
[^23]: $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_sram/lef/RM_IHPSG13_1P_256x16_c2_bm_bist.lef line 28 (SIZE); $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_sram/lib/RM_IHPSG13_1P_256x16_c2_bm_bist_typ_1p20V_25C.lib (A_DOUT's CLK arc at line 1471, CLK transition 0.0056 ns, load 0.01 pF; A_ADDR setup_rising / hold_rising; A_CLK internal_power when A_MEN & !A_WEN & A_REN)
[^24]: $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_sram/lef/RM_IHPSG13_1P_512x8_c3_bm_bist.lef line 28 (SIZE); $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_sram/lib/RM_IHPSG13_1P_512x8_c3_bm_bist_typ_1p20V_25C.lib (A_DOUT's CLK arc at line 1477, CLK transition 0.0056 ns, load 0.01 pF; A_ADDR setup_rising / hold_rising; A_CLK internal_power when A_MEN & !A_WEN & A_REN)
