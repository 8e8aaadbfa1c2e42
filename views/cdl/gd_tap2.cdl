* gd_tap2: half-row tap, substrate and NWell ties, Metal4 supply straps; the wordline passes through.
.SUBCKT gd_tap2 WL VDD VSS
*.PININFO WL:B VDD:B VSS:B
.ENDS
