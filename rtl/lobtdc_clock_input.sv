// lobtdc clock input

module lobtdc_clock_input (
  input  logic CLK,
  input  logic EN,
  output logic clock
);

`ifdef SYNTHESIS
  // Stop CLK at this one small gate while EN is low, so that a running CLK
  // toggles no latch or tree buffer behind it
  sky130_fd_sc_hd__and2_1 gate (
    .A(CLK),
    .B(EN),
    .X(clock)
  );
`else
  assign clock = CLK && EN;
`endif

endmodule
