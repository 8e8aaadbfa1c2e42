// rom16x4: behavioural model of the ROM macro (16 words of 4 bits) for logic simulation;
// written by guidedot.views.verilog.macro_model from rom16x4.yaml. The words are read from
// MEMFILE, default rom16x4.hex (the content file, $readmemh format): copy it beside the simulation.
// On the rising CLK A and CS are registered. CS high: DOUT takes the word at A (0 at an address
// at or beyond 16); CS low: DOUT holds. The first edge, and the first CS-high edge after a
// CS-low one, only wakes the read path's bias, which CS switches: DOUT is X after it, and X
// before the first edge. A CS or an address that is not 0 or 1 gives X.
// Timing: the figures given to macro_model (typ; clock-to-DOUT: reports/readback.md line 454, "Every read after extraction, in mV and in sigma, beside the CDL", the row names no commit (the paragraph above its table, line 438, names its runs'): the row rom16x4, typ (every word); period: reports/readback.md line 477, "The shortest period after extraction, and why a read was lost at slow with 4 ns", commit 842b716: the row rom16x4, typ (runs 1500 fails, 4000 ok, 2750 ok, 2125, 2438, 2594, 2672 fail); setup_a: reports/readback.md line 139, "The limits searched (CDL)", commit 9bb5074: the row rom16x4, typ (setup search, VDD 1.2 V, VCC 1.2 V); hold_a: reports/readback.md line 141, "The limits searched (CDL)", commit 9bb5074: the row rom16x4, typ (hold search, VDD 1.2 V, VCC 1.2 V); setup_cs: reports/readback.md line 143, "The limits searched (CDL)", commit 9bb5074: the row rom16x4, typ (cs-setup search, VDD 1.2 V, VCC 1.2 V); hold_cs: reports/readback.md line 145, "The limits searched (CDL)", commit 9bb5074: the row rom16x4, typ (cs-hold search, VDD 1.2 V, VCC 1.2 V)), not measured by it:
// clock-to-DOUT 1.651 rise / 1.705 fall, period 2.750, CLK high not measured / low not measured,
// A setup 0.066 / hold 0.005, CS setup 0.045 / hold -0.016 (ns).
// hold_cs given negative: written 0 ($setup / $hold take no negative limit).
// Not measured, so not in the specify block: width_high, width_low.
// The path delays apply when the simulator reads specify blocks (iverilog -gspecify).
`timescale 1ns/1ps
module rom16x4 (CLK, CS, A0, A1, A2, A3, DOUT0, DOUT1, DOUT2, DOUT3
`ifdef USE_POWER_PINS
    , VDD, VSS, VCC
`endif
);
    parameter MEMFILE = "rom16x4.hex";
    input CLK, CS, A0, A1, A2, A3;
    output DOUT0, DOUT1, DOUT2, DOUT3;
`ifdef USE_POWER_PINS
    inout VDD, VSS, VCC;
`endif
    reg [3:0] mem [0:15];
    reg [3:0] dout;
    reg awake;      // CS was high at the edge before: the bias is up, this edge reads
    wire [3:0] addr = {A3, A2, A1, A0};
    initial begin
        $readmemh(MEMFILE, mem);
        dout = {4{1'bx}};
        awake = 1'b0;
    end
    always @(posedge CLK) begin
        if (CS === 1'b1)
            dout <= awake !== 1'b1 ? {4{1'bx}} : addr < 16 ? mem[addr] : 4'b0;
        else if (CS !== 1'b0)
            dout <= {4{1'bx}};    // a read that may or may not have happened
        awake <= CS;
    end
    assign DOUT0 = dout[0];
    assign DOUT1 = dout[1];
    assign DOUT2 = dout[2];
    assign DOUT3 = dout[3];
    specify
        (posedge CLK => (DOUT0 : {A3, A2, A1, A0})) = (1.651, 1.705);
        (posedge CLK => (DOUT1 : {A3, A2, A1, A0})) = (1.651, 1.705);
        (posedge CLK => (DOUT2 : {A3, A2, A1, A0})) = (1.651, 1.705);
        (posedge CLK => (DOUT3 : {A3, A2, A1, A0})) = (1.651, 1.705);
        $setup(A0, posedge CLK, 0.066);
        $setup(A1, posedge CLK, 0.066);
        $setup(A2, posedge CLK, 0.066);
        $setup(A3, posedge CLK, 0.066);
        $hold(posedge CLK, A0, 0.005);
        $hold(posedge CLK, A1, 0.005);
        $hold(posedge CLK, A2, 0.005);
        $hold(posedge CLK, A3, 0.005);
        $setup(CS, posedge CLK, 0.045);
        $hold(posedge CLK, CS, 0.000);
        $period(posedge CLK, 2.750);
    endspecify
endmodule
