// lobtdc isolation cell

module lobtdc_isolation #(
  parameter logic HIGH = 1'b0
) (
  input  logic A,
  input  logic isolate,
  output logic X
);

`ifdef SYNTHESIS
  // Hold the switched domain's output at its EN-low value while isolated
  if (HIGH) begin : high
    sky130_fd_sc_hd__lpflow_inputiso1p_1 gate (.A, .SLEEP(isolate), .X);
  end else begin : low
    sky130_fd_sc_hd__lpflow_inputiso0p_1 gate (.A, .SLEEP(isolate), .X);
  end
`else
  assign X = isolate ? HIGH : A;
`endif

endmodule
