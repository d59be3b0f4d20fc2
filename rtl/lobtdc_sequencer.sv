// lobtdc conversion sequencer

module lobtdc_sequencer #(
  parameter int FRACTION_BITS = 14,
  localparam int QUOTIENT_BITS = FRACTION_BITS + 8
) (
  input  logic                     CLK,
  input  logic                     EN,
  input  logic                     en_sync,
  input  logic                     trig_sync,
  input  logic [15:0]              count,
  input  logic                     saturated,
  input  logic                     reference_error,
  input  logic                     divider_busy,
  input  logic [QUOTIENT_BITS-1:0] quotient,
  input  logic [QUOTIENT_BITS-1:0] threshold,
  output logic                     PRE_B,
  output logic                     PD_NTC,
  output logic                     PD_REF,
  output logic [7:0]               CODE,
  output logic                     VALID,
  output logic                     count_clear,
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
  logic [8:0] timer;
  logic [2:0] search_bit;
  logic [7:0] search_index;
  logic [7:0] search_next;
  logic       discharge_end;
  logic       thermistor_error;
  logic       code_loaded;

  assign discharge_end = trig_sync || saturated;
  assign thermistor_error = saturated || count < 16'd8;

  // Try the next lower index bit. Entry 255 is zero, so it is never taken.
  assign search_bit = timer[2:0];
  assign table_index = search_index | (8'd1 << search_bit);
  assign search_next = quotient < threshold ? table_index : search_index;

  // Counter and divider controls
  assign count_clear = state == IDLE_BEFORE_REF || state == IDLE_BEFORE_NTC;
  assign count_run = state == DISCHARGE_REF || state == DISCHARGE_NTC;
  assign store_reference = state == DISCHARGE_REF && discharge_end;
  assign divide_start = state == IDLE_AFTER_NTC && !thermistor_error && !reference_error;

  // Step through the conversion
  always_comb begin
    next_state = state;
    case (state)
      OFF:             if (en_sync) next_state = IDLE_START;
      IDLE_START:      next_state = PRECHARGE_REF;
      PRECHARGE_REF:   if (timer == 0) next_state = IDLE_BEFORE_REF;
      IDLE_BEFORE_REF: next_state = DISCHARGE_REF;
      DISCHARGE_REF:   if (discharge_end) next_state = IDLE_AFTER_REF;
      IDLE_AFTER_REF:  next_state = PRECHARGE_NTC;
      PRECHARGE_NTC:   if (timer == 0) next_state = IDLE_BEFORE_NTC;
      IDLE_BEFORE_NTC: next_state = DISCHARGE_NTC;
      DISCHARGE_NTC:   if (discharge_end) next_state = IDLE_AFTER_NTC;
      IDLE_AFTER_NTC:  if (divide_start) next_state = DIVIDE; else next_state = DONE;
      DIVIDE:          if (!divider_busy) next_state = SEARCH;
      SEARCH:          if (search_bit == 0) next_state = DONE;
      DONE:            next_state = DONE;
      default:         next_state = OFF;
    endcase
  end

  always_ff @(posedge CLK or negedge EN)
    if (!EN)
      state <= OFF;
    else
      state <= next_state;

  // Load the precharge and search timer
  always_ff @(posedge CLK or negedge EN)
    if (!EN)
      timer <= '0;
    else if (state == IDLE_START)
      timer <= 9'(PRECHARGE_REF_CYCLES - 1);
    else if (state == IDLE_AFTER_REF)
      timer <= 9'(PRECHARGE_NTC_CYCLES - 1);
    else if (state == DIVIDE)
      timer <= 9'd7;
    else if (timer != 0)
      timer <= timer - 9'd1;

  // Switch outputs straight from flops, set from the next state. An idle
  // state sits between any two switch states, so they never overlap.
  always_ff @(posedge CLK or negedge EN)
    if (!EN) begin
      PRE_B <= 1'b1;
      PD_REF <= 1'b1;
      PD_NTC <= 1'b0;
    end else begin
      PRE_B <= !(next_state == PRECHARGE_REF || next_state == PRECHARGE_NTC);
      PD_REF <= next_state == OFF || next_state == DISCHARGE_REF
                || next_state == DIVIDE || next_state == SEARCH || next_state == DONE;
      PD_NTC <= next_state == DISCHARGE_NTC;
    end

  // Search the threshold table, one index bit a cycle
  always_ff @(posedge CLK or negedge EN)
    if (!EN)
      search_index <= '0;
    else if (state == SEARCH)
      search_index <= search_next;
    else
      search_index <= '0;

  // Load CODE, then raise VALID one edge later, so that a reader
  // sampling CODE on the rising edge of VALID takes the settled value
  always_ff @(posedge CLK or negedge EN)
    if (!EN) begin
      CODE <= ERROR_CODE;
      code_loaded <= 1'b0;
      VALID <= 1'b0;
    end else begin
      if (state == SEARCH && search_bit == 0) begin
        CODE <= search_next - 8'd127;
        code_loaded <= 1'b1;
      end else if (state == IDLE_AFTER_NTC && !divide_start) begin
        CODE <= ERROR_CODE;
        code_loaded <= 1'b1;
      end
      VALID <= code_loaded;
    end

endmodule
