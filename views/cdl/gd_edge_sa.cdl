* gd_edge_sa: end / filler of a sense-amp or latch row (two rows): rails and ties only.
.SUBCKT gd_edge_sa VDD VSS
*.PININFO VDD:B VSS:B
.ENDS
