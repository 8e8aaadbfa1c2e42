* gd_decap_vg: decoupling of the restorers' gate bias VG. A thin-oxide PMOS capacitor, gate on
* VSS, source and drain on VG, NWell on VDD: four fingers (two per half of the NWell band),
* W 1.14 / L 1.06.
.SUBCKT gd_decap_vg VG VDD VSS
*.PININFO VG:B VDD:B VSS:B
MC0 VG VSS VG VDD sg13_lv_pmos w=1.14u l=1.06u ng=1 m=1
MC1 VG VSS VG VDD sg13_lv_pmos w=1.14u l=1.06u ng=1 m=1
MC2 VG VSS VG VDD sg13_lv_pmos w=1.14u l=1.06u ng=1 m=1
MC3 VG VSS VG VDD sg13_lv_pmos w=1.14u l=1.06u ng=1 m=1
.ENDS
