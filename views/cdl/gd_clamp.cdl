* gd_clamp: reference-diode clamp (after "MULTI-EMITTER BiCMOS Logic circuit family", section BENEFITS OF THE MULTI-EMITTER APPROACH). The kit's Schottky
* diode holds VCL about 0.3 V above VSS; the decoder inverters return their lows to VCL, so a
* deselected follower's base never sits far below the dot. MBIAS sets the standing current.
.SUBCKT gd_clamp VCL VDD VSS
*.PININFO VCL:B VDD:B VSS:B
D0 VCL VSS VSS schottky_nbl1 m=1
MBIAS VCL VSS VDD VDD sg13_lv_pmos w=0.3u l=4.0u ng=1 m=1
.ENDS
