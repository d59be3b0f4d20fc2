// lobtdc clock input

module lobtdc_clock_input (
  input  logic CLK,
  input  logic EN,
  output logic clock
);

`ifdef SYNTHESIS
  // Stop CLK at this one small gate while EN is low, so that a running CLK
  // toggles no latch or tree buffer behind it. CLK takes B, the NMOS at
  // ground, because on A, beside the output, it would recharge the stack's
  // middle node from VDD on every cycle with EN low.
  sky130_fd_sc_hd__and2_1 gate (
    .A(EN),
    .B(CLK),
    .X(clock)
  );
`else
  assign clock = CLK && EN;
`endif

endmodule
