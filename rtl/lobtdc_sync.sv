// lobtdc input synchronisers

module lobtdc_sync (
  input  logic CLK,
  input  logic EN,
  input  logic TRIG,
  input  logic sample_trigger,
  output logic en_sync,
  output logic trig_sync
);

  logic clock;
  logic trigger;
  logic en_meta;
  logic trig_meta;

`ifdef SYNTHESIS
  // Take TRIG through one fixed buffer, which the flow places at the edge
  // that faces the trigger, so that the front end sees one known load. A
  // buf_1 switches earlier on the trigger's slow edge than a buf_2 does.
  sky130_fd_sc_hd__buf_1 trigger_buffer (
    .A(TRIG),
    .X(trigger)
  );
`else
  assign trigger = TRIG;
`endif

  // Clock until EN is through, then only while the trigger is timed. A rise
  // of EN while CLK is high gives a short first pulse here and nowhere else,
  // because every other gate is held shut by cleared flops; these flops
  // resolve it as they would any EN edge.
  lobtdc_clock_gate gate (
    .CLK,
    .enable(!en_sync || sample_trigger),
    .GCLK(clock)
  );

  // Release the enable two edges after EN rises. EN leaves the clear
  // asynchronously, which is safe because every flop outside this module
  // holds its cleared value until en_sync rises.
  always_ff @(posedge clock or negedge EN)
    if (!EN) begin
      en_meta <= 1'b0;
      en_sync <= 1'b0;
    end else begin
      en_meta <= 1'b1;
      en_sync <= en_meta;
    end

  // Retime the trigger output
  always_ff @(posedge clock or negedge EN)
    if (!EN) begin
      trig_meta <= 1'b0;
      trig_sync <= 1'b0;
    end else begin
      trig_meta <= trigger;
      trig_sync <= trig_meta;
    end

endmodule
