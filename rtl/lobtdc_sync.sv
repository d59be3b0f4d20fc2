// lobtdc input synchronisers

module lobtdc_sync (
  input  logic CLK,
  input  logic EN,
  input  logic TRIG,
  output logic en_sync,
  output logic trig_sync
);

  logic en_meta;
  logic trig_meta;

  // Release the enable two edges after EN rises. EN leaves the clear
  // asynchronously, which is safe because every flop outside this module
  // holds its cleared value until en_sync rises.
  always_ff @(posedge CLK or negedge EN)
    if (!EN) begin
      en_meta <= 1'b0;
      en_sync <= 1'b0;
    end else begin
      en_meta <= 1'b1;
      en_sync <= en_meta;
    end

  // Retime the trigger output
  always_ff @(posedge CLK or negedge EN)
    if (!EN) begin
      trig_meta <= 1'b0;
      trig_sync <= 1'b0;
    end else begin
      trig_meta <= TRIG;
      trig_sync <= trig_meta;
    end

endmodule
