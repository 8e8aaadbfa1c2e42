// gd_nand4_cmos: CMOS NAND4 row decoder, Y = !(A & B & C & D).
// Behavioural model written from the cell's function (guidedot-rom). Pins as views/cdl/gd_nand4_cmos.cdl; like the
// kit's sg13g2_stdcell.v the supply and bias pins (VDD, VSS) are left out unless
// USE_POWER_PINS is defined (then ports with the CDL's directions, not used by the function).
// Timing arcs in the specify block match views/lib/guidedot_<corner>.lib (tests/test_43_verilog.py);
// the delays come from the Liberty through SDF, so the specify values are 0 as in the kit's model.
`timescale 1ns/10ps
`celldefine
module gd_nand4_cmos (Y, A, B, C, D
`ifdef USE_POWER_PINS
    , VDD, VSS
`endif
);
	output Y;
	input A, B, C, D;
`ifdef USE_POWER_PINS
	inout VDD, VSS;
`endif

	// Function
	assign Y = !(A & B & C & D);

	// Timing
	specify
		(A -=> Y) = (0.0, 0.0);
		(B -=> Y) = (0.0, 0.0);
		(C -=> Y) = (0.0, 0.0);
		(D -=> Y) = (0.0, 0.0);
	endspecify
endmodule
`endcelldefine
