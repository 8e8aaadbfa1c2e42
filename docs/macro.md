# The ROM macro

`make macro CONFIG=...` (or `guidedot-rom CONFIG.yaml` inside the venv) writes
`build/macro/<name>/<name>.gds` (top cell `<name>`), `<name>.cdl` (written from the circuit: plan,
content and the leaf CDLs, never from the layout) and `build.log`. Code: `guidedot/rom/plan.py`
(address bits, decoder rows, column groups), `macro.py` (floorplan, leaf placement with the net of
every pin, the drawn wiring), `netlist.py` (the CDL), `readback.py` (content from the GDS's vias),
`wiring.py` (wire and via-stack primitives). Checks: `tests/test_12_macro.py`.

## Interface

| pin | layer, place | what |
|---|---|---|
| CLK | Metal4, bottom edge | one rising edge per read; the read is self-timed (gd_timer), so it does not depend on the duty cycle (CLK high >= 175 ps typ, 284 ps slow) |
| CS | Metal4, bottom edge | registered on CLK; low: no read, DOUT holds, the decoder bias and its reference current are off. The bias wakes with the edge that registers CS high, too late for that edge's read: CS must be high at the edge before the first read (a wake-up edge; reports/readback.md) |
| A0 .. A[n-1] | Metal4, bottom edge | registered on CLK; n = 2 + ceil(log2(words / 4)) (64 words: 6) |
| DOUT0 .. DOUT[w-1] | Metal2, bottom edge under each output latch | 1.2 V CMOS, held until the next read |
| VDD, VSS | Metal4 straps over the tap columns (and every Metal1 rail) | 1.2 V core supply |
| VCC | TopMetal1 strap over the decoder's bipolar section | the read-path (npn13G2 collector) supply, its own pin; 1.08..1.32 V (nominal x (1 + tolerance) < 1.35 V: BVceo 1.4 V min) |

No analog pin: the followers' sink bias comes from gd_iref (a kit rppd resistor from VDD, switched
by EN) into gd_febias; the clamp level VCL from gd_clamp and the restorers' gate bias VG from
gd_vgref, all inside. Addresses beyond `words` read 0 (no row selected, the bitlines stay high).

## Circuit and choices

