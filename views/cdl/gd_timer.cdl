* gd_timer: self-timed read control, one read per rising CLK edge (guidedot/cells/ctrl.py).
* Edge detector: SETB = NAND(CLK, CKDB), CKDB = CLK through I1, I2 (long), I3: SETB pulses low
* for about 150 ps after CLK rises (less if CLK falls sooner). RUN latch: RUNI = NAND(SETB, RUNB)
* (two fingers), RUNB = NAND(RUNI, RSTB); RUN = RUNI through B1 and the four fingers of B2.
* Sense instant from the replica bitline TBL (the dummy group's fourth bitline, discharged by a
* bit on every data wordline): SAEF = NAND(A5, CSQ, TBL), TBL nearest the output, its PMOS two
* fingers on A5 and on CSQ and three on TBL (one NMOS per input); with
* CSQ low it rises at once; A5 ends the fallback chain C1 D1 .. C5 (skewed, long devices 0.58 um)
* that stands in when no wordline opens (an address beyond the words); C5 is a NAND of T4 and
* RUN, so RUN's end resets A5 at once. TU: two PMOS pulling TBL up while RUN is low, so the
* replica is back above F1's trip point soon after RUN ends. After SAEF:
* R1 V1 R2 V2 R3 (skewed, long devices 0.20 um): Q1 closes WIN, U2 ends SAE, R3's output RSTB
* resets RUN; they reset when SAEF falls. SAEW = NOR(U2, ENB): the window. SAEF and SAEW go to
* gd_saedrv (abutted at the right edge): SAE = !NAND(SAEW, SAEF), three stages from TBL to SAE.
* WIN = RUNI & Q1 & CSQ; PCHB_N = NAND(RUNI, CSQ) (two fingers); EN = CSQ (two inverters).
* Device lines: guidedot.cells.ctrl.gate_cdl of timer_gates().
.SUBCKT gd_timer CLK CSQ TBL PCHB_N WIN SAEW SAEF EN VDD VSS
*.PININFO CLK:I CSQ:I TBL:B PCHB_N:O WIN:O SAEW:O SAEF:O EN:O VDD:B VSS:B
MI1N CK1 CLK VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MI1P CK1 CLK VDD VDD sg13_lv_pmos w=0.9u l=0.13u ng=1 m=1
MI2N CK2 CK1 VSS VSS sg13_lv_nmos w=0.3u l=0.5u ng=1 m=1
MI2P CK2 CK1 VDD VDD sg13_lv_pmos w=0.5u l=0.5u ng=1 m=1
MI3N CKDB CK2 VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MI3P CKDB CK2 VDD VDD sg13_lv_pmos w=0.9u l=0.13u ng=1 m=1
MN1N0 N1_1 CKDB VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MN1N1 SETB CLK N1_1 VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MN1P0 SETB CKDB VDD VDD sg13_lv_pmos w=0.9u l=0.13u ng=1 m=1
MN1P1 SETB CLK VDD VDD sg13_lv_pmos w=0.9u l=0.13u ng=1 m=1
MN2N0 N2_1 SETB VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MN2N1 RUNI RUNB N2_1 VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MN2N2 N2_2 RUNB RUNI VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MN2N3 VSS SETB N2_2 VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MN2P0 RUNI SETB VDD VDD sg13_lv_pmos w=0.9u l=0.13u ng=1 m=1
MN2P1 RUNI RUNB VDD VDD sg13_lv_pmos w=0.9u l=0.13u ng=1 m=1
MN2P2 RUNI RUNB VDD VDD sg13_lv_pmos w=0.9u l=0.13u ng=1 m=1
MN2P3 RUNI SETB VDD VDD sg13_lv_pmos w=0.9u l=0.13u ng=1 m=1
MN3N0 N3_1 RUNI VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MN3N1 RUNB RSTB N3_1 VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MN3P0 RUNB RUNI VDD VDD sg13_lv_pmos w=0.9u l=0.13u ng=1 m=1
MN3P1 RUNB RSTB VDD VDD sg13_lv_pmos w=0.9u l=0.13u ng=1 m=1
ME1N ENB CSQ VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
ME1P ENB CSQ VDD VDD sg13_lv_pmos w=0.9u l=0.13u ng=1 m=1
ME2N_0 EN ENB VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
ME2P_0 EN ENB VDD VDD sg13_lv_pmos w=0.9u l=0.13u ng=1 m=1
ME2N_1 EN ENB VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
ME2P_1 EN ENB VDD VDD sg13_lv_pmos w=0.9u l=0.13u ng=1 m=1
MB1N RUNBB RUNI VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MB1P RUNBB RUNI VDD VDD sg13_lv_pmos w=0.9u l=0.13u ng=1 m=1
MB2N_0 RUN RUNBB VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MB2P_0 RUN RUNBB VDD VDD sg13_lv_pmos w=0.9u l=0.13u ng=1 m=1
MB2N_1 RUN RUNBB VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MB2P_1 RUN RUNBB VDD VDD sg13_lv_pmos w=0.9u l=0.13u ng=1 m=1
MB2N_2 RUN RUNBB VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MB2P_2 RUN RUNBB VDD VDD sg13_lv_pmos w=0.9u l=0.13u ng=1 m=1
MB2N_3 RUN RUNBB VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MB2P_3 RUN RUNBB VDD VDD sg13_lv_pmos w=0.9u l=0.13u ng=1 m=1
MC1N A1 RUN VSS VSS sg13_lv_nmos w=0.3u l=0.58u ng=1 m=1
MC1P A1 RUN VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
MD1N T1 A1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
MD1P T1 A1 VDD VDD sg13_lv_pmos w=0.3u l=0.58u ng=1 m=1
MC2N A2 T1 VSS VSS sg13_lv_nmos w=0.3u l=0.58u ng=1 m=1
MC2P A2 T1 VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
MD2N T2 A2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
MD2P T2 A2 VDD VDD sg13_lv_pmos w=0.3u l=0.58u ng=1 m=1
MC3N A3 T2 VSS VSS sg13_lv_nmos w=0.3u l=0.58u ng=1 m=1
MC3P A3 T2 VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
MD3N T3 A3 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
MD3P T3 A3 VDD VDD sg13_lv_pmos w=0.3u l=0.58u ng=1 m=1
MC4N A4 T3 VSS VSS sg13_lv_nmos w=0.3u l=0.58u ng=1 m=1
MC4P A4 T3 VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
MD4N T4 A4 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
MD4P T4 A4 VDD VDD sg13_lv_pmos w=0.3u l=0.58u ng=1 m=1
MC5N0 C5_1 T4 VSS VSS sg13_lv_nmos w=0.3u l=0.58u ng=1 m=1
MC5N1 A5 RUN C5_1 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
MC5P0 A5 T4 VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
MC5P1 A5 RUN VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
MF1N0 F1_1 A5 VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MF1N1 F1_2 CSQ F1_1 VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MF1N2 SAEF TBL F1_2 VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MF1P0 SAEF A5 VDD VDD sg13_lv_pmos w=0.9u l=0.13u ng=1 m=1
MF1P1 SAEF A5 VDD VDD sg13_lv_pmos w=0.9u l=0.13u ng=1 m=1
MF1P2 SAEF CSQ VDD VDD sg13_lv_pmos w=0.9u l=0.13u ng=1 m=1
MF1P3 SAEF CSQ VDD VDD sg13_lv_pmos w=0.9u l=0.13u ng=1 m=1
MF1P4 SAEF TBL VDD VDD sg13_lv_pmos w=0.9u l=0.13u ng=1 m=1
MF1P5 SAEF TBL VDD VDD sg13_lv_pmos w=0.9u l=0.13u ng=1 m=1
MF1P6 SAEF TBL VDD VDD sg13_lv_pmos w=0.9u l=0.13u ng=1 m=1
MTUP_0 TBL RUN VDD VDD sg13_lv_pmos w=0.9u l=0.13u ng=1 m=1
MTUP_1 TBL RUN VDD VDD sg13_lv_pmos w=0.9u l=0.13u ng=1 m=1
MP1N0 P1_1 RUNI VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MP1N1 PCHB_N CSQ P1_1 VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MP1N2 P1_2 CSQ PCHB_N VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MP1N3 VSS RUNI P1_2 VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MP1P0 PCHB_N RUNI VDD VDD sg13_lv_pmos w=0.9u l=0.13u ng=1 m=1
MP1P1 PCHB_N CSQ VDD VDD sg13_lv_pmos w=0.9u l=0.13u ng=1 m=1
MP1P2 PCHB_N CSQ VDD VDD sg13_lv_pmos w=0.9u l=0.13u ng=1 m=1
MP1P3 PCHB_N RUNI VDD VDD sg13_lv_pmos w=0.9u l=0.13u ng=1 m=1
MW1N0 W1_1 CSQ VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MW1N1 W1_2 Q1 W1_1 VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MW1N2 WINB RUNI W1_2 VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MW1P0 WINB CSQ VDD VDD sg13_lv_pmos w=0.9u l=0.13u ng=1 m=1
MW1P1 WINB Q1 VDD VDD sg13_lv_pmos w=0.9u l=0.13u ng=1 m=1
MW1P2 WINB RUNI VDD VDD sg13_lv_pmos w=0.9u l=0.13u ng=1 m=1
MW2N_0 WIN WINB VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MW2P_0 WIN WINB VDD VDD sg13_lv_pmos w=0.9u l=0.13u ng=1 m=1
MW2N_1 WIN WINB VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MW2P_1 WIN WINB VDD VDD sg13_lv_pmos w=0.9u l=0.13u ng=1 m=1
MR1N Q1 SAEF VSS VSS sg13_lv_nmos w=0.3u l=0.2u ng=1 m=1
MR1P Q1 SAEF VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
MV1N U1 Q1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
MV1P U1 Q1 VDD VDD sg13_lv_pmos w=0.3u l=0.2u ng=1 m=1
MR2N Q2 U1 VSS VSS sg13_lv_nmos w=0.3u l=0.2u ng=1 m=1
MR2P Q2 U1 VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
MV2N U2 Q2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
MV2P U2 Q2 VDD VDD sg13_lv_pmos w=0.3u l=0.2u ng=1 m=1
MR3N RSTB U2 VSS VSS sg13_lv_nmos w=0.3u l=0.2u ng=1 m=1
MR3P RSTB U2 VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
MS0N0 SAEW U2 VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MS0N1 SAEW ENB VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MS0P0 S0_1 U2 VDD VDD sg13_lv_pmos w=0.9u l=0.13u ng=1 m=1
MS0P1 SAEW ENB S0_1 VDD sg13_lv_pmos w=0.9u l=0.13u ng=1 m=1
.ENDS
