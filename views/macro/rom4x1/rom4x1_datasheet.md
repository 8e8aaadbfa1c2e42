# rom4x1: ROM, 4 words x 1 bits

Content `tests/cases/rom4x1.hex`, configuration `tests/cases/rom4x1.yaml`. Written by guidedot.views.datasheet; every figure names its source (a source column or a footnote).

![layout](rom4x1.png)

## Size, grid and metals

| figure | value | source |
|---|---|---|
| size W x H | 47.04 x 64.26 um | the footprint, its PR boundary (guidedot.rom.plan.geometry) |
| block (LEF SIZE) W x H | 48 x 64.68 um = 3,105 um2 | rom4x1.lef: every drawn shape, rounded out to the routing pitch |
| area | 3,023 um2 | W x H |
| area per bit | 755.70 um2 | area / (4 x 1) |
| row pitch | 7.56 um | guidedot/tech.py ROW_PITCH (two CoreSite rows) |
| column pitch | 0.96 um | guidedot/tech.py COL_PITCH |
| bit row (half row) | 3.78 um | guidedot/tech.py HALF_ROW |
| column mux | 4:1 | the configuration (column_mux) |
| wordlines | Metal3 (horizontal, one per row) | guidedot/tech.py METAL_USE |
| bitlines | Metal2 (vertical, one per column) | guidedot/tech.py METAL_USE |
| VDD / VSS | Metal1 rails (horizontal), Metal4 straps (vertical) in tap slices | guidedot/tech.py METAL_USE |
| VCC and bias VB | Metal5 (horizontal), TopMetal1 straps; never on Metal1 rails | guidedot/tech.py METAL_USE |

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
| A setup (ps) | not measured [^1] | not measured [^1] | not measured [^1] |
| A hold (ps) | not measured [^1] | not measured [^1] | not measured [^1] |
| CS setup (ps) | not measured [^1] | not measured [^1] | not measured [^1] |
| CS hold (ps) | not measured [^1] | not measured [^1] | not measured [^1] |
| minimum period (ps) | not measured [^1] | not measured [^1] | not measured [^1] |
| clock-to-DOUT rise (ps) | 1159..1159 [^2] | 1863..1863 [^3] | 782..788 [^4] |
| clock-to-DOUT fall (ps) | 1231..1248 [^2] | 1985..1998 [^3] | 830..832 [^4] |
| margin at SAE (mV) | +257..+353 [^2] | +222..+322 [^3] | +294..+408 [^4] |
| energy per read, VDD (pJ) | 1.81..1.88 [^2] | 1.23..1.28 [^3] | 2.66..2.78 [^4] |
| energy per read, VCC (pJ) | 0.41..0.75 [^2] | 0.19..0.23 [^3] | 0.88..0.96 [^4] |
| current while reading, VDD (uA) | 387 [^2] | 292 [^3] | 516 [^4] |
| current while reading, VCC (uA) | 142 [^2] | 43 [^3] | 191 [^4] |
| idle (CS low, CLK running), VDD (uA) | 38.49 [^2] | 32.74 [^3] | 45.45 [^4] |
| idle (CS low, CLK running), VCC (uA) | 0.00 [^2] | 0.02 [^3] | 0.00 [^4] |

## Read from the pins after flat extraction

| figure | typ | slow | fast |
|---|---|---|---|
| minimum period (ps) | not measured [^5] | not measured [^5] | not measured [^5] |
| clock-to-DOUT rise (ps) | 1523 [^6] | not measured [^7] | not measured [^7] |
| clock-to-DOUT fall (ps) | 1601 [^6] | not measured [^7] | not measured [^7] |
| energy per read, VDD (pJ) | 2.13..2.20 [^6] | not measured [^7] | not measured [^7] |
| energy per read, VCC (pJ) | 0.37..0.75 [^6] | not measured [^7] | not measured [^7] |

## Against the kit's SRAM macros

