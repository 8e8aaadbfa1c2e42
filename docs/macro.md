# ROM macro floorplan (study; the macro is not built yet)

Bounding-box areas of a 64 x 16 macro (4:1 column mux: 16 wordlines, 64 bit columns) for three
floorplans, from the sizes of the cells that exist (docs/slice_grid.md) and of two bit cells drawn
to their own height on the branch `wip/short-bits` (gd_rombit2 0.96 x 3.78, gd_rombit4 0.96 x 1.89,
both kit DRC clean and LVS matched alone and in mirrored 4 x 4 patches). k is the number of
wordlines one decoder row (7.56 um, one ME slice) serves: the ME dot selects the group and k
access-window lines (SE of gd_wldrvclk, one per value of the low row-address bits) pick the
wordline inside it, one clocked driver per wordline side by side in the decoder row.

| | k = 1 (today's grid) | k = 2 | k = 4 |
|---|---|---|---|
| bit cell | 0.96 x 7.56 | 0.96 x 3.78 | 0.96 x 1.89 |
| decoder rows x ME slice | 16 x gd_menand4_n1 (A5..A2) | 8 x gd_menand3 (A5..A3) | 4 x gd_menand2 (A5, A4) |
| decoder row width (slice + k x gd_wldrvclk_1 8.64) | 45.12 | 48.00 | 59.52 |
| array (69 slices with taps and edges x rows + column ends) | 66.24 x 128.52 | 66.24 x 68.04 | 66.24 x 37.80 |
| column periphery (precharge 7.56, mux 7.56, sense amp 15.12, latch 15.12) | 66.24 x 45.36 | same | same |
| bounding box (decoder + array) x (array + periphery), um | 111.4 x 173.9 | 114.2 x 113.4 | 125.8 x 83.2 |
| area, um2, without bias rows and control | 19,360 | 12,950 | 10,460 |

For comparison: RM_IHPSG13_1P_64x16 (IHP's single-port SRAM of this size) is 15,240 um2; the goal
set for the ROM is 7,500 um2 (reports/unmet.md). Observations that decide the next step:

- k = 1 cannot meet the SRAM's area; k = 2 and k = 4 both can, before control and bias rows
  (gd_febias 6.72, gd_clamp 19.2, gd_vgref 19.2 wide, one 7.56 row per bank).
- k = 4 needs a bit cell 1.89 um tall, half a CoreSite: every other leaf cell, and the LEF check of
  every cell, sits on the CoreSite grid. k = 2 keeps the bits on it.
- With k = 4 the ME slice decodes only two address bits; the chip select can be a third ME input.
- The column periphery (30 um of sense amp and latch under 66 um of bits) is then the largest
  block: 7,500 um2 needs a shorter sense amp / latch pair or an 8:1 mux.
- Access time of k = 2 against k = 4 is not measured yet (the SE predecode stage and the shorter
  ME NAND trade against each other); it decides between them together with the area.
