// lobtdc always-on switch driver

module lobtdc_always_on_buffer (
  input  logic A,
  output logic X
);

`ifdef SYNTHESIS
  // Drive a pull-down's 276 um gate, as the benches' buf_4 does
  sky130_fd_sc_hd__buf_4 buffer (.A, .X);
`else
  assign X = A;
`endif

endmodule
