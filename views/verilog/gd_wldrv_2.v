// gd_wldrv_2: wordline driver after an ME slice (64 columns), WL = !DOT.
// DOT is the ME dot level (logic 1 = dot high, a few hundred mV; 0 = near 0 V); the
// common-gate restorer biased by VG (gd_vgref) turns it into a full CMOS wordline.
// Behavioural model written from the cell's function (guidedot-rom). Pins as views/cdl/gd_wldrv_2.cdl; like the
// kit's sg13g2_stdcell.v the supply and bias pins (VG, VDD, VSS) are left out unless
// USE_POWER_PINS is defined (then ports with the CDL's directions, not used by the function).
// Timing arcs in the specify block match views/lib/guidedot_<corner>.lib (tests/test_43_verilog.py);
// the delays come from the Liberty through SDF, so the specify values are 0 as in the kit's model.
`timescale 1ns/10ps
`celldefine
module gd_wldrv_2 (WL, DOT
`ifdef USE_POWER_PINS
    , VG, VDD, VSS
`endif
);
	output WL;
	input DOT;
`ifdef USE_POWER_PINS
	input VG;
	inout VDD, VSS;
`endif

	// Function
	assign WL = !DOT;

	// Timing
	specify
		(DOT -=> WL) = (0.0, 0.0);
	endspecify
endmodule
`endcelldefine
