# rom16x4: ROM, 16 words x 4 bits

Content `tests/cases/rom16x4.hex`, configuration `tests/cases/rom16x4.yaml`. Written by guidedot.views.datasheet; every figure names its source (a source column or a footnote).

![layout](rom16x4.png)

## Size, grid and metals

| figure | value | source |
|---|---|---|
| size W x H | 58.56 x 71.82 um | the footprint, its PR boundary (guidedot.rom.plan.geometry) |
| block (LEF SIZE) W x H | 59.52 x 72.24 um = 4,300 um2 | rom16x4.lef: every drawn shape, rounded out to the routing pitch |
| area | 4,206 um2 | W x H |
| area per bit | 65.72 um2 | area / (16 x 4) |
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
| A setup (ps) | 66 [^1] | not measured [^2] | not measured [^2] |
| A hold (ps) | not measured [^3] | not measured [^3] | not measured [^3] |
| CS setup (ps) | not measured [^3] | not measured [^3] | not measured [^3] |
| CS hold (ps) | not measured [^3] | not measured [^3] | not measured [^3] |
| minimum period (ps) | 1856 [^4] | not measured [^2] | not measured [^2] |
| clock-to-DOUT rise (ps) | 1206..1269 [^5] | 1930..2022 [^6] | 813..848 [^7] |
| clock-to-DOUT fall (ps) | 1253..1314 [^5] | 2009..2143 [^6] | 843..888 [^7] |
| margin at SAE (mV) | +247..+363 [^5] | +212..+328 [^6] | +286..+411 [^7] |
| energy per read, VDD (pJ) | 2.04..2.35 [^5] | 1.40..1.65 [^6] | 2.94..3.34 [^7] |
| energy per read, VCC (pJ) | 0.79..1.50 [^5] | 0.36..0.54 [^6] | 1.72..2.07 [^7] |
| current while reading, VDD (uA) | 447 [^5] | 345 [^6] | 582 [^7] |
| current while reading, VCC (uA) | 301 [^5] | 99 [^6] | 405 [^7] |
| idle (CS low, CLK running), VDD (uA) | 44.20 [^5] | 37.77 [^6] | 51.94 [^7] |
| idle (CS low, CLK running), VCC (uA) | 0.10 [^5] | 0.13 [^6] | 0.36 [^7] |

## Read from the pins after flat extraction

| figure | typ | slow | fast |
|---|---|---|---|
| minimum period (ps) | 2750 [^8] | 4425 [^9] | not measured [^10] |
| clock-to-DOUT rise (ps) | 1555..1651 [^11] | 2534..2686 [^12] | not measured [^13] |
| clock-to-DOUT fall (ps) | 1618..1705 [^11] | 2639..2796 [^12] | not measured [^13] |
| energy per read, VDD (pJ) | 2.54..2.90 [^11] | 2.00..2.29 [^12] | not measured [^13] |
| energy per read, VCC (pJ) | 0.69..1.65 [^11] | 0.49..0.72 [^12] | not measured [^13] |

## Against the kit's SRAM macros

IHP's single-port SRAM macros (RAM: write port, BIST) nearest in words and bits, read from the kit when this page was written: size from the LEF, the rest from the typ Liberty (1.20 V, 25 C; CLK -> DOUT at the table's sharpest CLK edge and the load nearest 10 fF, setup / hold at the sharpest edges, energy of a read's CLK edge).

| kit macro | words x bits | size um | area um2 | um2 per bit | this macro's area / kit's | clock-to-DOUT rise / fall ns | A setup / hold ns | energy per read pJ |
|---|---|---|---|---|---|---|---|---|
| RM_IHPSG13_1P_256x8_c3_bm_bist [^14] | 256 x 8 | 236.8 x 74.1 | 17,547 | 8.57 | 0.24 | 2.976 / 2.911 | -0.331 / 0.525 | 10.21 |
| RM_IHPSG13_1P_256x16_c2_bm_bist [^15] | 256 x 16 | 236.8 x 118.78 | 28,127 | 6.87 | 0.15 | 2.994 / 2.929 | -0.331 / 0.525 | 14.19 |
| RM_IHPSG13_1P_512x8_c3_bm_bist [^16] | 512 x 8 | 236.8 x 110.38 | 26,138 | 6.38 | 0.16 | 2.977 / 2.912 | -0.331 / 0.525 | 12.13 |

