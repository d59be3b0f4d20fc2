// lobtdc clock select

module lobtdc_clock_mux (
  input  logic select,
  input  logic clock_low,
  input  logic clock_high,
  output logic clock
);

`ifdef SYNTHESIS
  // Keep the select a kit clock mux, so that synthesis builds no logic from it
  sky130_fd_sc_hd__mux2_1 mux (
    .A0(clock_low),
    .A1(clock_high),
    .S(select),
    .X(clock)
  );
`else
  assign clock = select ? clock_high : clock_low;
`endif

endmodule
