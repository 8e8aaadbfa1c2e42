# Extraction: flat for tiled stacks and macros, checked before use

kpex 2.5D (klayout-pex 0.6.12, `--mode CC`) as guidedot/signoff/pexwrap.py runs it. A single cell
is extracted as `make pex` does; a tiled stack or a macro is flattened first (`extract(flat=True)`:
every shape in one cell, only the top cell's own labels kept). Every extraction a bench reads is
checked before it is kept (`extraction_problems`): a subcircuit with devices and no capacitor, or a
net with capacitance that reaches no device terminal and no pin, refuses it. A net whose shapes in
kpex's LVS database lie on no wire layer (metal, poly, contact, via) is a well region of a device
(gd_clamp's Schottky: its NWell and isolated PWell) and is not counted as floating.

## The hierarchy against the flat layout

Measured at 716e673 on the macros `make macro` writes (tests/cases/*.yaml), kpex with 2 threads on 2
cores (`extract(gds, cell, cdl, out, log, flat=..., threads=2)` under `taskset -c 6,7`):

| layout | extracted | X lines (devices, and subcircuit instances in a hierarchy) | capacitors | total C fF | check |
|---|---|---|---|---|---|
| rom4x1 | hierarchical (before 206b323) | 636 | 921 | 310.5 | refused: 21 leaf subcircuits without a capacitor, 28 top-level nets on no device |
| rom4x1 | flat | 571 | 1881 | 302.6 | passes (before gd_rowctl's SE spines ran edge to edge: two floating Metal4 stubs, refused) |
| rom16x4 | hierarchical | 753 | 1496 | 536.8 | refused: 21 leaf subcircuits without a capacitor, 25 floating nets |
| rom16x4 | flat | 919 | 3773 | 522.8 | passes |
| gd_abut_lvs (bits, taps, edges) | hierarchical | 37 | 50 | 17.6 | refused (tests/test_11_extraction.py, every CI run) |
| gd_abut_lvs | flat | 12 | 79 | 17.4 | passes; total within 5 % of the hierarchical one |

The totals agree within 3 %: the hierarchy loses no capacitance in sum, it puts it on the wrong
nets (the leaves' wires on nets shared by name at the top, none inside the leaves). The column
benches moved from the hierarchical to the flat stack (reports/column_read.md, half_column.md keep
both tables); the control, driver and safety benches read single cells, which pass the check (all
35 cells with devices, `make pex` at 716e673; gd_vgref only since its VCL spine became a pin).

## kpex time and memory, flat

| macro | bits | 2 threads, 2 cores: wall | max RSS | 8 threads, 8 cores: wall | max RSS |
|---|---|---|---|---|---|
| rom4x1 | 4 | 2 m 31 s | 1.16 GB | 2 m 30 s | 1.16 GB |
| rom16x4 | 64 | 5 m 34 s | 2.29 GB | 5 m 15 s | 2.29 GB |
| rom44x7 | 308 | 12 m 4 s | 4.48 GB | not run | |
| rom64x16_checker | 1024 | 24 m 57 s | 7.98 GB | not run | |

Eight threads on eight cores gave rom4x1 and rom16x4 no gain (1 % and 6 %): kpex's 2.5D engine
runs on one core for most of its time, so 44x7 and the 64x16 were not run again on eight.

Measured with `/usr/bin/time -v` (wall, the largest resident set of the process tree); the 2-core
runs shared the machine with other runs on its other cores, the 8-core ones had it alone. Time grows slower than the bits (4x1 to 64x16: 256x the
bits); memory about with the layout's area. CI extracts no macro: the column stacks (about a
minute each) and gd_abut_lvs both ways (about 20 s each).
