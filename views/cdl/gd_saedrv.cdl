* gd_saedrv: the sense-amp enable driver beside the first gd_senseamp. SAE = SAEP (gd_timer's
* pre-driver) through inverters of 4 and 16 fingers (8 in each half row) onto the sense amps'
* SAE line (17 amps, about 100 fF).
.SUBCKT gd_saedrv SAEP SAE VDD VSS
*.PININFO SAEP:I SAE:O VDD:B VSS:B
MAN_0 SB SAEP VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MAP_0 SB SAEP VDD VDD sg13_lv_pmos w=0.9u l=0.13u ng=1 m=1
MAN_1 SB SAEP VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MAP_1 SB SAEP VDD VDD sg13_lv_pmos w=0.9u l=0.13u ng=1 m=1
MAN_2 SB SAEP VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MAP_2 SB SAEP VDD VDD sg13_lv_pmos w=0.9u l=0.13u ng=1 m=1
MAN_3 SB SAEP VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MAP_3 SB SAEP VDD VDD sg13_lv_pmos w=0.9u l=0.13u ng=1 m=1
MCN_0 SAE SB VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MCP_0 SAE SB VDD VDD sg13_lv_pmos w=0.9u l=0.13u ng=1 m=1
MCN_1 SAE SB VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MCP_1 SAE SB VDD VDD sg13_lv_pmos w=0.9u l=0.13u ng=1 m=1
MCN_2 SAE SB VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MCP_2 SAE SB VDD VDD sg13_lv_pmos w=0.9u l=0.13u ng=1 m=1
MCN_3 SAE SB VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MCP_3 SAE SB VDD VDD sg13_lv_pmos w=0.9u l=0.13u ng=1 m=1
MCN_4 SAE SB VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MCP_4 SAE SB VDD VDD sg13_lv_pmos w=0.9u l=0.13u ng=1 m=1
MCN_5 SAE SB VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MCP_5 SAE SB VDD VDD sg13_lv_pmos w=0.9u l=0.13u ng=1 m=1
MCN_6 SAE SB VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MCP_6 SAE SB VDD VDD sg13_lv_pmos w=0.9u l=0.13u ng=1 m=1
MCN_7 SAE SB VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MCP_7 SAE SB VDD VDD sg13_lv_pmos w=0.9u l=0.13u ng=1 m=1
MCN_8 SAE SB VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MCP_8 SAE SB VDD VDD sg13_lv_pmos w=0.9u l=0.13u ng=1 m=1
MCN_9 SAE SB VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MCP_9 SAE SB VDD VDD sg13_lv_pmos w=0.9u l=0.13u ng=1 m=1
MCN_10 SAE SB VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MCP_10 SAE SB VDD VDD sg13_lv_pmos w=0.9u l=0.13u ng=1 m=1
MCN_11 SAE SB VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MCP_11 SAE SB VDD VDD sg13_lv_pmos w=0.9u l=0.13u ng=1 m=1
MCN_12 SAE SB VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MCP_12 SAE SB VDD VDD sg13_lv_pmos w=0.9u l=0.13u ng=1 m=1
MCN_13 SAE SB VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MCP_13 SAE SB VDD VDD sg13_lv_pmos w=0.9u l=0.13u ng=1 m=1
MCN_14 SAE SB VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MCP_14 SAE SB VDD VDD sg13_lv_pmos w=0.9u l=0.13u ng=1 m=1
MCN_15 SAE SB VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MCP_15 SAE SB VDD VDD sg13_lv_pmos w=0.9u l=0.13u ng=1 m=1
.ENDS
