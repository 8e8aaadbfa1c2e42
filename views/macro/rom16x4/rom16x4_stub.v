// rom16x4: black box of the ROM macro (16 words of 4 bits) for synthesis
// and place and route; written by guidedot.rom.macro from rom16x4.yaml.
(* blackbox *)
module rom16x4 (CLK, CS, A0, A1, A2, A3, DOUT0, DOUT1, DOUT2, DOUT3
`ifdef USE_POWER_PINS
    , VDD, VSS, VCC
`endif
);
    input CLK, CS, A0, A1, A2, A3;
    output DOUT0, DOUT1, DOUT2, DOUT3;
`ifdef USE_POWER_PINS
    inout VDD, VSS, VCC;
`endif
endmodule
