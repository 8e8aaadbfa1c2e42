* gd_edge_col: column end cap, VSS rail with its tie; the bitline passes to the periphery.
.SUBCKT gd_edge_col BL VSS
*.PININFO BL:B VSS:B
.ENDS
