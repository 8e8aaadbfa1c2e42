// rom4x1: black box of the ROM macro (4 words of 1 bit) for synthesis
// and place and route; written by guidedot.rom.macro from rom4x1.yaml.
(* blackbox *)
module rom4x1 (CLK, CS, A0, A1, DOUT0
`ifdef USE_POWER_PINS
    , VDD, VSS, VCC
`endif
);
    input CLK, CS, A0, A1;
    output DOUT0;
`ifdef USE_POWER_PINS
    inout VDD, VSS, VCC;
`endif
endmodule
