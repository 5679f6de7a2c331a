// yq_dff_1 -- Verilog model of a yaqa cell (function and timing).
// Written by 'yaqa char verilog' from liberty/yq_stdcell_typ_1p20V_25C.lib: each specify
// path's (rise, fall) delays are cell_rise and cell_fall of its Liberty arc
// at input slew 0.0966 ns, load 0.0234 pF (spec values char.point.slew, char.point.load).
// Each timing check's limits are its Liberty constraint tables at constrained
// and related pin slew 0.0186 ns (spec char.point.constraint_slew); a violation
// toggles the notifier, which makes the state unknown.
// Do not edit: 'yaqa char check' compares these delays with the Liberty file.
`timescale 1ns/1ps
`celldefine
module yq_dff_1 (Q, Q_N, CLK, D);

	output Q, Q_N;
	input CLK, D;

	reg notifier;

	// Function

	// the ff group (IQ, IQN): clocked_on "CLK", next_state "D"
	reg IQ;
	wire IQN;

	always @(posedge CLK)
		IQ <= D;
	always @(notifier) IQ <= 1'bx;
	not (IQN, IQ);
	buf (Q, IQ);
	buf (Q_N, IQN);

	// Timing

	specify
		(posedge CLK => (Q +: D)) = (0.487288, 0.33071);
		(posedge CLK => (Q_N : D)) = (0.48184, 0.333319);
		$width (posedge CLK, 0.201705, 0, notifier);
		$width (negedge CLK, 0.431724, 0, notifier);
		$setuphold (posedge CLK, posedge D, 0.447481, -0.229855, notifier);
		$setuphold (posedge CLK, negedge D, 0.443602, -0.182507, notifier);
	endspecify

endmodule
`endcelldefine
