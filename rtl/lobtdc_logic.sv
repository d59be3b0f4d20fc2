// lobtdc conversion logic

module lobtdc_logic (
  input  logic       CLK,
  input  logic       EN,
  input  logic       TRIG,
  output logic       PRE_B,
  output logic       PD_NTC,
  output logic       PD_REF,
  output logic [7:0] CODE,
  output logic       VALID
);

  // Quotient fraction bits, which must match the generated table
  localparam int FRACTION_BITS = 14;
  localparam int QUOTIENT_BITS = FRACTION_BITS + 8;

  logic                     clock_enabled;
  logic                     clock;
  logic                     en_sync;
  logic                     trig_sync;
  logic [15:0]              count;
  logic                     saturated;
  logic [11:0]              reference_count;
  logic                     reference_error;
  logic                     sample_trigger;
  logic                     count_clear;
  logic                     count_precharge;
  logic                     count_run;
  logic                     store_reference;
  logic                     divide_start;
  logic                     divider_busy;
  logic [QUOTIENT_BITS-1:0] quotient;
  logic [7:0]               table_index;
  logic [QUOTIENT_BITS-1:0] threshold;

  // Stop the clock at its input while EN is low, and behind one gate once
  // VALID has risen. Each register group has its own gate behind these.
  lobtdc_clock_input clock_input (
    .CLK,
    .EN,
    .clock(clock_enabled)
  );

  lobtdc_clock_gate reading_gate (
    .CLK(clock_enabled),
    .enable(!VALID),
    .GCLK(clock)
  );

  lobtdc_sync sync (
    .CLK(clock),
    .EN,
    .TRIG,
    .sample_trigger,
    .en_sync,
    .trig_sync
  );

  lobtdc_sequencer #(.FRACTION_BITS(FRACTION_BITS)) sequencer (
    .CLK(clock),
    .EN,
    .en_sync,
    .count,
    .saturated,
    .trig_sync,
    .reference_error,
    .divider_busy,
    .quotient,
    .threshold,
    .PRE_B,
    .PD_NTC,
    .PD_REF,
    .CODE,
    .VALID,
    .sample_trigger,
    .count_clear,
    .count_precharge,
    .count_run,
    .store_reference,
    .divide_start,
    .table_index
  );

  lobtdc_counter counter (
    .CLK(clock),
    .EN,
    .clear(count_clear),
    .precharge(count_precharge),
    .run(count_run),
    .trig_sync,
    .store_reference,
    .count,
    .saturated,
    .reference_count,
    .reference_error
  );

  lobtdc_divider #(.FRACTION_BITS(FRACTION_BITS)) divider (
    .CLK(clock),
    .EN,
    .start(divide_start),
    .thermistor_count(count),
    .reference_count,
    .quotient,
    .busy(divider_busy)
  );

  lobtdc_table #(.FRACTION_BITS(FRACTION_BITS)) thresholds (
    .index(table_index),
    .threshold
  );

endmodule
