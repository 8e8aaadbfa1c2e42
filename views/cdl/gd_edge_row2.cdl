* gd_edge_row2: half-row end cap, rails and ties only.
.SUBCKT gd_edge_row2 VDD VSS
*.PININFO VDD:B VSS:B
.ENDS
