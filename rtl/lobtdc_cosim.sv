// lobtdc logic for d_cosim
//
// vlnggen lists ports in its own order, so both macros are wrapped with one
// input vector and one output vector. The d_cosim vectors list the most
// significant bit first:
//   inputs  [9:0]  = CLK EN TRIG TIMER INTERVAL3 INTERVAL2 INTERVAL1 INTERVAL0
//                    WCLK RCLK
//   outputs [14:0] = PRE_B PD_NTC PD_REF CODE0 CODE1 CODE2 CODE3 CODE4 CODE5
//                    CODE6 CODE7 VALID SLEEP RING_ENABLE WAKE_ENABLE
// Instance, with lobtdc_cosim.so built by make cosim:
//   alogic [clk en trig timer interval3 interval2 interval1 interval0 wclk rclk]
//   + [pre_b pd_ntc pd_ref code0 code1 code2 code3 code4 code5 code6 code7
//   + valid sleep ring_enable wake_enable] lobtdc_cosim
//   .model lobtdc_cosim d_cosim simulation="$ROOT/build/cosim/lobtdc_cosim.so"
//
// The Verilator model starts every flop at 0 and d_cosim evaluates it only
// on an input event, so the cleared outputs appear at the third input edge
// rather than at time zero.

module lobtdc_cosim (
  input  logic [9:0]  inputs,
  output logic [14:0] outputs
);

  logic [1:0] stage = 2'd0;
  logic       timer;
  logic       enable;
  logic       enable_c;
  logic       clock_c;
  logic       pre_b_c;
  logic       pd_ntc_c;
  logic       pd_ref_c;
  logic [7:0] code_c;
  logic       valid_c;
  logic [7:0] code;

  // Walk both macros through their clears over the first three input
  // events, before the pins take over. Verilator starts every flop at 0 and
  // sees no falling edge on an input that starts low, so these edges stand in
  // for silicon's level-sensitive clears: EN low arms the host path, EN high
  // releases the shared clear, and the pins' EN low then clears CODE to 0x80
  // as the conversion macro's EN falls and clears it.
  always @(inputs)
    if (stage != 2'd3)
      stage = stage + 2'd1;

  assign timer = stage == 2'd3 ? inputs[6] : 1'b0;
  assign enable = stage == 2'd3 ? inputs[8] : stage != 2'd1;

  lobtdc_timer timer_core (
    .TIMER(timer),
    .INTERVAL(inputs[5:2]),
    .EN(enable),
    .CLK(inputs[9]),
    .WCLK(inputs[1]),
    .RCLK(inputs[0]),
    .PRE_B_C(pre_b_c),
    .PD_NTC_C(pd_ntc_c),
    .PD_REF_C(pd_ref_c),
    .CODE_C(code_c),
    .VALID_C(valid_c),
    .WAKE_ENABLE(outputs[0]),
    .RING_ENABLE(outputs[1]),
    .SLEEP(outputs[2]),
    .EN_C(enable_c),
    .CLK_C(clock_c),
    .PRE_B(outputs[14]),
    .PD_NTC(outputs[13]),
    .PD_REF(outputs[12]),
    .CODE(code),
    .VALID(outputs[3])
  );

  lobtdc_logic logic_core (
    .CLK(clock_c),
    .EN(stage == 2'd3 ? enable_c : 1'b1),
    .TRIG(inputs[7]),
    .PRE_B(pre_b_c),
    .PD_NTC(pd_ntc_c),
    .PD_REF(pd_ref_c),
    .CODE(code_c),
    .VALID(valid_c)
  );

  // Put CODE0 first, as in the synthesised subcircuit
  for (genvar bit_index = 0; bit_index < 8; bit_index++) begin : code_bits
    assign outputs[11 - bit_index] = code[bit_index];
  end

endmodule
