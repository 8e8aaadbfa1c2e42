// gd_outlatch: set-reset latch of two NOR2 with an output inverter (behind gd_senseamp).
// Behavioural model written from the cell's function (guidedot-rom). Pins as views/cdl/gd_outlatch.cdl; like
// the kit's sg13g2_stdcell.v the supply pins (VDD, VSS) are left out unless USE_POWER_PINS is
// defined (then ports with the CDL's directions, not used by the function).
// S = 1: DOUT = 1; R = 1 (S = 0): DOUT = 0; S = R = 0: hold. S = R = 1 (which the sense
// amplifier never drives) gives DOUT = 1 as in the circuit (QIB = NOR(S, QI) = 0); leaving it
// for S = R = 0 at once is a race in the circuit, which the model does not show (it holds 1).
// Timing arcs in the specify block match views/lib/guidedot_<corner>.lib (tests/test_43_verilog.py);
// the delays come from the Liberty through SDF, so the specify values are 0 as in the kit's model.
`timescale 1ns/10ps
`celldefine
module gd_outlatch (DOUT, S, R
`ifdef USE_POWER_PINS
    , VDD, VSS
`endif
);
	output DOUT;
	input S, R;
`ifdef USE_POWER_PINS
	inout VDD, VSS;
`endif
	reg state;
	reg notifier;

	// Function
	initial state = 1'bx;
	always @(notifier) state = 1'bx;     // a pulse too short: the latch may not have flipped
	always @(S or R)
		if (S === 1'b1) state = 1'b1;
		else if (R === 1'b1) state = 1'b0;
		else if (S !== 1'b0 || R !== 1'b0) state = 1'bx;   // an unknown input
	assign DOUT = state;

	// Timing
	specify
		(S +=> DOUT) = (0.0, 0.0);   // set: DOUT rises (Liberty statetable, combinational arc)
		(R -=> DOUT) = (0.0, 0.0);   // reset: DOUT falls
		$width (posedge S, 0.0, 0, notifier);
		$width (posedge R, 0.0, 0, notifier);
	endspecify
endmodule
`endcelldefine
