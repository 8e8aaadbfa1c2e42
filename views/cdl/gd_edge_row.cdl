* gd_edge_row: row end cap, rails and ties only.
.SUBCKT gd_edge_row VDD VSS
*.PININFO VDD:B VSS:B
.ENDS
