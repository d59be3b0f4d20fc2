// lobtdc clock gate

module lobtdc_clock_gate (
  input  logic CLK,
  input  logic enable,
  output logic GCLK
);

`ifdef SYNTHESIS
  // Map onto the kit's latch-based gate, which the flow keeps ahead of the tree
  sky130_fd_sc_hd__dlclkp_1 gate (
    .CLK,
    .GATE(enable),
    .GCLK
  );
`else
  // Hold the enable while CLK is high, so an enable edge never cuts a clock pulse
  logic enable_latched;

  always_latch
    if (!CLK)
      enable_latched = enable;

  assign GCLK = CLK && enable_latched;
`endif

endmodule
