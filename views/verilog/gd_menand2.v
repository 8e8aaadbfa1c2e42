// gd_menand2: multi-emitter NAND2 decoder slice (npn13G2 followers Nx=1), DOT = !(A0 & A1).
// DOT is not a CMOS level: logic 0 = dot near 0 V (row selected), logic 1 = the dot high
// level (a few hundred mV, see reports/safety.md); the wordline driver restores it.
// Behavioural model written from the cell's function (guidedot-rom). Pins as views/cdl/gd_menand2.cdl; like the
// kit's sg13g2_stdcell.v the supply and bias pins (VCC, VB, VCL, VDD, VSS) are left out unless
// USE_POWER_PINS is defined (then ports with the CDL's directions, not used by the function).
// Timing arcs in the specify block match views/lib/guidedot_<corner>.lib (tests/test_43_verilog.py);
// the delays come from the Liberty through SDF, so the specify values are 0 as in the kit's model.
`timescale 1ns/10ps
`celldefine
module gd_menand2 (DOT, A0, A1
`ifdef USE_POWER_PINS
    , VCC, VB, VCL, VDD, VSS
`endif
);
	output DOT;
	input A0, A1;
`ifdef USE_POWER_PINS
	input VB;
	inout VCC, VCL, VDD, VSS;
`endif

	// Function
	assign DOT = !(A0 & A1);

	// Timing
	specify
		(A0 -=> DOT) = (0.0, 0.0);
		(A1 -=> DOT) = (0.0, 0.0);
	endspecify
endmodule
`endcelldefine
