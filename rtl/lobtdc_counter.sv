// lobtdc discharge counter

module lobtdc_counter (
  input  logic        CLK,
  input  logic        EN,
  input  logic        clear,
  input  logic        run,
  input  logic        trig_sync,
  input  logic        store_reference,
  output logic [15:0] count,
  output logic        saturated,
  output logic [11:0] reference_count,
  output logic        reference_error
);

  // The count is N = floor(t / Tclk), where t runs from the CLK edge that
  // turns the pull-down on (the edge that samples clear) to the rise of TRIG
  // at the D pin of the first synchroniser flop. A rise inside that flop's
  // setup and hold window can land in either neighbouring count. The
  // synchroniser shows TRIG two edges late, so the first two counting edges
  // after clear are skipped.
  localparam int SYNC_LATENCY = 2;

  logic [1:0] latency;

  assign saturated = &count;

  // Count the discharge, saturating at 65535
  always_ff @(posedge CLK or negedge EN)
    if (!EN) begin
      count <= '0;
      latency <= '0;
    end else if (clear) begin
      count <= '0;
      latency <= 2'(SYNC_LATENCY);
    end else if (run && !trig_sync) begin
      if (latency != 0)
        latency <= latency - 2'd1;
      else if (!saturated)
        count <= count + 16'd1;
    end

  // Keep the reference count and its range check
  always_ff @(posedge CLK or negedge EN)
    if (!EN) begin
      reference_count <= '0;
      reference_error <= 1'b0;
    end else if (store_reference) begin
      reference_count <= count[11:0];
      reference_error <= count < 16'd256 || count > 16'd4095;
    end

endmodule
