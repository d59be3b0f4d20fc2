// lobtdc always-on switch driver

module lobtdc_always_on_buffer #(
  parameter bit PULL_DOWN = 1'b0
) (
  input  logic A,
  output logic X
);

`ifdef SYNTHESIS
  if (PULL_DOWN) begin : pull_down
    // Drive a pull-down's 276 um gate with the kit's strongest buffer, because
    // the delay into that gate adds to every discharge and does not cancel
    sky130_fd_sc_hd__buf_16 buffer (.A, .X);
  end else begin : precharge
    // Drive the precharge switch's gate, whose timing the 512 and 128 cycles absorb
    sky130_fd_sc_hd__buf_4 buffer (.A, .X);
  end
`else
  assign X = A;
`endif

endmodule