- Address: A1 A0 pick the column of a 4:1 mux group (gd_colsel: SELB0..3 active low); A2 picks the
  wordline of a decoder row (two per row: SE0 / SE1 = WIN & !A2 / WIN & A2 from gd_rowctl onto the
  driver column's Metal4 spines); A[n-1:3] select the decoder row: its ME slice's inputs are
  tapped by one Via3 each to the true or complement line of the address bit (vertical Metal4 over
  the slices' CMOS section), so the dot falls only for that row's address (the multi-emitter
  OR-dot of "MULTI-EMITTER BiCMOS Logic circuit family", section BENEFITS OF THE MULTI-EMITTER
  APPROACH). A slice has at least two inputs: an input no address bit needs is tapped to a line on VDD (16 words: one address bit; 4 and 8 words: none).
- Registers: gd_areg (positive-edge master-slave, static, Q and QB buffered for ~100 fF);
  reports/areg.md.
- Decoder rows: gd_menand2/3 (64 words: gd_menand3, A5..A3) with a pair of half-row clocked
  wordline drivers gd_wldrvclkh_0 / _1 (reports/wldrv_clkh.md) and gd_wlpass (2.88 um, the
  wordlines to the bits, so the driver column is as wide as the control cells under it).
- Bias: gd_vgref and gd_clamp in the two rows under the slices (bipolar sections stack on
  bipolar sections), gd_febias and gd_iref in the register rows; VB rises on a Metal4 strap with a
  Via4 on each VB rail, VCL on the slices' edge-to-edge Metal4 spine, VG on Metal5 to the driver
  column's VG strap, VCC on a TopMetal1 strap with a TopVia1 on each 0.62 um VCC rail. None of them
  touches a VDD or VSS rail.
- Bias decoupling: none placed. gd_decap_vg / gd_decap_vcl (4 columns each, a thin-oxide PMOS
  capacitor, 71 / 62 fF at typ, at least 60 / 50 fF over the swing at every corner, `python -m
  guidedot.bench.decap`) were placed in the fill slots right of gd_vgref and gd_clamp (3 + 3 in
  the 64x16): they narrowed VG's and VCL's swing but made the 64x16's worst margin at SAE 35..100
  mV worse and its slowest rising DOUT up to 125 ps later (reports/readback.md, "Bias nodes").
- Read timing (gd_timer, guidedot/cells/ctrl.py): CLK -> WIN (the wordlines open) from the RUN
  latch; the sense instant follows the array: the dummy group's fourth bitline (RBL3, the
  timer's TBL) holds a programmed bit on every data wordline, so whichever wordline opens
  discharges it as it discharges a data bitline, and SAE fires three stages after it falls
  through the timer's trip gate (SAEF = NAND(A5, CSQ, TBL), its PMOS in 2 / 2 / 3 fingers;
  gd_saedrv's SAEB = NAND(window, SAEF), four fingers, and its 16-finger inverter). The signal at SAE is then set by the
  array, not by a fixed chain: about the same at every size and corner (reports/readback.md).
  After SAEF three skewed stages (0.20 um long devices): the wordlines close at the first, SAE
  ends at the second, the third resets RUN, so the precharge returns after SAE has fallen. A
  fallback chain (five stages of 0.58 um devices) stands in for the replica when no wordline
  opens (an address beyond the words), later than the replica of the largest macro at every
  corner (guidedot.bench.ctrl, read e); its last stage is a NAND with RUN, so RUN's end resets
  it at once; with CSQ low the read ends at once. Between reads two PMOS in the timer gated by
  RUN pull TBL up, so the replica is back above the trip point about 30 ps after RUN ends and
  the next read can start (reports/read_speed.md, "The period's reset traced"). The reference row's wordline (gd_rowctl: a weak
  NMOS, then 2 fingers) opens after the bitline precharge is off.
- Column side: gd_precharge per bitline, gd_colmux4p per group (PMOS pass gates, data-line
  precharge), gd_senseamp and gd_outlatch per output bit, joined by abutment (Metal5 spines, SAE
  and REF on Metal3 edge to edge). The reference: a dummy group left of the data (gd_colmux4p_ref
  joins three of its bitlines onto REF at every read, the fourth off), a reference pair of half
  rows under the data (its lower row, RWL = WIN through two inverters, holds one programmed bit
  in the dummy group; its upper row is blank, its wordline on VSS) and the REF load in gd_sa_ref
  (one PMOS from VDD, gate on VSS, 0.25 um long). REF is precharged with the data lines; at every
  read the reference bit pulls it down against the load to the level the two set (CDL, typ:
  0.90 V when SAE fires; reports/readback.md), where it stays: below a stored-0 data line and
  above a stored-1 one, which its bit pulls towards |Vtp| (0.45 V) through the PMOS mux; the
  load also holds REF against the kickback of every amp on it. With SAE from the replica bitline
  every read of rom4x1, rom16x4 and the 64x16's covering reads has +196..+427 mV at the SAE
  instant at typ, slow and fast, at least 8.1 sigma of the combined offset (sense amp Monte
  Carlo 23.6 mV, REF 4.8..6.4 mV; reports/readback.md). The fourth bitline of the dummy group
  is the replica (TBL): a programmed bit on every data wordline, down through gd_sa_ref to the
  timer. reports/readback.md keeps the reference schemes that did not read.
- Bitline shield: in every half-row bit (gd_rombit2_via / _blank) the column's other Metal2
  track carries a supply line between each two bitlines (VSS under the VSS rail, VDD under the
  VDD rail, each tied by a Via1; broken around the wordline's Metal2 pad on the same track). In
  the flat extraction of a 16-wordline macro a bitline's side-wall coupling to each neighbour
  falls from 2.0 to 0.6-0.7 fF and its whole capacitance rises from 11.8 to 16.6 fF: a stored 0
  between two bitlines that discharge in the same read (the adverse pattern) kept +99 mV at the
  SAE instant without the shield and keeps +247 mV with it (rom64x4_adverse, typ;
  reports/readback.md, "After extraction"). The CDL holds no wiring, so no CDL run shows either.
- Supplies: every row's Metal1 rails run edge to edge across the macro; Metal4 straps over the tap
  columns (gd_tap2 in the bit rows, gd_tap in the precharge row, drawn through the rows below)
  join them.

## Floorplan

Rows on the slice grid (7.56 um) from the bottom; x < X_A is the decoder column, x >= X_A the
array and its column periphery:

| rows | decoder column | array / periphery |
|---|---|---|
| top (3.78) | gd_corner, gd_edge_dec over the bipolar section | gd_edge_col per bitline, gd_corner |
| data pairs (7.56 each) | gd_edge_row, ME slice, gd_wldrvclkh_0 / _1 (mirrored), gd_wlpass | half-row bits, R0 below and mirrored above, gd_tap2 after every 4 groups, gd_edge_row2 |
| reference pair | gd_edge_row, gd_vgref, gd_fill_dec, gd_rowctl | reference row (RWL) and a blank row |
| precharge | gd_edge_row, gd_clamp, gd_fill_dec, gd_pchdrv | gd_precharge, gd_tap |
| column mux | fillers, gd_fill_dec (under gd_clamp's diode), gd_colsel | gd_colmux4p_ref, gd_colmux4p, gd_colfill7 |
| sense amps (15.12) | fillers, gd_timer, gd_saedrv | gd_sa_ref, gd_senseamp, gd_colfill |
| output latches (15.12) | gd_areg x (n + 1), gd_iref, gd_febias | gd_edge_sa, gd_outlatch |

What abutment does not join is drawn by `macro.wire`: the register inputs from their pins, the
clock, the register outputs (up on Metal4, across on Metal3 in jogs over the timer's rows, up to
their lines or pins), the timer's outputs to the row drivers (through the gd_fill_dec channel
beside the bias cells), EN, IREF, the bias straps and VCC, and the supply straps.

## Two floorplans compared (before fixing one)

Access time: address -> wordline 50 % at the far end of a 64-column wordline, on kpex netlists of
the ME slice, bias cells and driver (reports/wldrv_clk.md, reports/wldrv_clkh.md); area: the full
macro at 64x16 by the same floorplan rules.

| | k = 1: one wordline per decoder row | k = 2: two (the macro) |
|---|---|---|
| bit cell | gd_rombit_via / _blank, 0.96 x 7.56 | gd_rombit2_via / _blank, 0.96 x 3.78 |
| decoder row | gd_menand4_n1 (A5..A2) + gd_wldrvclk_1 | gd_menand3 (A5..A3) + gd_wldrvclkh_0 / _1 (SE0 / SE1 by A2) + gd_wlpass |
| address -> WL, typ / slow / fast | 385 / 579 / 292 ps | 372..383 / 559..583 / 283..288 ps |
| SE -> WL, deselect (typ) | 260, 152 ps | 242..258, 152 ps |
| 64x16 macro | 116.16 x 177.66 um = 20,640 um2 (from the cell sizes: 8.64 more decoder width, 16 full rows) | 113.28 x 117.18 um = 13,274 um2 (built, signed off) |

k = 2 is as fast (the smaller slice's lighter dot makes up for the second restorer on it) and 36 %
smaller, and keeps every cell on the CoreSite grid; k = 4 (bits 1.89 um tall, half a CoreSite,
four drivers per row) was not built: its bits leave the CoreSite grid every other cell relies on.

## Area (64x16)

| part | um2 | share |
|---|---|---|
| bit array: 1024 bits, dummy group, reference pair, taps, edges (70.08 x 71.82) | 5,033 | 38 % |
| column periphery: latches, sense amps, mux, precharge (70.08 x 45.36) | 3,179 | 24 % |
| decoder: ME slices, drivers, column end (43.20 x 64.26) | 2,776 | 21 % |
| bias rows: gd_vgref, gd_clamp, gd_rowctl, gd_pchdrv (43.20 x 15.12) | 653 | 5 % |
| control: registers, timer, column select, SAE driver, reference current (43.20 x 37.80) | 1,633 | 12 % |
| macro | 13,274 | 12.96 um2 per bit |

The bits alone (0.96 x 3.78 each) are 3,716 um2, 28 % of the macro. IHP's RM_IHPSG13_1P_64x16 is
15,240 um2 (14.88 um2 per bit): the macro is 0.87 of it. The goal of 7,500 um2 is not met
(reports/unmet.md): the periphery (30 um of sense amp and latch under the array) and the control
block are what a shorter sense amp / latch pair, an 8:1 mux or a control block beside the
periphery instead of under the decoder would shrink.

| macro | size um | area um2 | leaf cells | block LEF SIZE um (area um2) |
|---|---|---|---|---|
| rom64x16_checker | 113.28 x 117.18 | 13,274 | 1,719 | 114.24 x 117.6 (13,435) |
| rom44x7 (odd: 11 wordlines, the 12th blank) | 75.84 x 102.06 | 7,740 | 755 | 76.8 x 102.48 (7,870) |
| rom16x4 | 58.56 x 71.82 | 4,206 | 326 | 59.52 x 72.24 (4,300) |
| rom4x1 (the smallest the front end accepts) | 47.04 x 64.26 | 3,023 | 209 | 48 x 64.68 (3,105) |

The block LEF (`make macro`, commit 2934c4e; views/macro/) holds every drawn shape: the edge
cells' wells reach 0.24 um past the footprint left and right and the output latch's pad 0.28 um
below it, and the box is rounded out to the routing pitch (0.48 um across, 0.42 um up) so that
the pins, drawn down to its bottom edge, stay on tracks.

## Read figures (CDL, from the pins; reports/readback.md)

The circuit as drawn now: the read path drawn faster (commit 8fcf56b) and the timer's reset out of
the cycle (commit 9bb5074); reports/readback.md, "The reset out of the cycle" (every word of rom16x4
and rom4x1 at each corner with `python -m guidedot.bench.macro_read CONFIG --sweep`, at 9bb5074; the
64x16 from its CI rows at a 3 ns period and its stages at 4 ns; the searches at 9bb5074 and 5190b25):

| figure | typ (1.2 V, 25 C) | slow (1.08 V, 125 C) | fast (1.32 V, -40 C) |
|---|---|---|---|
| clock-to-DOUT, rom16x4 (rise / fall) | 1056..1106 / 1094..1141 ps | 1701..1857 / 1764..1909 ps | 709..741 / 732..762 ps |
| clock-to-DOUT, rom4x1 (rise / fall) | 1008 / 1071..1086 ps | 1633..1655 / 1740..1750 ps | 680 / 720..722 ps |
| clock-to-DOUT, 64x16 covering reads | 1222..1292 ps (rise 1256..1292, fall 1222..1252) | 2052..2121 ps | not run |
| margin at the SAE instant, rom16x4 every word (VCC limits and nominal) | +241..+351 mV | +207..+318 mV | +279..+398 mV (VCC 1.08 and 1.2 V) |
| shortest clock period, rom16x4 / rom4x1 | 1375 / 1344 ps | 2325 / 2175 ps | 919 / 897 ps |
| shortest clock period, 64x16 (address image) / rom44x7 | 1500 / 1431 ps | 2550 ps / not searched | 995 ps / not searched |
| A setup / hold, rom16x4 and rom4x1 | 66 / 5 ps | 106 / -16 ps | 45 / 5 ps |
| CS setup / hold, rom16x4 and rom4x1 | 45 / -16 ps | 66 / -36 ps | 25 / -16 ps |
| A setup / hold and CS setup / hold, 64x16 | 66 / 5 and 45 / -16 ps | not searched | not searched |
| energy per read, rom16x4 (VDD + VCC at 1.2 V) | 2.08..2.39 + 0.79..1.50 pJ | 1.44..1.69 + 0.36..0.54 pJ | 2.97..3.37 + 1.72..2.46 pJ |
| energy per read, 64x16 covering reads (VDD + VCC) | 2.81..3.64 + 4.31..4.34 pJ | not stated at 9bb5074 | not run |

After flat extraction, the 64x16 checkerboard's covering reads on the same circuit (runs at
5190b25, `python -m guidedot.bench.stages tests/cases/rom64x16_checker.yaml --corner C --netlist
pex`): clock-to-DOUT 1751..1764 ps at typ (4 ns) and 2897..2980 ps at slow (6 ns), least margin
stored 0 / stored 1 +213 / +400 and +180 / +361 mV, energy per read VDD + VCC 4.89..5.90 + 5.61..6.20
pJ at typ. rom16x4 at fast with VCC 1.32 V finds no operating point on this circuit (reports/unmet.md).

With the sense instant from the replica bitline as first drawn (commit 5019c0f; `python -m
guidedot.bench.macro_read ... --sweep`, the searches and the CI rows of reports/readback.md):

| figure | typ (1.2 V, 25 C) | slow (1.08 V, 125 C) | fast (1.32 V, -40 C) |
|---|---|---|---|
| clock-to-DOUT, rom16x4 (rise / fall) | 1206..1269 / 1253..1314 ps | 1930..2022 / 2009..2143 ps | 813..848 / 843..888 ps |
| clock-to-DOUT, rom4x1 (rise / fall) | 1159 / 1231..1248 ps | 1863..1887 / 1985..1999 ps | 782..788 / 830..832 ps |
| clock-to-DOUT, 64x16 covering reads (rise / fall) | 1392..1429 / 1372..1396 ps | reports/readback.md | reports/readback.md |
| margin at the SAE instant (every word, VCC limits and nominal) | rom16x4 +247..+363 mV, 10.2 sigma | +212..+328 mV, 8.8 sigma | +286..+411 mV, 11.6 sigma |
| wordline -> SAE (sense time), rom16x4 | 296 ps | 474 ps | 200 ps |
| shortest clock period, rom16x4 | 1856 ps | not searched | not searched |
| A setup, rom16x4 | 66 ps | not searched | not searched |
| energy per read, rom16x4 (VDD + VCC at 1.2 V) | 2.04..2.35 + 0.79..1.50 pJ | 1.40..1.65 + 0.36..0.54 pJ | 2.94..3.34 + 1.72..2.07 pJ |
| energy per read, 64x16 covering reads (VDD + VCC) | 2.75..3.58 + 4.32..4.36 pJ | reports/readback.md | reports/readback.md |

After flat extraction (`python -m guidedot.bench.macro_read CONFIG --netlist pex`, `make
readback-pex`, `make readback-extracted`; klayout-pex 2.5D of the whole macro, nets named by its
LVS; commits 842b716 / 8b792d8 / 8b34ca1; reports/readback.md, "After extraction"):

| figure | typ (1.2 V, 25 C) | slow (1.08 V, 125 C) |
|---|---|---|
| shortest clock period, rom16x4 | 2750 ps | 4425 ps |
| shortest clock period, 64x16 | 3062 ps | 5000 ps |
| the period every extracted run uses (macro_read.PEX_PERIOD) | 4 ns | 6 ns |
| least margin at SAE, stored 0 / stored 1, rom16x4 every word | +249 / +355 mV (10.3 / 14.7 sigma) | +209 / +324 mV (8.7 / 13.5 sigma) |
| least margin at SAE, stored 0 / stored 1, 64x16 covering reads (checkerboard, address, adverse) | +215 / +388 mV (8.8 / 16.0 sigma) | +177 / +354 mV (7.4 / 14.7 sigma) |
| clock-to-DOUT, 64x16 covering reads | 1894..2023 ps | 3051..3295 ps |
| energy per read, 64x16 covering reads (VDD + VCC at 1.2 V) | 4.00..5.78 + 2.48..3.69 pJ | 3.16..4.63 + 1.72..2.80 pJ |

The gate is 6 sigma of the combined offset on each side (guidedot.bench.sense_margin.N_SIGMA):
a read passes when its stored 0s and its stored 1s each clear it. A period shorter than the
searched one loses reads (at slow, 4 ns: the timer is not reset when the next edge comes, as the
replica bitline is still being precharged; the read cycle after extraction is about 4.4 ns).

The same figures with the fixed-chain timer (commit 3f2bcfa), the record the ones above are
compared with (reports/unmet.md: clock-to-DOUT and the shortest period are longer now):

| figure | typ (1.2 V, 25 C) | slow (1.08 V, 125 C) | fast (1.32 V, -40 C) |
|---|---|---|---|
| clock-to-DOUT, rom16x4 (rise / fall) | 1063..1065 / 1139..1147 ps | 1700..1703 / 1818..1834 ps | 712..713 / 763..769 ps |
| clock-to-DOUT, 64x16 (rise / fall) | 1122..1172 / 1148..1156 ps | 1787..1931 / 1831..1844 ps | 749..764 / 768..775 ps |
| shortest clock period, rom4x1 and rom16x4 | 1288 ps | 2100 ps | 881 ps |
| shortest clock period, 64x16 | 1375 ps | 2203 ps | 906 ps |
| A setup / hold, rom4x1 and rom16x4 | 66 / 5 ps | 106 / -16 ps | 45 / 5 ps |
| A setup / hold, 64x16 | 75 / 0 ps | 100 / 0 ps | 50 / 0 ps |
| CS setup / hold, rom4x1 and rom16x4 | 45 / -16 ps | 66 / -36 ps | 25 / -16 ps |
| CS setup / hold, 64x16 | 50 / -25 ps | 75 / -50 ps | 25 / 0 ps |
| energy per read, rom16x4 (VDD + VCC at 1.2 V) | 2.04..2.35 + 0.79..1.06 pJ | 1.41..1.65 + 0.36..0.54 pJ | 2.93..3.32 + 1.72..2.07 pJ |
| energy per read, 64x16 (VDD + VCC at 1.2 V) | 2.54..3.71 + 1.93..3.24 pJ | 1.85..2.81 + 0.80..1.66 pJ | 3.47..4.90 + 4.54..6.30 pJ |
| current while reading, 64x16 (VDD / VCC) | 750..856 / 811 uA | 611..707 / 401 uA | 927..1043 / 1636 uA |
| CS low, CLK running, 64x16 (VDD / VCC) | 85 / 1.5 uA | 73 / 2.3 uA | 98 / 2.6 uA |

Searches: bisection with a fixed count of runs (rom4x1 and rom16x4: resolution 20 ps for setup and
hold, 81 ps for the period; the 64x16, on the address image: 25 ps, 31..62 ps); rom4x1's limits
equal rom16x4's at every point tried (they are the control's); rom44x7 has its period at typ only. Every word
of the four macros reads at each corner with VCC at 1.08, 1.2 and 1.32 V; VCC moves only the
energy from VCC. The first edge after CS rises is a wake-up edge (Interface).

## Times (this machine, 8 cores, one job)

The 64x16 macro builds in 0.7 s (6.5 s with the Python imports); the read-back from its GDS takes
0.05 s; the kit DRC (--no_density, flat) 21 s and the kit LVS (deep) 7 s (through the pin order
wrapper: 6.5 s for the damaged 64x16 copies of tests/test_12_macro.py at e745af9, 5 s for rom4x1). Reading every word from
the pins on the CDL (`make readback`, one ngspice thread): rom16x4 (20 edges of 4 ns) 217..232 s
at typ, slow and fast; rom64x16_checker (68 edges of 3 ns) 1946..2156 s at typ.
