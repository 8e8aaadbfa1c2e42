// rom64x16_checker: black box of the ROM macro (64 words of 16 bits) for synthesis
// and place and route; written by guidedot.rom.macro from rom64x16_checker.yaml.
(* blackbox *)
module rom64x16_checker (CLK, CS, A0, A1, A2, A3, A4, A5, DOUT0, DOUT1, DOUT2, DOUT3, DOUT4, DOUT5, DOUT6, DOUT7, DOUT8, DOUT9, DOUT10, DOUT11, DOUT12, DOUT13, DOUT14, DOUT15
`ifdef USE_POWER_PINS
    , VDD, VSS, VCC
`endif
);
    input CLK, CS, A0, A1, A2, A3, A4, A5;
    output DOUT0, DOUT1, DOUT2, DOUT3, DOUT4, DOUT5, DOUT6, DOUT7, DOUT8, DOUT9, DOUT10, DOUT11, DOUT12, DOUT13, DOUT14, DOUT15;
`ifdef USE_POWER_PINS
    inout VDD, VSS, VCC;
`endif
endmodule
