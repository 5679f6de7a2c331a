// yq_nand2_1 -- Verilog model of a yaqa cell (function and timing).
// Written by 'yaqa char verilog' from liberty/yq_stdcell_typ_1p20V_25C.lib: each specify
// path's (rise, fall) delays are cell_rise and cell_fall of its Liberty arc
// at input slew 0.0966 ns, load 0.0234 pF (spec values char.point.slew, char.point.load).
// Do not edit: 'yaqa char check' compares these delays with the Liberty file.
`timescale 1ns/1ps
`celldefine
module yq_nand2_1 (Y, A, B);

	output Y;
	input A, B;

	// Function

	wire int_fwire_0;

	and (int_fwire_0, A, B);
	not (Y, int_fwire_0);

	// Timing

	specify
		(posedge A => (Y : A)) = (0.239751, 0.262728);
		(negedge A => (Y : A)) = (0.239751, 0.262728);
		(posedge B => (Y : B)) = (0.24534, 0.26295);
		(negedge B => (Y : B)) = (0.24534, 0.26295);
	endspecify

endmodule
`endcelldefine