[^1]: reports/readback.md line 299, "rom16x4 typ, the limits searched since the replica timer", commit 5019c0f (with uncommitted changes: the macro's wiring of TBL, reports and docs; no circuit): the row rom16x4, typ (setup search, VDD 1.2 V, VCC 1.2 V)
[^2]: not measured: rom16x4 has no search of this limit on the CDL at this corner in reports/readback.md; its runs from "## Before the replica timer (the fixed-chain timer, commit 3f2bcfa and earlier)" on are of the earlier design and not carried
[^3]: not measured: rom16x4 has no search of this limit on the CDL in reports/readback.md; its runs from "## Before the replica timer (the fixed-chain timer, commit 3f2bcfa and earlier)" on are of the earlier design and not carried
[^4]: reports/readback.md line 297, "rom16x4 typ, the limits searched since the replica timer", commit 5019c0f: the row rom16x4, typ (period search, VDD 1.2 V, VCC 1.2 V)
[^5]: reports/readback.md line 217, "Every corner since the replica timer", commit 5019c0f: the row rom16x4, typ (VDD 1.2 V, VCC 1.2 V, period 4 ns, 17 / 17 words right)
[^6]: reports/readback.md line 220, "Every corner since the replica timer", commit 5019c0f: the row rom16x4, slow (VDD 1.08 V, VCC 1.2 V, period 4 ns, 17 / 17 words right)
[^7]: reports/readback.md line 223, "Every corner since the replica timer", commit 5019c0f: the row rom16x4, fast (VDD 1.32 V, VCC 1.2 V, period 4 ns, 17 / 17 words right)
[^8]: reports/readback.md line 100, "The shortest period after extraction, and why a read was lost at slow with 4 ns", commit 842b716: the row rom16x4, typ (runs 1500 fails, 4000 ok, 2750 ok, 2125, 2438, 2594, 2672 fail)
[^9]: reports/readback.md line 101, "The shortest period after extraction, and why a read was lost at slow with 4 ns", commit 8b34ca1: the row rom16x4, slow (runs 2400 fails, 6000 ok, 4200 fails, 5100 ok, 4650 ok, 4425 ok, 4312 fails)
[^10]: not measured: rom16x4 has no period search after extraction at this corner in reports/readback.md
[^11]: reports/readback.md line 77, "Every read after extraction, in mV and in sigma, beside the CDL", the row names no commit (the paragraph above its table, line 61, names its runs'): the row rom16x4, typ (every word)
[^12]: reports/readback.md line 78, "Every read after extraction, in mV and in sigma, beside the CDL", the row names no commit (the paragraph above its table, line 61, names its runs'): the row rom16x4, slow (every word)
[^13]: not measured: rom16x4 has no read-back run after extraction at this corner in reports/readback.md
[^14]: $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_sram/lef/RM_IHPSG13_1P_256x8_c3_bm_bist.lef line 28 (SIZE); $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_sram/lib/RM_IHPSG13_1P_256x8_c3_bm_bist_typ_1p20V_25C.lib (A_DOUT's CLK arc at line 1471, CLK transition 0.0056 ns, load 0.01 pF; A_ADDR setup_rising / hold_rising; A_CLK internal_power when A_MEN & !A_WEN & A_REN)
[^15]: $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_sram/lef/RM_IHPSG13_1P_256x16_c2_bm_bist.lef line 28 (SIZE); $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_sram/lib/RM_IHPSG13_1P_256x16_c2_bm_bist_typ_1p20V_25C.lib (A_DOUT's CLK arc at line 1471, CLK transition 0.0056 ns, load 0.01 pF; A_ADDR setup_rising / hold_rising; A_CLK internal_power when A_MEN & !A_WEN & A_REN)
[^16]: $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_sram/lef/RM_IHPSG13_1P_512x8_c3_bm_bist.lef line 28 (SIZE); $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_sram/lib/RM_IHPSG13_1P_512x8_c3_bm_bist_typ_1p20V_25C.lib (A_DOUT's CLK arc at line 1477, CLK transition 0.0056 ns, load 0.01 pF; A_ADDR setup_rising / hold_rising; A_CLK internal_power when A_MEN & !A_WEN & A_REN)
