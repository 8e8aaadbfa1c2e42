* gd_colmux4p_ref: the dummy (reference) group's column mux. gd_colmux4p with its pass-gate
* gates tied: BL0..BL2 always joined onto DL (the reference line), BL3 always off, so one
* programmed bit in the reference row discharges three bitlines at a third of a data line's
* rate. SELB0..SELB3 pass through; PCHB precharges DL as in gd_colmux4p.
.SUBCKT gd_colmux4p_ref BL0 BL1 BL2 BL3 DL SELB0 SELB1 SELB2 SELB3 PCHB VDD VSS
*.PININFO BL0:B BL1:B BL2:B BL3:B DL:B SELB0:B SELB1:B SELB2:B SELB3:B PCHB:I VDD:B VSS:B
MP0 BL0 VSS DL VDD sg13_lv_pmos w=0.9u l=0.13u ng=1 m=1
MP1 BL1 VSS DL VDD sg13_lv_pmos w=0.9u l=0.13u ng=1 m=1
MP2 BL2 VSS DL VDD sg13_lv_pmos w=0.9u l=0.13u ng=1 m=1
MP3 BL3 VDD DL VDD sg13_lv_pmos w=0.9u l=0.13u ng=1 m=1
MP4 DL PCHB VDD VDD sg13_lv_pmos w=0.9u l=0.13u ng=1 m=1
MP5 DL PCHB VDD VDD sg13_lv_pmos w=0.9u l=0.13u ng=1 m=1
.ENDS
