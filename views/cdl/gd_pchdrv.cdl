* gd_pchdrv: the bitline precharge driver in the precharge row's slot of the driver column.
* PCHB = !PCHB_N through three inverters of 1, 4 and 16 fingers (the last one 8 in each half
* row), onto the PCHB line of 70 gd_precharge cells (about 100 fF). SE0, SE1 and VG (the
* driver column's Metal4 lines) pass from edge to edge.
.SUBCKT gd_pchdrv PCHB_N PCHB SE0 SE1 VG VDD VSS
*.PININFO PCHB_N:I PCHB:O SE0:B SE1:B VG:B VDD:B VSS:B
MAN P1 PCHB_N VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MAP P1 PCHB_N VDD VDD sg13_lv_pmos w=0.9u l=0.13u ng=1 m=1
MBN_0 P2 P1 VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MBP_0 P2 P1 VDD VDD sg13_lv_pmos w=0.9u l=0.13u ng=1 m=1
MBN_1 P2 P1 VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MBP_1 P2 P1 VDD VDD sg13_lv_pmos w=0.9u l=0.13u ng=1 m=1
MBN_2 P2 P1 VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MBP_2 P2 P1 VDD VDD sg13_lv_pmos w=0.9u l=0.13u ng=1 m=1
MBN_3 P2 P1 VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MBP_3 P2 P1 VDD VDD sg13_lv_pmos w=0.9u l=0.13u ng=1 m=1
MCN_0 PCHB P2 VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MCP_0 PCHB P2 VDD VDD sg13_lv_pmos w=0.9u l=0.13u ng=1 m=1
MCN_1 PCHB P2 VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MCP_1 PCHB P2 VDD VDD sg13_lv_pmos w=0.9u l=0.13u ng=1 m=1
MCN_2 PCHB P2 VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MCP_2 PCHB P2 VDD VDD sg13_lv_pmos w=0.9u l=0.13u ng=1 m=1
MCN_3 PCHB P2 VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MCP_3 PCHB P2 VDD VDD sg13_lv_pmos w=0.9u l=0.13u ng=1 m=1
MCN_4 PCHB P2 VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MCP_4 PCHB P2 VDD VDD sg13_lv_pmos w=0.9u l=0.13u ng=1 m=1
MCN_5 PCHB P2 VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MCP_5 PCHB P2 VDD VDD sg13_lv_pmos w=0.9u l=0.13u ng=1 m=1
MCN_6 PCHB P2 VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MCP_6 PCHB P2 VDD VDD sg13_lv_pmos w=0.9u l=0.13u ng=1 m=1
MCN_7 PCHB P2 VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MCP_7 PCHB P2 VDD VDD sg13_lv_pmos w=0.9u l=0.13u ng=1 m=1
MCN_8 PCHB P2 VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MCP_8 PCHB P2 VDD VDD sg13_lv_pmos w=0.9u l=0.13u ng=1 m=1
MCN_9 PCHB P2 VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MCP_9 PCHB P2 VDD VDD sg13_lv_pmos w=0.9u l=0.13u ng=1 m=1
MCN_10 PCHB P2 VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MCP_10 PCHB P2 VDD VDD sg13_lv_pmos w=0.9u l=0.13u ng=1 m=1
MCN_11 PCHB P2 VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MCP_11 PCHB P2 VDD VDD sg13_lv_pmos w=0.9u l=0.13u ng=1 m=1
MCN_12 PCHB P2 VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MCP_12 PCHB P2 VDD VDD sg13_lv_pmos w=0.9u l=0.13u ng=1 m=1
MCN_13 PCHB P2 VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MCP_13 PCHB P2 VDD VDD sg13_lv_pmos w=0.9u l=0.13u ng=1 m=1
MCN_14 PCHB P2 VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MCP_14 PCHB P2 VDD VDD sg13_lv_pmos w=0.9u l=0.13u ng=1 m=1
MCN_15 PCHB P2 VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MCP_15 PCHB P2 VDD VDD sg13_lv_pmos w=0.9u l=0.13u ng=1 m=1
.ENDS
