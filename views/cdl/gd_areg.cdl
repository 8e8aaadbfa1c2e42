* gd_areg: address / chip-select register of the ROM macro, a positive-edge D flip-flop.
* Clock pair CLK -> CKB -> CKI. Input inverter D -> DB. Master latch, transparent while CLK is
* low: transmission gate DB -> M1 (NMOS gate CKB, PMOS gate CKI), inverter M1 -> M2, clocked
* inverter M2 -> M1 driving while CLK is high (series nodes MFN, MFP). Slave latch, transparent
* while CLK is high: transmission gate M2 -> S1 (NMOS CKI, PMOS CKB), inverter S1 -> S2, clocked
* inverter S2 -> S1 driving while CLK is low (SFN, SFP). Outputs for ~100 fF each: predriver
* S1 -> QI and six-finger inverter QI -> Q (Q = D captured); S2 -> QBI -> QB (QB = !Q).
.SUBCKT gd_areg D CLK Q QB VDD VSS
*.PININFO D:I CLK:I Q:O QB:O VDD:B VSS:B
MNCK1 CKB CLK VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
MPCK1 CKB CLK VDD VDD sg13_lv_pmos w=0.52u l=0.13u ng=1 m=1
MNCK2 CKI CKB VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
MPCK2 CKI CKB VDD VDD sg13_lv_pmos w=0.52u l=0.13u ng=1 m=1
MND DB D VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
MPD DB D VDD VDD sg13_lv_pmos w=0.52u l=0.13u ng=1 m=1
MNTM M1 CKB DB VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
MPTM M1 CKI DB VDD sg13_lv_pmos w=0.52u l=0.13u ng=1 m=1
MNM M2 M1 VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
MPM M2 M1 VDD VDD sg13_lv_pmos w=0.52u l=0.13u ng=1 m=1
MNFM1 M1 CKI MFN VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
MNFM2 MFN M2 VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
MPFM1 M1 M2 MFP VDD sg13_lv_pmos w=0.52u l=0.13u ng=1 m=1
MPFM2 MFP CKB VDD VDD sg13_lv_pmos w=0.52u l=0.13u ng=1 m=1
MNTS S1 CKI M2 VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
MPTS S1 CKB M2 VDD sg13_lv_pmos w=0.52u l=0.13u ng=1 m=1
MNS S2 S1 VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
MPS S2 S1 VDD VDD sg13_lv_pmos w=0.52u l=0.13u ng=1 m=1
MNFS1 S1 CKB SFN VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
MNFS2 SFN S2 VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
MPFS1 S1 S2 SFP VDD sg13_lv_pmos w=0.52u l=0.13u ng=1 m=1
MPFS2 SFP CKI VDD VDD sg13_lv_pmos w=0.52u l=0.13u ng=1 m=1
MNQI QI S1 VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MPQI QI S1 VDD VDD sg13_lv_pmos w=1.24u l=0.13u ng=1 m=1
MNQBI QBI S2 VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MPQBI QBI S2 VDD VDD sg13_lv_pmos w=1.24u l=0.13u ng=1 m=1
MNQ_0 Q QI VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MPQ_0 Q QI VDD VDD sg13_lv_pmos w=1.24u l=0.13u ng=1 m=1
MNQ_1 Q QI VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MPQ_1 Q QI VDD VDD sg13_lv_pmos w=1.24u l=0.13u ng=1 m=1
MNQ_2 Q QI VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MPQ_2 Q QI VDD VDD sg13_lv_pmos w=1.24u l=0.13u ng=1 m=1
MNQ_3 Q QI VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MPQ_3 Q QI VDD VDD sg13_lv_pmos w=1.24u l=0.13u ng=1 m=1
MNQ_4 Q QI VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MPQ_4 Q QI VDD VDD sg13_lv_pmos w=1.24u l=0.13u ng=1 m=1
MNQ_5 Q QI VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MPQ_5 Q QI VDD VDD sg13_lv_pmos w=1.24u l=0.13u ng=1 m=1
MNQB_0 QB QBI VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MPQB_0 QB QBI VDD VDD sg13_lv_pmos w=1.24u l=0.13u ng=1 m=1
MNQB_1 QB QBI VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MPQB_1 QB QBI VDD VDD sg13_lv_pmos w=1.24u l=0.13u ng=1 m=1
MNQB_2 QB QBI VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MPQB_2 QB QBI VDD VDD sg13_lv_pmos w=1.24u l=0.13u ng=1 m=1
MNQB_3 QB QBI VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MPQB_3 QB QBI VDD VDD sg13_lv_pmos w=1.24u l=0.13u ng=1 m=1
MNQB_4 QB QBI VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MPQB_4 QB QBI VDD VDD sg13_lv_pmos w=1.24u l=0.13u ng=1 m=1
MNQB_5 QB QBI VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MPQB_5 QB QBI VDD VDD sg13_lv_pmos w=1.24u l=0.13u ng=1 m=1
.ENDS
