* gd_edge_dec: decoder-column end over a bipolar section: VSS rail, no tie.
.SUBCKT gd_edge_dec VSS
*.PININFO VSS:B
.ENDS
