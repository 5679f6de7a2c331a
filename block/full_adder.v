// full_adder.v -- the behavioural full adder of the block's synthesis gate
// (`yaqa block`, gate synth): Yosys maps it with ABC onto the cells of the
// typical yq Liberty alone, and the mapped netlist is simulated with the yq
// Verilog models. The function is the full adder of Development of an
// Ultra-Low Voltage Digital Cell Library..., section 2.4.2: three binary
// inputs summed into a 2-bit result, the sum bit and the carry.
// Module and port names: spec/block.spec (block.synth.design, block.synth.ports).
module full_adder (a, b, ci, s, co);
  input a, b, ci;
  output s, co;
  assign {co, s} = a + b + ci;
endmodule
