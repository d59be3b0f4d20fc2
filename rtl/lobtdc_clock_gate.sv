// lobtdc clock gate

module lobtdc_clock_gate (
  input  logic CLK,
  input  logic EN,
  output logic GCLK
);

`ifdef SYNTHESIS
  // Map onto the kit's latch-based gate, which the flow keeps ahead of the tree
  sky130_fd_sc_hd__dlclkp_4 gate (
    .CLK,
    .GATE(EN),
    .GCLK
  );
`else
  // Hold the enable while CLK is high, so an EN edge never cuts a clock pulse
  logic enable_latched;

  always_latch
    if (!CLK)
      enable_latched = EN;

  assign GCLK = CLK && enable_latched;
`endif

endmodule
