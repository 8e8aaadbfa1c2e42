* gd_colfill: sense-amp / latch row slice under a tap column: rails, ties, Metal4 supply straps;
* the SAE and REF lines pass through.
.SUBCKT gd_colfill SAE REF VDD VSS
*.PININFO SAE:B REF:B VDD:B VSS:B
.ENDS
