// lobtdc conversion sequencer

module lobtdc_sequencer #(
  parameter int FRACTION_BITS = 14,
  localparam int QUOTIENT_BITS = FRACTION_BITS + 8
) (
  input  logic                     CLK,
  input  logic                     EN,
  input  logic                     en_sync,
  input  logic [15:0]              count,
  input  logic                     saturated,
  input  logic                     trig_sync,
  input  logic                     reference_error,
  input  logic                     divider_busy,
  input  logic [QUOTIENT_BITS-1:0] quotient,
  input  logic [QUOTIENT_BITS-1:0] threshold,
  output logic                     PRE_B,
  output logic                     PD_NTC,
  output logic                     PD_REF,
  output logic [7:0]               CODE,
  output logic                     VALID,
  output logic                     sample_trigger,
  output logic                     count_clear,
  output logic                     count_precharge,
  output logic                     count_run,
  output logic                     store_reference,
  output logic                     divide_start,
  output logic [7:0]               table_index
);

  typedef enum logic [3:0] {
    OFF,
    IDLE_START,
    PRECHARGE_REF,
    IDLE_BEFORE_REF,
    DISCHARGE_REF,
    IDLE_AFTER_REF,
    PRECHARGE_NTC,
    IDLE_BEFORE_NTC,
    DISCHARGE_NTC,
    IDLE_AFTER_NTC,
    DIVIDE,
    SEARCH,
    DONE
  } state_t;

  localparam int PRECHARGE_REF_CYCLES = 512;
  localparam int PRECHARGE_NTC_CYCLES = 128;
  localparam logic [7:0] ERROR_CODE = 8'h80;

  state_t     state;
  state_t     next_state;
  logic       phase;
  logic [7:0] probe;
  logic [7:0] search_index;
  logic [7:0] search_next;
  logic       search_step;
  logic       search_last;
  logic       discharge_end;
  logic       thermistor_error;
  logic       state_enable;
  logic       state_clock;
  logic       search_clock;
  logic       code_clock;

  assign discharge_end = trig_sync || saturated;
  assign thermistor_error = saturated || count < 16'd8;

  // Try the index bit in probe, highest first. Both registers are zero
  // outside the search, so the table's index rests at 0. Entry 255 is zero,
  // so it is never taken.
  assign table_index = search_index | probe;
  assign search_next = quotient < threshold ? table_index : search_index;

  // Take each search step over two cycles, the second one marked by phase
  assign search_step = state == SEARCH && phase;
  assign search_last = search_step && probe[0];

  // Counter, synchroniser and divider controls
  assign count_clear = state == IDLE_BEFORE_REF || state == IDLE_AFTER_REF || state == IDLE_BEFORE_NTC;
  assign count_precharge = state == PRECHARGE_REF || state == PRECHARGE_NTC;
  assign count_run = state == DISCHARGE_REF || state == DISCHARGE_NTC;
  assign sample_trigger = count_precharge || count_run
                          || state == IDLE_BEFORE_REF || state == IDLE_BEFORE_NTC;
  assign store_reference = state == DISCHARGE_REF && discharge_end;
  assign divide_start = state == IDLE_AFTER_NTC && !thermistor_error && !reference_error;

  // Step through the conversion, the counter timing both precharges
  always_comb begin
    next_state = state;
    case (state)
      OFF:             if (en_sync) next_state = IDLE_START;
      IDLE_START:      next_state = PRECHARGE_REF;
      PRECHARGE_REF:   if (count == 16'(PRECHARGE_REF_CYCLES - 1)) next_state = IDLE_BEFORE_REF;
      IDLE_BEFORE_REF: next_state = DISCHARGE_REF;
      DISCHARGE_REF:   if (discharge_end) next_state = IDLE_AFTER_REF;
      IDLE_AFTER_REF:  next_state = PRECHARGE_NTC;
      PRECHARGE_NTC:   if (count == 16'(PRECHARGE_NTC_CYCLES - 1)) next_state = IDLE_BEFORE_NTC;
      IDLE_BEFORE_NTC: next_state = DISCHARGE_NTC;
      DISCHARGE_NTC:   if (discharge_end) next_state = IDLE_AFTER_NTC;
      IDLE_AFTER_NTC:  if (divide_start) next_state = DIVIDE; else next_state = DONE;
      DIVIDE:          if (!divider_busy) next_state = SEARCH;
      SEARCH:          if (search_last) next_state = DONE;
      DONE:            next_state = DONE;
      default:         next_state = OFF;
    endcase
  end

  // Clock the state wherever it may change, every search cycle and once
  // more to raise VALID. After that no flop sees an edge until EN falls. The
  // enable is a cheap superset of a change, because it must settle before
  // the gates, ahead of the registers' own tree: a precharge can end only
  // where the low count bits are all ones, and a discharge only on TRIG or
  // with the high count bits all ones.
  always_comb
    case (state)
      OFF:                          state_enable = en_sync;
      PRECHARGE_REF, PRECHARGE_NTC: state_enable = &count[3:0];
      DISCHARGE_REF, DISCHARGE_NTC: state_enable = trig_sync || &count[15:8];
      DIVIDE:                       state_enable = !divider_busy;
      DONE:                         state_enable = !VALID;
      default:                      state_enable = 1'b1;
    endcase

  lobtdc_clock_gate state_gate (
    .CLK,
    .enable(state_enable),
    .GCLK(state_clock)
  );

  // Switch outputs straight from flops, set from the next state. An idle
  // state sits between any two switch states, so they never overlap.
  always_ff @(posedge state_clock or negedge EN)
    if (!EN) begin
      state <= OFF;
      phase <= 1'b0;
      PRE_B <= 1'b1;
      PD_REF <= 1'b1;
      PD_NTC <= 1'b0;
      VALID <= 1'b0;
    end else begin
      state <= next_state;
      phase <= state == SEARCH && !phase;
      PRE_B <= !(next_state == PRECHARGE_REF || next_state == PRECHARGE_NTC);
      PD_REF <= next_state == OFF || next_state == DISCHARGE_REF
                || next_state == DIVIDE || next_state == SEARCH || next_state == DONE;
      PD_NTC <= next_state == DISCHARGE_NTC;
      VALID <= state == DONE;
    end

  // Clock the search once as the division ends and once a step
  lobtdc_clock_gate search_gate (
    .CLK,
    .enable((state == DIVIDE && !divider_busy) || search_step),
    .GCLK(search_clock)
  );

  // Search the threshold table, one index bit a step, and leave both
  // registers at zero after the last step
  always_ff @(posedge search_clock or negedge EN)
    if (!EN) begin
      probe <= '0;
      search_index <= '0;
    end else if (state == DIVIDE) begin
      probe <= 8'h80;
      search_index <= '0;
    end else begin
      probe <= probe >> 1;
      search_index <= probe[0] ? 8'd0 : search_next;
    end

  // Load CODE at the last step, one edge before VALID rises, so that a
  // reader sampling CODE on the rising edge of VALID takes the settled
  // value. A failed reading leaves CODE at its cleared value.
  lobtdc_clock_gate code_gate (
    .CLK,
    .enable(search_last),
    .GCLK(code_clock)
  );

  always_ff @(posedge code_clock or negedge EN)
    if (!EN)
      CODE <= ERROR_CODE;
    else
      CODE <= search_next - 8'd127;

endmodule
