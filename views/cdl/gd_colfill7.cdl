* gd_colfill7: mux row slice under a tap column: rails and ties; the select lines SELB0..3 and
* the DL precharge clock PCHB pass through.
.SUBCKT gd_colfill7 SELB0 SELB1 SELB2 SELB3 PCHB VDD VSS
*.PININFO SELB0:B SELB1:B SELB2:B SELB3:B PCHB:B VDD:B VSS:B
.ENDS
