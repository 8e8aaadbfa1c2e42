* gd_saedrv: the sense-amp enable driver beside the first gd_senseamp. SAEB = NAND(SAEW, SAEF),
* four fingers (S1, two in each half row of the upper row; SAEF, gd_timer's late trip output,
* nearest the output), and SAE = !SAEB, one inverter of 16 fingers (8 in each half row of the
* lower row) onto the sense amps' SAE line (17 amps, about 100 fF). SAEW (the window) and SAEF
* come from gd_timer, abutted at the left edge: the replica bitline reaches SAE in three stages.
.SUBCKT gd_saedrv SAEW SAEF SAE VDD VSS
*.PININFO SAEW:I SAEF:I SAE:O VDD:B VSS:B
MS1N0 S1_1 SAEW VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MS1N1 SAEB SAEF S1_1 VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MS1N2 S1_2 SAEF SAEB VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MS1N3 VSS SAEW S1_2 VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MS1N4 S1_3 SAEW VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MS1N5 SAEB SAEF S1_3 VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MS1N6 S1_4 SAEF SAEB VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MS1N7 VSS SAEW S1_4 VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MS1P0 SAEB SAEW VDD VDD sg13_lv_pmos w=0.9u l=0.13u ng=1 m=1
MS1P1 SAEB SAEF VDD VDD sg13_lv_pmos w=0.9u l=0.13u ng=1 m=1
MS1P2 SAEB SAEF VDD VDD sg13_lv_pmos w=0.9u l=0.13u ng=1 m=1
MS1P3 SAEB SAEW VDD VDD sg13_lv_pmos w=0.9u l=0.13u ng=1 m=1
MS1P4 SAEB SAEW VDD VDD sg13_lv_pmos w=0.9u l=0.13u ng=1 m=1
MS1P5 SAEB SAEF VDD VDD sg13_lv_pmos w=0.9u l=0.13u ng=1 m=1
MS1P6 SAEB SAEF VDD VDD sg13_lv_pmos w=0.9u l=0.13u ng=1 m=1
MS1P7 SAEB SAEW VDD VDD sg13_lv_pmos w=0.9u l=0.13u ng=1 m=1
MCN_0 SAE SAEB VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MCP_0 SAE SAEB VDD VDD sg13_lv_pmos w=0.9u l=0.13u ng=1 m=1
MCN_1 SAE SAEB VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MCP_1 SAE SAEB VDD VDD sg13_lv_pmos w=0.9u l=0.13u ng=1 m=1
MCN_2 SAE SAEB VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MCP_2 SAE SAEB VDD VDD sg13_lv_pmos w=0.9u l=0.13u ng=1 m=1
MCN_3 SAE SAEB VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MCP_3 SAE SAEB VDD VDD sg13_lv_pmos w=0.9u l=0.13u ng=1 m=1
MCN_4 SAE SAEB VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MCP_4 SAE SAEB VDD VDD sg13_lv_pmos w=0.9u l=0.13u ng=1 m=1
MCN_5 SAE SAEB VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MCP_5 SAE SAEB VDD VDD sg13_lv_pmos w=0.9u l=0.13u ng=1 m=1
MCN_6 SAE SAEB VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MCP_6 SAE SAEB VDD VDD sg13_lv_pmos w=0.9u l=0.13u ng=1 m=1
MCN_7 SAE SAEB VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MCP_7 SAE SAEB VDD VDD sg13_lv_pmos w=0.9u l=0.13u ng=1 m=1
MCN_8 SAE SAEB VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MCP_8 SAE SAEB VDD VDD sg13_lv_pmos w=0.9u l=0.13u ng=1 m=1
MCN_9 SAE SAEB VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MCP_9 SAE SAEB VDD VDD sg13_lv_pmos w=0.9u l=0.13u ng=1 m=1
MCN_10 SAE SAEB VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MCP_10 SAE SAEB VDD VDD sg13_lv_pmos w=0.9u l=0.13u ng=1 m=1
MCN_11 SAE SAEB VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MCP_11 SAE SAEB VDD VDD sg13_lv_pmos w=0.9u l=0.13u ng=1 m=1
MCN_12 SAE SAEB VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MCP_12 SAE SAEB VDD VDD sg13_lv_pmos w=0.9u l=0.13u ng=1 m=1
MCN_13 SAE SAEB VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MCP_13 SAE SAEB VDD VDD sg13_lv_pmos w=0.9u l=0.13u ng=1 m=1
MCN_14 SAE SAEB VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MCP_14 SAE SAEB VDD VDD sg13_lv_pmos w=0.9u l=0.13u ng=1 m=1
MCN_15 SAE SAEB VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MCP_15 SAE SAEB VDD VDD sg13_lv_pmos w=0.9u l=0.13u ng=1 m=1
.ENDS
