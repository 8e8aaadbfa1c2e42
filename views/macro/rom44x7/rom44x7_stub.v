// rom44x7: black box of the ROM macro (44 words of 7 bits) for synthesis
// and place and route; written by guidedot.rom.macro from rom44x7.yaml.
(* blackbox *)
module rom44x7 (CLK, CS, A0, A1, A2, A3, A4, A5, DOUT0, DOUT1, DOUT2, DOUT3, DOUT4, DOUT5, DOUT6
`ifdef USE_POWER_PINS
    , VDD, VSS, VCC
`endif
);
    input CLK, CS, A0, A1, A2, A3, A4, A5;
    output DOUT0, DOUT1, DOUT2, DOUT3, DOUT4, DOUT5, DOUT6;
`ifdef USE_POWER_PINS
    inout VDD, VSS, VCC;
`endif
endmodule
