# Address / chip-select register gd_areg after extraction

A positive-edge master-slave D flip-flop of our own (guidedot/cells/areg.py, views/cdl/gd_areg.cdl):
local clock pair CLK -> CKB -> CKI, input inverter D -> DB, transmission-gate master (open while
CLK is low) and slave (open while CLK is high), each closed by a clocked inverter (static), and two
output stages for an address line: S1 -> QI -> Q and S2 -> QBI -> QB, a one-finger predriver
(0.74 / 1.24 um) and a six-finger inverter (6 x 0.74 / 6 x 1.24 um). Latch and clock devices are
0.42 / 0.52 um.

7.68 x 7.56 um (58.1 um2), the rails of every row cell. Lower half row: the output stage in one
diffusion; upper half row (a flipped standard-cell row): master | clock pair | slave. Metal1 and
Metal2 only. Pins (Metal2, LEF views/lef/gd_areg.lef): D at x 2.88 / y 6.44, CLK 2.88 / 5.00
(also on the Metal1 track y 5.04), Q 2.88 / 0.80, QB 4.80 / 0.80; each 0.26 x 0.56 or more on a
Metal2 track.

Sign-off: kit DRC clean and LVS matched alone (tests 02 / 03), DRC clean beside sg13g2_stdcell
cells on both edges in both orientations and in rows with gd_nand4_cmos, gd_wldrv_1,
gd_wldrvclk_1, gd_tap, gd_edge_row, one copy mirrored (test 07); no kit cell on Activ / GatPoly /
Metal1 (test 04); LEF pins on tracks, read by OpenROAD (test 40).

## Bench

`make areg` (`python -m guidedot.bench.areg`, deck sim/areg.sp), kpex 2.5D netlist. The clocked
sequence captures 0, 0, 1, 1, 0, 1 with D changing three times while CLK is high (held over the
falling edge) and twice while it is low: Q and QB right before every edge at all three corners.
Retention: with the clock stopped for 10 ms (D at the other level) the slave holds 1 and 0 with
CLK low and the master holds 0 and 1 with CLK high, at all three corners. Setup / hold:
bisection of the D edge (50 % to CLK 50 %), pass = Q crosses 50 % within 1.1 x the settled
clock-to-Q and is at the captured level before the falling edge.

| | typ (1.20 V, 25 C) | slow (1.08 V, 125 C) | fast (1.32 V, -40 C) |
|---|---|---|---|
| clock-to-Q, Q rising / falling (ps) | 410 / 389 | 643 / 618 | 272 / 262 |
| clock-to-QB, QB rising / falling (ps) | 463 / 466 | 738 / 735 | 311 / 307 |
| Q 10-90 % rise / fall (ps) | 137 / 122 | 210 / 191 | 95 / 86 |
| QB 10-90 % rise / fall (ps) | 126 / 118 | 192 / 185 | 87 / 82 |
| setup, capturing 0 / 1 (ps) | 34 / 68 | 52 / 116 | 19 / 43 |
| hold, capturing 0 / 1 (ps) | -37 / 11 | -61 / 22 | -27 / 9 |
| CLK pin capacitance, rise / fall (fF) | 2.52 / 2.53 | 2.43 / 2.44 | 2.62 / 2.64 |
| D pin capacitance, rise / fall (fF) | 2.49 / 2.47 | 2.37 / 2.38 | 2.60 / 2.59 |
| leakage, mean / max of 4 states (nW) | 2.91 / 4.82 | 7.53 / 9.54 | 3.88 / 5.85 |

kpex netlist (build/pex/gd_areg.spice), Q and QB 100 fF each, CLK and D ramps 50 ps (0-100 %),
clock period 2.4 ns. Edge target (Q / QB 10-90 % into 100 fF under 150 ps at typ): met, 137 ps
the slowest. QB follows Q by about 55 ps (typ): its path has one inverter more (S1 -> S2).

Damaged copies (test 07): the slave's feedback cut fails kit LVS (layout) and the retention bench
(kpex netlist: the slave loses 1 and 0 within 10 ms at typ; it still holds for 20 us at slow, so
the phases are milliseconds long); D and CLK swapped fails the sequence; three of six driver
fingers removed fails the 150 ps edge check.
