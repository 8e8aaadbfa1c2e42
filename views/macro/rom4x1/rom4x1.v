// rom4x1: behavioural model of the ROM macro (4 words of 1 bit) for logic simulation;
// written by guidedot.views.verilog.macro_model from rom4x1.yaml. The words are read from
// MEMFILE, default rom4x1.hex (the content file, $readmemh format): copy it beside the simulation.
// On the rising CLK A and CS are registered. CS high: DOUT takes the word at A (0 at an address
// at or beyond 4); CS low: DOUT holds. The first edge, and the first CS-high edge after a
// CS-low one, only wakes the read path's bias, which CS switches: DOUT is X after it, and X
// before the first edge. A CS or an address that is not 0 or 1 gives X.
// Timing: the figures given to macro_model (typ; clock-to-DOUT: reports/readback.md line 453, "Every read after extraction, in mV and in sigma, beside the CDL", commit 1ce8993: the row rom4x1, typ (every word); period: reports/readback.md line 157, "The limits searched (CDL)", commit 9bb5074: the row rom4x1, typ (period search, VDD 1.2 V, VCC 1.2 V); setup_a: reports/readback.md line 179, "The limits searched (CDL)", commit 5190b25: the row rom4x1, typ (setup search, VDD 1.2 V, VCC 1.2 V); hold_a: reports/readback.md line 181, "The limits searched (CDL)", commit 5190b25: the row rom4x1, typ (hold search, VDD 1.2 V, VCC 1.2 V); setup_cs: reports/readback.md line 183, "The limits searched (CDL)", commit 5190b25: the row rom4x1, typ (cs-setup search, VDD 1.2 V, VCC 1.2 V); hold_cs: reports/readback.md line 185, "The limits searched (CDL)", commit 5190b25: the row rom4x1, typ (cs-hold search, VDD 1.2 V, VCC 1.2 V)), not measured by it:
// clock-to-DOUT 1.523 rise / 1.601 fall, period 1.344, CLK high not measured / low not measured,
// A setup 0.066 / hold 0.005, CS setup 0.045 / hold -0.016 (ns).
// hold_cs given negative: written 0 ($setup / $hold take no negative limit).
// Not measured, so not in the specify block: width_high, width_low.
// The path delays apply when the simulator reads specify blocks (iverilog -gspecify).
`timescale 1ns/1ps
module rom4x1 (CLK, CS, A0, A1, DOUT0
`ifdef USE_POWER_PINS
    , VDD, VSS, VCC
`endif
);
    parameter MEMFILE = "rom4x1.hex";
    input CLK, CS, A0, A1;
    output DOUT0;
`ifdef USE_POWER_PINS
    inout VDD, VSS, VCC;
`endif
    reg [0:0] mem [0:3];
    reg [0:0] dout;
    reg awake;      // CS was high at the edge before: the bias is up, this edge reads
    wire [1:0] addr = {A1, A0};
    initial begin
        $readmemh(MEMFILE, mem);
        dout = {1{1'bx}};
        awake = 1'b0;
    end
    always @(posedge CLK) begin
        if (CS === 1'b1)
            dout <= awake !== 1'b1 ? {1{1'bx}} : addr < 4 ? mem[addr] : 1'b0;
        else if (CS !== 1'b0)
            dout <= {1{1'bx}};    // a read that may or may not have happened
        awake <= CS;
    end
    assign DOUT0 = dout[0];
    specify
        (posedge CLK => (DOUT0 : {A1, A0})) = (1.523, 1.601);
        $setup(A0, posedge CLK, 0.066);
        $setup(A1, posedge CLK, 0.066);
        $hold(posedge CLK, A0, 0.005);
        $hold(posedge CLK, A1, 0.005);
        $setup(CS, posedge CLK, 0.045);
        $hold(posedge CLK, CS, 0.000);
        $period(posedge CLK, 1.344);
    endspecify
endmodule
