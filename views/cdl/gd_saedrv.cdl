* gd_saedrv: the sense-amp enable driver beside the first gd_senseamp. SAE = !SAEB, one inverter
* of 16 fingers (8 in each half row) onto the sense amps' SAE line (17 amps, about 100 fF); SAEB
* comes from gd_timer's two-finger NAND, so the replica bitline reaches SAE in three stages.
.SUBCKT gd_saedrv SAEB SAE VDD VSS
*.PININFO SAEB:I SAE:O VDD:B VSS:B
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
