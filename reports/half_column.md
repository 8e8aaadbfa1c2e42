# Bitline discharge of a half-row bit column

`python -m guidedot.bench.half_column`: kpex 2.5D (CC) of a column of 16 wordlines on gd_precharge, 3 columns wide, every bit programmed but the left neighbour's in the read row; ngspice at typ (mos_tt, 25 C, VDD 1.2 V). PCHB rises, then WL15 (the top row) at 1.0 ns (50 %); delays from WL 50 % to the bitline 100 mV below VDD and at VDD / 2 (PCHB's edge lifts the bitlines over VDD first). half: gd_rombit2 pairs (R0 / MX); full: gd_rombit rows; blank: the selected bit without its via.

| column | selected bit | column height um | BL at WL V | BL +100 ps V | BL +200 ps V | BL end V | neighbour (0) BL min V | WL -> BL VDD - 100 mV ps | WL -> BL 50 % ps |
|---|---|---|---|---|---|---|---|---|---|
| half | via | 60.48 | 1.341 | 0.518 | 0.040 | 0.000 | 1.141 | 39 | 90 |
| full | via | 120.96 | 1.323 | 0.623 | 0.094 | 0.000 | 1.033 | 41 | 103 |
| half | blank | 60.48 | 1.337 | 1.241 | 1.175 | 1.169 | 1.298 | - | - |

The stack is extracted flat (guidedot/signoff/pexwrap.py: kpex on the tiled hierarchy left each
leaf's own wiring without capacitance). The same bench on the hierarchical extraction (commit
36a8fc2), kept for comparison: the bitlines now fall a little faster and a 0 neighbour dips 26..42 mV
further.

| column | selected bit | column height um | BL at WL V | BL +100 ps V | BL +200 ps V | BL end V | neighbour (0) BL min V | WL -> BL VDD - 100 mV ps | WL -> BL 50 % ps |
|---|---|---|---|---|---|---|---|---|---|
| half | via | 60.48 | 1.335 | 0.533 | 0.046 | 0.000 | 1.167 | 39 | 92 |
| full | via | 120.96 | 1.315 | 0.646 | 0.115 | 0.000 | 1.075 | 41 | 107 |
| half | blank | 60.48 | 1.331 | 1.245 | 1.186 | 1.180 | 1.310 | - | - |
