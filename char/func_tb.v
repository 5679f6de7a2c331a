// yaqa char -- Verilog test bench of a cell model (template; yaqa::char::post
// fills in its keys, the words between at-signs): the same stimulus and sample
// times as char/func.sp; prints 'SAMPLE k bits' lines, one bit an output
// (@OUTS@). Run with iverilog -gspecify.
`timescale 1ns/1ps
module yaqa_func_tb;
	reg @INS@;
	wire @OUTS@;
	@CELL@ dut (@CONN@);
	initial begin
@STIM@
		$finish;
	end
endmodule
