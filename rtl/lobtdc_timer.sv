// lobtdc always-on timer

module lobtdc_timer (
  input  logic       TIMER,
  input  logic [3:0] INTERVAL,
  input  logic       EN,
  input  logic       CLK,
  input  logic       WCLK,
  input  logic       RCLK,
  input  logic       PRE_B_C,
  input  logic       PD_NTC_C,
  input  logic       PD_REF_C,
  input  logic [7:0] CODE_C,
  input  logic       VALID_C,
  output logic       WAKE_ENABLE,
  output logic       RING_ENABLE,
  output logic       SLEEP,
  output logic       EN_C,
  output logic       CLK_C,
  output logic       PRE_B,
  output logic       PD_NTC,
  output logic       PD_REF,
  output logic [7:0] CODE,
  output logic       VALID
);

  // Host delay of EN_C, counted on the prescaler's low bits
  localparam int HOST_DELAY_BITS = 7;
  localparam int PRESCALER_BITS = HOST_DELAY_BITS + 15;

  logic                      host_clock;
  logic                      host_armed;
  logic                      host_run;
  logic                      host_enable;
  logic                      prescaler_source;
  logic                      prescaler_clock;
  logic                      prescaler_clear_n;
  logic [PRESCALER_BITS-1:0] prescaler;
  logic [PRESCALER_BITS-1:0] terminal;
  logic [3:0]                interval;
  logic                      timer_ready;
  logic                      timer_request;
  logic                      timer_acknowledge;
  logic                      timer_power;
  logic                      timer_run;
  logic                      timer_stop;
  logic                      power;
  logic                      enable_c;
  logic                      isolate;
  logic                      shared_clear_n;
  logic                      pre_b_iso;
  logic                      pd_ntc_iso;
  logic                      pd_ref_iso;
  logic [7:0]                code_iso;
  logic                      valid_iso;
  logic                      capture_clock;
  logic                      captured;
  logic                      valid_hold;

  // Hold the wake-up oscillator off in host mode
  assign WAKE_ENABLE = TIMER;

  // Stop CLK at one small gate while EN is low
  lobtdc_clock_input host_gate (
    .CLK,
    .EN,
    .clock(host_clock)
  );

  // Arm the host path only once EN has been low with TIMER low, so that
  // TIMER falling with EN high starts no reading
  always_latch
    if (TIMER)
      host_armed = 1'b0;
    else if (!EN)
      host_armed = 1'b1;

  assign host_run = !TIMER && EN && host_armed;

  // Clock the prescaler from the wake-up oscillator in timer mode and from
  // CLK in host mode, where its low bits time EN_C
  lobtdc_clock_mux prescaler_mux (
    .select(TIMER),
    .clock_low(host_clock),
    .clock_high(WCLK),
    .clock(prescaler_source)
  );

  // Stop the prescaler's clock in host mode once the delay has run out
  lobtdc_clock_gate prescaler_gate (
    .CLK(prescaler_source),
    .enable(TIMER || !prescaler[HOST_DELAY_BITS]),
    .GCLK(prescaler_clock)
  );

  // Start timer mode on the first wake-up edge after TIMER rises
  always_ff @(posedge WCLK or negedge TIMER)
    if (!TIMER)
      timer_ready <= 1'b0;
    else
      timer_ready <= 1'b1;

  // Count wake-up periods, or CLK cycles up to the host delay
  assign prescaler_clear_n = TIMER ? timer_ready : host_run;
  assign terminal = (PRESCALER_BITS'(1) << (HOST_DELAY_BITS + 32'(interval))) - PRESCALER_BITS'(1);

  always_ff @(posedge prescaler_clock or negedge prescaler_clear_n)
    if (!prescaler_clear_n)
      prescaler <= '0;
    else if (TIMER)
      prescaler <= prescaler == terminal ? '0 : prescaler + PRESCALER_BITS'(1);
    else
      prescaler <= prescaler + PRESCALER_BITS'(1);

  // Sample INTERVAL at the start of each interval
  always_ff @(posedge WCLK or negedge TIMER)
    if (!TIMER)
      interval <= '0;
    else if (!timer_ready || prescaler == terminal)
      interval <= INTERVAL;

  // Request power at the end of each interval by toggling the request, and
  // acknowledge it from the reading's own clock once the reading is done
  always_ff @(posedge WCLK or negedge TIMER)
    if (!TIMER)
      timer_request <= 1'b0;
    else if (timer_ready && prescaler == terminal)
      timer_request <= !timer_request;

  assign timer_power = timer_request ^ timer_acknowledge;

  // Start the reading one wake-up edge later, from the cleared logic
  always_ff @(posedge WCLK or negedge timer_power)
    if (!timer_power)
      timer_run <= 1'b0;
    else
      timer_run <= 1'b1;

  // Power down after the capture: EN_C low and isolation closed a cycle
  // after VALID, then the switch and the ring oscillator off
  always_ff @(posedge RCLK or negedge timer_power)
    if (!timer_power)
      timer_stop <= 1'b0;
    else
      timer_stop <= timer_stop || (captured && valid_hold);

  always_ff @(posedge RCLK or negedge TIMER)
    if (!TIMER)
      timer_acknowledge <= 1'b0;
    else if (timer_stop)
      timer_acknowledge <= timer_request;

  // Raise the host path's EN_C on the falling edge of CLK after the delay,
  // so that the conversion logic's input gate passes whole clock pulses
  always_ff @(negedge host_clock or negedge host_run)
    if (!host_run)
      host_enable <= 1'b0;
    else
      host_enable <= prescaler[HOST_DELAY_BITS];

  // Select the mode's controls
  assign power = TIMER ? timer_power : host_run;
  assign enable_c = TIMER ? timer_run && !timer_stop : host_run && host_enable;
  assign SLEEP = !power;
  assign EN_C = enable_c;
  assign RING_ENABLE = TIMER && timer_run;
  assign isolate = !enable_c;

  lobtdc_clock_mux conversion_mux (
    .select(TIMER),
    .clock_low(host_clock),
    .clock_high(RCLK),
    .clock(CLK_C)
  );

  // Isolate the switched domain's outputs while EN_C is low
  lobtdc_isolation #(.HIGH(1'b1)) pre_b_isolation (.A(PRE_B_C), .isolate, .X(pre_b_iso));
  lobtdc_isolation #(.HIGH(1'b0)) pd_ntc_isolation (.A(PD_NTC_C), .isolate, .X(pd_ntc_iso));
  lobtdc_isolation #(.HIGH(1'b1)) pd_ref_isolation (.A(PD_REF_C), .isolate, .X(pd_ref_iso));
  lobtdc_isolation #(.HIGH(1'b0)) valid_isolation (.A(VALID_C), .isolate, .X(valid_iso));
  for (genvar bit_index = 0; bit_index < 8; bit_index++) begin : code_isolation
    lobtdc_isolation #(.HIGH(1'b0)) isolation (.A(CODE_C[bit_index]), .isolate, .X(code_iso[bit_index]));
  end

  // Drive the front end's switch gates from the always-on domain
  lobtdc_always_on_buffer pre_b_buffer (.A(pre_b_iso), .X(PRE_B));
  lobtdc_always_on_buffer #(.PULL_DOWN(1)) pd_ntc_buffer (.A(pd_ntc_iso), .X(PD_NTC));
  lobtdc_always_on_buffer #(.PULL_DOWN(1)) pd_ref_buffer (.A(pd_ref_iso), .X(PD_REF));

  // Clear the shared registers with EN low in host mode, and as TIMER rises
  // until the first wake-up edge
  assign shared_clear_n = TIMER ? timer_ready : host_run;

  // Stop the capture registers' clock once VALID has risen, until the next
  // reading starts
  lobtdc_clock_gate capture_gate (
    .CLK(CLK_C),
    .enable(!valid_hold || (enable_c && !captured)),
    .GCLK(capture_clock)
  );

  // Capture CODE_C once VALID_C rises
  always_ff @(posedge capture_clock or negedge shared_clear_n)
    if (!shared_clear_n)
      CODE <= 8'h80;
    else if (valid_iso && !captured)
      CODE <= code_iso;

  always_ff @(posedge capture_clock or negedge enable_c)
    if (!enable_c)
      captured <= 1'b0;
    else if (valid_iso)
      captured <= 1'b1;

  // Raise VALID one cycle after the capture, and drop it as a reading starts
  always_ff @(posedge capture_clock or negedge shared_clear_n)
    if (!shared_clear_n)
      valid_hold <= 1'b0;
    else if (enable_c)
      valid_hold <= captured;

  assign VALID = valid_hold && !(enable_c && !captured);

endmodule
