* gd_tap: substrate and NWell ties, Metal4 supply straps; the wordline passes through.
.SUBCKT gd_tap WL VDD VSS
*.PININFO WL:B VDD:B VSS:B
.ENDS
