// rom64x16_checker: behavioural model of the ROM macro (64 words of 16 bits) for logic simulation;
// written by guidedot.views.verilog.macro_model from rom64x16_checker.yaml. The words are read from
// MEMFILE, default rom64x16_checker.hex (the content file, $readmemh format): copy it beside the simulation.
// On the rising CLK A and CS are registered. CS high: DOUT takes the word at A (0 at an address
// at or beyond 64); CS low: DOUT holds. The first edge, and the first CS-high edge after a
// CS-low one, only wakes the read path's bias, which CS switches: DOUT is X after it, and X
// before the first edge. A CS or an address that is not 0 or 1 gives X.
// Timing: the figures given to macro_model (typ; clock-to-DOUT: reports/readback.md line 457, "Every read after extraction, in mV and in sigma, beside the CDL", the row names no commit (the paragraph above its table, line 438, names its runs'): the row rom64x16_checker, typ (covering); period: reports/readback.md line 479, "The shortest period after extraction, and why a read was lost at slow with 4 ns", commit 8b34ca1: the row rom64x16_checker, typ (runs 2500 fails, 4000 ok, 3250 ok, 2875 fails, 3062 ok)), not measured by it:
// clock-to-DOUT 1.984 rise / 2.011 fall, period 3.062, CLK high not measured / low not measured,
// A setup not measured / hold not measured, CS setup not measured / hold not measured (ns).
// Not measured, so not in the specify block: setup_a, hold_a, setup_cs, hold_cs, width_high, width_low.
// The path delays apply when the simulator reads specify blocks (iverilog -gspecify).
`timescale 1ns/1ps
module rom64x16_checker (CLK, CS, A0, A1, A2, A3, A4, A5, DOUT0, DOUT1, DOUT2, DOUT3, DOUT4, DOUT5, DOUT6, DOUT7, DOUT8, DOUT9, DOUT10, DOUT11, DOUT12, DOUT13, DOUT14, DOUT15
`ifdef USE_POWER_PINS
    , VDD, VSS, VCC
`endif
);
    parameter MEMFILE = "rom64x16_checker.hex";
    input CLK, CS, A0, A1, A2, A3, A4, A5;
    output DOUT0, DOUT1, DOUT2, DOUT3, DOUT4, DOUT5, DOUT6, DOUT7, DOUT8, DOUT9, DOUT10, DOUT11, DOUT12, DOUT13, DOUT14, DOUT15;
`ifdef USE_POWER_PINS
    inout VDD, VSS, VCC;
`endif
    reg [15:0] mem [0:63];
    reg [15:0] dout;
    reg awake;      // CS was high at the edge before: the bias is up, this edge reads
    wire [5:0] addr = {A5, A4, A3, A2, A1, A0};
    initial begin
        $readmemh(MEMFILE, mem);
        dout = {16{1'bx}};
        awake = 1'b0;
    end
    always @(posedge CLK) begin
        if (CS === 1'b1)
            dout <= awake !== 1'b1 ? {16{1'bx}} : addr < 64 ? mem[addr] : 16'b0;
        else if (CS !== 1'b0)
            dout <= {16{1'bx}};    // a read that may or may not have happened
        awake <= CS;
    end
    assign DOUT0 = dout[0];
    assign DOUT1 = dout[1];
    assign DOUT2 = dout[2];
    assign DOUT3 = dout[3];
    assign DOUT4 = dout[4];
    assign DOUT5 = dout[5];
    assign DOUT6 = dout[6];
    assign DOUT7 = dout[7];
    assign DOUT8 = dout[8];
    assign DOUT9 = dout[9];
    assign DOUT10 = dout[10];
    assign DOUT11 = dout[11];
    assign DOUT12 = dout[12];
    assign DOUT13 = dout[13];
    assign DOUT14 = dout[14];
    assign DOUT15 = dout[15];
    specify
        (posedge CLK => (DOUT0 : {A5, A4, A3, A2, A1, A0})) = (1.984, 2.011);
        (posedge CLK => (DOUT1 : {A5, A4, A3, A2, A1, A0})) = (1.984, 2.011);
        (posedge CLK => (DOUT2 : {A5, A4, A3, A2, A1, A0})) = (1.984, 2.011);
        (posedge CLK => (DOUT3 : {A5, A4, A3, A2, A1, A0})) = (1.984, 2.011);
        (posedge CLK => (DOUT4 : {A5, A4, A3, A2, A1, A0})) = (1.984, 2.011);
        (posedge CLK => (DOUT5 : {A5, A4, A3, A2, A1, A0})) = (1.984, 2.011);
        (posedge CLK => (DOUT6 : {A5, A4, A3, A2, A1, A0})) = (1.984, 2.011);
        (posedge CLK => (DOUT7 : {A5, A4, A3, A2, A1, A0})) = (1.984, 2.011);
        (posedge CLK => (DOUT8 : {A5, A4, A3, A2, A1, A0})) = (1.984, 2.011);
        (posedge CLK => (DOUT9 : {A5, A4, A3, A2, A1, A0})) = (1.984, 2.011);
        (posedge CLK => (DOUT10 : {A5, A4, A3, A2, A1, A0})) = (1.984, 2.011);
        (posedge CLK => (DOUT11 : {A5, A4, A3, A2, A1, A0})) = (1.984, 2.011);
        (posedge CLK => (DOUT12 : {A5, A4, A3, A2, A1, A0})) = (1.984, 2.011);
        (posedge CLK => (DOUT13 : {A5, A4, A3, A2, A1, A0})) = (1.984, 2.011);
        (posedge CLK => (DOUT14 : {A5, A4, A3, A2, A1, A0})) = (1.984, 2.011);
        (posedge CLK => (DOUT15 : {A5, A4, A3, A2, A1, A0})) = (1.984, 2.011);
        $period(posedge CLK, 3.062);
    endspecify
endmodule
