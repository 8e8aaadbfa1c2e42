// gd_senseamp: clocked StrongARM latch sense amplifier.
// Behavioural model written from the cell's function (guidedot-rom). Pins as views/cdl/gd_senseamp.cdl; like
// the kit's sg13g2_stdcell.v the supply pins (VDD, VSS) are left out unless USE_POWER_PINS is
// defined (then ports with the CDL's directions, not used by the function).
//
// DL and REF are analog in the circuit. Here they are logic with this meaning:
//   DL = 0: the data line is below REF (a programmed bit pulled it down by the bitline swing),
//   DL = 1: the data line is above REF (a blank bit, the line stayed precharged).
// REF is the shared reference level; it carries no logic value of its own and the model does
// not read it (tie it to anything, e.g. 1'b1; the STA view has no arc from it).
// SAE low: precharge, Q = QB = 0. SAE rising: the latch decides once, Q = (DL below REF) = !DL,
// QB = !Q, and holds that while SAE stays high whatever DL does afterwards.
// Timing arcs in the specify block (rising_edge, falling_edge, setup/hold, min_pulse_width) match views/lib/guidedot_<corner>.lib (tests/test_43_verilog.py);
// the delays come from the Liberty through SDF, so the specify values are 0 as in the kit's model.
`timescale 1ns/10ps
`celldefine
module gd_senseamp (Q, QB, DL, REF, SAE
`ifdef USE_POWER_PINS
    , VDD, VSS
`endif
);
	output Q, QB;
	input DL, REF, SAE;
`ifdef USE_POWER_PINS
	inout VDD, VSS;
`endif
	reg notifier;
	reg decision;            // 1: DL was below REF at the rising edge of SAE

	// Function
	initial decision = 1'bx;
	always @(posedge SAE) decision <= !DL;
	always @(notifier) decision <= 1'bx;    // a setup / hold violation: the latch may go either way
	assign Q = SAE & decision;
	assign QB = SAE & !decision;

	// Timing
	specify
		(posedge SAE => (Q -: DL)) = (0.0, 0.0);
		(posedge SAE => (QB +: DL)) = (0.0, 0.0);
		(negedge SAE => (Q : SAE)) = (0.0, 0.0);     // precharge: Q and QB fall with SAE
		(negedge SAE => (QB : SAE)) = (0.0, 0.0);
		$setuphold (posedge SAE, posedge DL, 0.0, 0.0, notifier);
		$setuphold (posedge SAE, negedge DL, 0.0, 0.0, notifier);
		$width (posedge SAE, 0.0, 0, notifier);
	endspecify
endmodule
`endcelldefine
