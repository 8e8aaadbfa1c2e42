# Bitline discharge of a half-row bit column

`python -m guidedot.bench.half_column`: kpex 2.5D (CC) of a column of 16 wordlines on gd_precharge, 3 columns wide, every bit programmed but the left neighbour's in the read row; ngspice at typ (mos_tt, 25 C, VDD 1.2 V). PCHB rises, then WL15 (the top row) at 1.0 ns (50 %); delays from WL 50 % to the bitline 100 mV below VDD and at VDD / 2 (PCHB's edge lifts the bitlines over VDD first). half: gd_rombit2 pairs (R0 / MX); full: gd_rombit rows; blank: the selected bit without its via.

| column | selected bit | column height um | BL at WL V | BL +100 ps V | BL +200 ps V | BL end V | neighbour (0) BL min V | WL -> BL VDD - 100 mV ps | WL -> BL 50 % ps |
|---|---|---|---|---|---|---|---|---|---|
| half | via | 60.48 | 1.335 | 0.533 | 0.046 | 0.000 | 1.167 | 39 | 92 |
| full | via | 120.96 | 1.315 | 0.646 | 0.115 | 0.000 | 1.075 | 41 | 107 |
| half | blank | 60.48 | 1.331 | 1.245 | 1.186 | 1.180 | 1.310 | - | - |
