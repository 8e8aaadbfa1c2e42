* gd_decap_vcl: decoupling of the clamp level VCL. A thin-oxide PMOS capacitor, gate on VCL,
* source, drain and NWell on VDD: four fingers (two per half of the NWell band), W 1.14 / L 1.06.
.SUBCKT gd_decap_vcl VCL VDD VSS
*.PININFO VCL:B VDD:B VSS:B
MC0 VDD VCL VDD VDD sg13_lv_pmos w=1.14u l=1.06u ng=1 m=1
MC1 VDD VCL VDD VDD sg13_lv_pmos w=1.14u l=1.06u ng=1 m=1
MC2 VDD VCL VDD VDD sg13_lv_pmos w=1.14u l=1.06u ng=1 m=1
MC3 VDD VCL VDD VDD sg13_lv_pmos w=1.14u l=1.06u ng=1 m=1
.ENDS
