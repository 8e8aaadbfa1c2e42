# rom44x7: ROM, 44 words x 7 bits
Content `tests/cases/rom44x7.hex`, configuration `tests/cases/rom44x7.yaml`. Written by guidedot.views.datasheet; every figure names its source (a source column or a footnote). ![layout](rom44x7.png)

## Size, grid and metals
| figure | value | source |
|---|---|---|
| size W x H | 75.84 x 102.06 um | the footprint, its PR boundary (guidedot.rom.plan.geometry) |
| block (LEF SIZE) W x H | 76.8 x 102.48 um = 7,870 um2 | rom44x7.lef: every drawn shape, rounded out to the routing pitch |
| area | 7,740 um2 | W x H |
| area per bit | 25.13 um2 | area / (44 x 7) |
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
| DOUT0..DOUT6 | OUTPUT | SIGNAL | Metal2 |
| VDD | INOUT | POWER | Metal4 |
| VSS | INOUT | GROUND | Metal4 |
| VCC | INOUT | POWER | TopMetal1 |

Signal pins at the bottom edge; rom44x7.lef blocks Metal1 to Metal4 over the whole block but for the pins; a router crosses above on Metal5 and TopMetal1 where its OBS leaves room, and on TopMetal2.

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
| minimum period (ps) | 1431 [^2] | not measured [^3] | not measured [^3] |
| clock-to-DOUT rise (ps) | not measured [^4] | not measured [^4] | not measured [^4] |
| clock-to-DOUT fall (ps) | not measured [^4] | not measured [^4] | not measured [^4] |
| margin at SAE (mV) | not measured [^4] | not measured [^4] | not measured [^4] |
| energy per read, VDD (pJ) | not measured [^4] | not measured [^4] | not measured [^4] |
| energy per read, VCC (pJ) | not measured [^4] | not measured [^4] | not measured [^4] |
| current while reading, VDD (uA) | not measured [^4] | not measured [^4] | not measured [^4] |
| current while reading, VCC (uA) | not measured [^4] | not measured [^4] | not measured [^4] |
| idle (CS low, CLK running), VDD (uA) | not measured [^4] | not measured [^4] | not measured [^4] |
| idle (CS low, CLK running), VCC (uA) | not measured [^4] | not measured [^4] | not measured [^4] |

## Read from the pins after flat extraction
| figure | typ | slow | fast |
|---|---|---|---|
| minimum period (ps) | not measured [^5] | not measured [^5] | not measured [^5] |
| clock-to-DOUT rise (ps) | not measured [^6] | not measured [^6] | not measured [^6] |
| clock-to-DOUT fall (ps) | not measured [^6] | not measured [^6] | not measured [^6] |
| energy per read, VDD (pJ) | not measured [^6] | not measured [^6] | not measured [^6] |
| energy per read, VCC (pJ) | not measured [^6] | not measured [^6] | not measured [^6] |

## Against the kit's SRAM macros
IHP's single-port SRAM macros (RAM: write port, BIST) nearest in words and bits, read from the kit when this page was written: size from the LEF, the rest from the typ Liberty (1.20 V, 25 C; CLK -> DOUT at the table's sharpest CLK edge and the load nearest 10 fF, setup / hold at the sharpest edges, energy of a read's CLK edge).

| kit macro | words x bits | size um | area um2 | um2 per bit | this macro's area / kit's | clock-to-DOUT rise / fall ns | A setup / hold ns | energy per read pJ |
|---|---|---|---|---|---|---|---|---|
| RM_IHPSG13_1P_256x8_c3_bm_bist [^7] | 256 x 8 | 236.8 x 74.1 | 17,547 | 8.57 | 0.44 | 2.976 / 2.911 | -0.331 / 0.525 | 10.21 |
| RM_IHPSG13_1P_256x16_c2_bm_bist [^8] | 256 x 16 | 236.8 x 118.78 | 28,127 | 6.87 | 0.28 | 2.994 / 2.929 | -0.331 / 0.525 | 14.19 |
| RM_IHPSG13_1P_64x64_c2_bm_bist [^9] | 64 x 64 | 784.48 x 64.36 | 50,489 | 12.33 | 0.15 | 3.090 / 3.026 | -0.331 / 0.525 | 39.05 |

[^1]: not measured: rom44x7 has no search of this limit on the CDL in reports/readback.md
[^2]: reports/readback.md line 163, "The limits searched (CDL)", commit 9bb5074: the row rom44x7, typ (period search, VDD 1.2 V, VCC 1.2 V)
[^3]: not measured: rom44x7 has no search of this limit on the CDL at this corner in reports/readback.md
[^4]: not measured: rom44x7 has no read-back run on the CDL in reports/readback.md
[^5]: not measured: rom44x7 has no period search after extraction in reports/readback.md
[^6]: not measured: rom44x7 has no read-back run after extraction in reports/readback.md
[^7]: $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_sram/lef/RM_IHPSG13_1P_256x8_c3_bm_bist.lef line 28 (SIZE); $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_sram/lib/RM_IHPSG13_1P_256x8_c3_bm_bist_typ_1p20V_25C.lib (A_DOUT's CLK arc at line 1471, CLK transition 0.0056 ns, load 0.01 pF; A_ADDR setup_rising / hold_rising; A_CLK internal_power when A_MEN & !A_WEN & A_REN)
[^8]: $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_sram/lef/RM_IHPSG13_1P_256x16_c2_bm_bist.lef line 28 (SIZE); $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_sram/lib/RM_IHPSG13_1P_256x16_c2_bm_bist_typ_1p20V_25C.lib (A_DOUT's CLK arc at line 1471, CLK transition 0.0056 ns, load 0.01 pF; A_ADDR setup_rising / hold_rising; A_CLK internal_power when A_MEN & !A_WEN & A_REN)
[^9]: $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_sram/lef/RM_IHPSG13_1P_64x64_c2_bm_bist.lef line 27 (SIZE); $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_sram/lib/RM_IHPSG13_1P_64x64_c2_bm_bist_typ_1p20V_25C.lib (A_DOUT's CLK arc at line 1458, CLK transition 0.0056 ns, load 0.01 pF; A_ADDR setup_rising / hold_rising; A_CLK internal_power when A_MEN & !A_WEN & A_REN)
