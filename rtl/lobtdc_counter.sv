// lobtdc discharge counter

module lobtdc_counter (
  input  logic        CLK,
  input  logic        EN,
  input  logic        clear,
  input  logic        precharge,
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

  logic [3:0] count_low;
  logic [3:0] count_middle;
  logic [7:0] count_high;
  logic [1:0] latency;
  logic       counting;
  logic       increment;
  logic       low_clock;
  logic       middle_clock;
  logic       high_clock;
  logic       reference_clock;

  assign count = {count_high, count_middle, count_low};
  assign saturated = &count;

  // Time the precharge outright; count a discharge until TRIG, after the latency
  assign counting = run && !trig_sync;
  assign increment = precharge || (counting && latency == 0 && !saturated);

  // Clock each group of bits only when it changes. The upper groups see an
  // edge only on a carry out of the bits below, so they simply add one.
  lobtdc_clock_gate low_gate (
    .CLK,
    .enable(clear || precharge || counting),
    .GCLK(low_clock)
  );

  lobtdc_clock_gate middle_gate (
    .CLK,
    .enable(clear || (increment && &count_low)),
    .GCLK(middle_clock)
  );

  lobtdc_clock_gate high_gate (
    .CLK,
    .enable(clear || (increment && &count_low && &count_middle)),
    .GCLK(high_clock)
  );

  lobtdc_clock_gate reference_gate (
    .CLK,
    .enable(store_reference),
    .GCLK(reference_clock)
  );

  // Count the low bits and the latency
  always_ff @(posedge low_clock or negedge EN)
    if (!EN) begin
      count_low <= '0;
      latency <= '0;
    end else if (clear) begin
      count_low <= '0;
      latency <= 2'(SYNC_LATENCY);
    end else if (increment) begin
      count_low <= count_low + 4'd1;
    end else if (latency != 0) begin
      latency <= latency - 2'd1;
    end

  always_ff @(posedge middle_clock or negedge EN)
    if (!EN)
      count_middle <= '0;
    else if (clear)
      count_middle <= '0;
    else
      count_middle <= count_middle + 4'd1;

  always_ff @(posedge high_clock or negedge EN)
    if (!EN)
      count_high <= '0;
    else if (clear)
      count_high <= '0;
    else
      count_high <= count_high + 8'd1;

  // Keep the reference count and its range check
  always_ff @(posedge reference_clock or negedge EN)
    if (!EN) begin
      reference_count <= '0;
      reference_error <= 1'b0;
    end else begin
      reference_count <= count[11:0];
      reference_error <= count < 16'd256 || count > 16'd4095;
    end

endmodule
