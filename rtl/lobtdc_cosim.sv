// lobtdc logic for d_cosim
//
// vlnggen lists ports in its own order, so the logic is wrapped with one
// input vector and one output vector. The d_cosim vectors list the most
// significant bit first:
//   inputs  [2:0]  = CLK EN TRIG
//   outputs [11:0] = PRE_B PD_NTC PD_REF CODE0 CODE1 CODE2 CODE3 CODE4 CODE5
//                    CODE6 CODE7 VALID
// Instance, with lobtdc_cosim.so built by make cosim:
//   alogic [clk en trig] [pre_b pd_ntc pd_ref code0 code1 code2 code3 code4
//   + code5 code6 code7 valid] lobtdc_cosim
//   .model lobtdc_cosim d_cosim simulation="$ROOT/build/cosim/lobtdc_cosim.so"
//
// The Verilator model starts every flop at 0 and d_cosim evaluates it only
// on an input event, so the EN-low outputs appear at the first input edge
// (normally CLK) rather than at time zero.

module lobtdc_cosim (
  input  logic [2:0]  inputs,
  output logic [11:0] outputs
);

  logic [7:0] code;
  logic       enable = 1'b1;

  // Start the core's EN high and let it follow the pin from the first
  // evaluation. Verilator sees no falling EN when EN starts low, and the gated
  // clock reaches no flop, so this edge stands in for silicon's
  // level-sensitive clear.
  always @(inputs)
    enable = inputs[1];

  lobtdc_logic logic_core (
    .CLK(inputs[2]),
    .EN(enable),
    .TRIG(inputs[0]),
    .PRE_B(outputs[11]),
    .PD_NTC(outputs[10]),
    .PD_REF(outputs[9]),
    .CODE(code),
    .VALID(outputs[0])
  );

  // Put CODE0 first, as in the synthesised subcircuit
  for (genvar bit_index = 0; bit_index < 8; bit_index++) begin : code_bits
    assign outputs[8 - bit_index] = code[bit_index];
  end

endmodule