IHP's single-port SRAM macros (RAM: write port, BIST) nearest in words and bits, read from the kit when this page was written: size from the LEF, the rest from the typ Liberty (1.20 V, 25 C; CLK -> DOUT at the table's sharpest CLK edge and the load nearest 10 fF, setup / hold at the sharpest edges, energy of a read's CLK edge).

| kit macro | words x bits | size um | area um2 | um2 per bit | this macro's area / kit's | clock-to-DOUT rise / fall ns | A setup / hold ns | energy per read pJ |
|---|---|---|---|---|---|---|---|---|
| RM_IHPSG13_1P_256x8_c3_bm_bist [^8] | 256 x 8 | 236.8 x 74.1 | 17,547 | 8.57 | 0.17 | 2.976 / 2.911 | -0.331 / 0.525 | 10.21 |
| RM_IHPSG13_1P_256x16_c2_bm_bist [^9] | 256 x 16 | 236.8 x 118.78 | 28,127 | 6.87 | 0.11 | 2.994 / 2.929 | -0.331 / 0.525 | 14.19 |
| RM_IHPSG13_1P_512x8_c3_bm_bist [^10] | 512 x 8 | 236.8 x 110.38 | 26,138 | 6.38 | 0.12 | 2.977 / 2.912 | -0.331 / 0.525 | 12.13 |

[^1]: not measured: rom4x1 has no search of this limit on the CDL in reports/readback.md; its runs from "## Before the replica timer (the fixed-chain timer, commit 3f2bcfa and earlier)" on are of the earlier design and not carried
[^2]: reports/readback.md line 226, "Every corner since the replica timer", commit 5019c0f: the row rom4x1, typ (VDD 1.2 V, VCC 1.2 V, period 4 ns, 5 / 5 words right)
[^3]: reports/readback.md line 229, "Every corner since the replica timer", commit 5019c0f: the row rom4x1, slow (VDD 1.08 V, VCC 1.2 V, period 4 ns, 5 / 5 words right)
[^4]: reports/readback.md line 232, "Every corner since the replica timer", commit 5019c0f: the row rom4x1, fast (VDD 1.32 V, VCC 1.2 V, period 4 ns, 5 / 5 words right)
[^5]: not measured: rom4x1 has no period search after extraction in reports/readback.md
[^6]: reports/readback.md line 76, "Every read after extraction, in mV and in sigma, beside the CDL", commit 1ce8993: the row rom4x1, typ (every word)
[^7]: not measured: rom4x1 has no read-back run after extraction at this corner in reports/readback.md
[^8]: $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_sram/lef/RM_IHPSG13_1P_256x8_c3_bm_bist.lef line 28 (SIZE); $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_sram/lib/RM_IHPSG13_1P_256x8_c3_bm_bist_typ_1p20V_25C.lib (A_DOUT's CLK arc at line 1471, CLK transition 0.0056 ns, load 0.01 pF; A_ADDR setup_rising / hold_rising; A_CLK internal_power when A_MEN & !A_WEN & A_REN)
[^9]: $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_sram/lef/RM_IHPSG13_1P_256x16_c2_bm_bist.lef line 28 (SIZE); $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_sram/lib/RM_IHPSG13_1P_256x16_c2_bm_bist_typ_1p20V_25C.lib (A_DOUT's CLK arc at line 1471, CLK transition 0.0056 ns, load 0.01 pF; A_ADDR setup_rising / hold_rising; A_CLK internal_power when A_MEN & !A_WEN & A_REN)
[^10]: $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_sram/lef/RM_IHPSG13_1P_512x8_c3_bm_bist.lef line 28 (SIZE); $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_sram/lib/RM_IHPSG13_1P_512x8_c3_bm_bist_typ_1p20V_25C.lib (A_DOUT's CLK arc at line 1477, CLK transition 0.0056 ns, load 0.01 pF; A_ADDR setup_rising / hold_rising; A_CLK internal_power when A_MEN & !A_WEN & A_REN)
