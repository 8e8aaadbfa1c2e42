// rom44x7: behavioural model of the ROM macro (44 words of 7 bits) for logic simulation;
// written by guidedot.views.verilog.macro_model from rom44x7.yaml. The words are read from
// MEMFILE, default rom44x7.hex (the content file, $readmemh format): copy it beside the simulation.
// On the rising CLK A and CS are registered. CS high: DOUT takes the word at A (0 at an address
// at or beyond 44); CS low: DOUT holds. The first edge, and the first CS-high edge after a
// CS-low one, only wakes the read path's bias, which CS switches: DOUT is X after it, and X
// before the first edge. A CS or an address that is not 0 or 1 gives X.
// Timing: the figures given to macro_model (typ; period: reports/readback.md line 163, "The limits searched (CDL)", commit 9bb5074: the row rom44x7, typ (period search, VDD 1.2 V, VCC 1.2 V)), not measured by it:
// clock-to-DOUT not measured rise / not measured fall, period 1.431, CLK high not measured / low not measured,
// A setup not measured / hold not measured, CS setup not measured / hold not measured (ns).
// Not measured, so not in the specify block: t_cq_rise, t_cq_fall, setup_a, hold_a, setup_cs, hold_cs, width_high, width_low.
// The path delays apply when the simulator reads specify blocks (iverilog -gspecify).
`timescale 1ns/1ps
module rom44x7 (CLK, CS, A0, A1, A2, A3, A4, A5, DOUT0, DOUT1, DOUT2, DOUT3, DOUT4, DOUT5, DOUT6
`ifdef USE_POWER_PINS
    , VDD, VSS, VCC
`endif
);
    parameter MEMFILE = "rom44x7.hex";
    input CLK, CS, A0, A1, A2, A3, A4, A5;
    output DOUT0, DOUT1, DOUT2, DOUT3, DOUT4, DOUT5, DOUT6;
`ifdef USE_POWER_PINS
    inout VDD, VSS, VCC;
`endif
    reg [6:0] mem [0:43];
    reg [6:0] dout;
    reg awake;      // CS was high at the edge before: the bias is up, this edge reads
    wire [5:0] addr = {A5, A4, A3, A2, A1, A0};
    initial begin
        $readmemh(MEMFILE, mem);
        dout = {7{1'bx}};
        awake = 1'b0;
    end
    always @(posedge CLK) begin
        if (CS === 1'b1)
            dout <= awake !== 1'b1 ? {7{1'bx}} : addr < 44 ? mem[addr] : 7'b0;
        else if (CS !== 1'b0)
            dout <= {7{1'bx}};    // a read that may or may not have happened
        awake <= CS;
    end
    assign DOUT0 = dout[0];
    assign DOUT1 = dout[1];
    assign DOUT2 = dout[2];
    assign DOUT3 = dout[3];
    assign DOUT4 = dout[4];
    assign DOUT5 = dout[5];
    assign DOUT6 = dout[6];
    specify
        $period(posedge CLK, 1.431);
    endspecify
endmodule
