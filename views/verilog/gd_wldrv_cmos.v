// gd_wldrv_cmos: wordline buffer after gd_nand4_cmos, WL = !A.
// Behavioural model written from the cell's function (guidedot-rom). Pins as views/cdl/gd_wldrv_cmos.cdl; like the
// kit's sg13g2_stdcell.v the supply and bias pins (VDD, VSS) are left out unless
// USE_POWER_PINS is defined (then ports with the CDL's directions, not used by the function).
// Timing arcs in the specify block match views/lib/guidedot_<corner>.lib (tests/test_43_verilog.py);
// the delays come from the Liberty through SDF, so the specify values are 0 as in the kit's model.
`timescale 1ns/10ps
`celldefine
module gd_wldrv_cmos (WL, A
`ifdef USE_POWER_PINS
    , VDD, VSS
`endif
);
	output WL;
	input A;
`ifdef USE_POWER_PINS
	inout VDD, VSS;
`endif

	// Function
	assign WL = !A;

	// Timing
	specify
		(A -=> WL) = (0.0, 0.0);
	endspecify
endmodule
`endcelldefine
