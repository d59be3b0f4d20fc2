// lobtdc timer testbench

`timescale 1ns / 1ps

module lobtdc_timer_tb;

  localparam real CLOCK_NS = 31.25;
  localparam real SENSE_RISE_NS = 150.0;

  // Scaled wake-up period, so that an interval lasts 128 of them in a short run
  real wake_ns = 2000.0;
  real ring_ns = 25.0;
  real ref_ns = 31000.0;
  real ntc_ns = 39500.0;

  logic       TIMER = 1'bx;
  logic [3:0] INTERVAL = 4'd0;
  logic       EN = 1'bx;
  logic       CLK = 1'b0;
  logic       WCLK;
  logic       RCLK;
  logic       TRIG;
  logic       PRE_B_C;
  logic       PD_NTC_C;
  logic       PD_REF_C;
  logic [7:0] CODE_C;
  logic       VALID_C;
  logic       WAKE_ENABLE;
  logic       RING_ENABLE;
  logic       SLEEP;
  logic       EN_C;
  logic       CLK_C;
  logic       PRE_B;
  logic       PD_NTC;
  logic       PD_REF;
  logic [7:0] CODE;
  logic       VALID;

  lobtdc_timer timer (.*);

  lobtdc_logic conversion (
    .CLK(CLK_C),
    .EN(EN_C),
    .TRIG,
    .PRE_B(PRE_B_C),
    .PD_NTC(PD_NTC_C),
    .PD_REF(PD_REF_C),
    .CODE(CODE_C),
    .VALID(VALID_C)
  );

  // Run the clocks: CLK always, the oscillators while enabled
  always #(CLOCK_NS / 2.0) CLK = ~CLK;

  lobtdc_oscillator_stub wake (.enable(WAKE_ENABLE), .period_ns(wake_ns), .clock(WCLK));
  lobtdc_oscillator_stub ring (.enable(RING_ENABLE), .period_ns(ring_ns), .clock(RCLK));

  // Model the front end from the always-on drivers
  lobtdc_discharge_stub #(.SENSE_RISE_NS(SENSE_RISE_NS)) frontend (.*);

  // Count wake-up periods
  int wake_edges = 0;
  always @(posedge WCLK) wake_edges++;

  // Record each reading's start, in wake-up periods since TIMER rose
  int valid_at_start = 0;
  int starts = 0;
  int start_edges[$];
  always @(posedge EN_C)
    if (TIMER) begin
      starts++;
      start_edges.push_back(wake_edges);
      #(0.1);
      if (VALID !== 1'b0) begin
        valid_at_start++;
        $display("VALID high as reading %0d starts at %0.3f ns", starts, $realtime);
      end
    end

  // Check the power-down order: EN_C falls and isolation closes before SLEEP
  // rises, within four ring cycles of the capture
  int order_errors = 0;
  int slow_power_downs = 0;
  int ring_edges_since_valid = -1;
  real enable_fall = -1.0;
  always @(negedge EN_C) enable_fall = $realtime;
  always @(posedge VALID) if (TIMER) ring_edges_since_valid = 0;
  always @(posedge RCLK) if (ring_edges_since_valid >= 0) ring_edges_since_valid++;
  always @(posedge SLEEP)
    if (TIMER && ring_edges_since_valid >= 0) begin
      if (EN_C !== 1'b0 || !(enable_fall < $realtime) || PRE_B !== 1'b1 || PD_REF !== 1'b1 || PD_NTC !== 1'b0) begin
        order_errors++;
        $display("power-down order broken at %0.3f ns: EN_C %b PRE_B %b PD_REF %b PD_NTC %b",
                 $realtime, EN_C, PRE_B, PD_REF, PD_NTC);
      end
      if (ring_edges_since_valid > 4) begin
        slow_power_downs++;
        $display("power-down %0d ring cycles after VALID", ring_edges_since_valid);
      end
      ring_edges_since_valid = -1;
    end

  // Count edges at the always-on macro's clocked registers once VALID is
  // high in host mode
  bit host_after_valid = 1'b0;
  int timer_clock_edges_after_valid = 0;
  always @(posedge VALID) if (!TIMER && EN === 1'b1) host_after_valid = 1'b1;
  always @(negedge EN) host_after_valid = 1'b0;
  always @(posedge timer.capture_clock) if (host_after_valid) timer_clock_edges_after_valid++;
  always @(posedge timer.prescaler_clock) if (host_after_valid) timer_clock_edges_after_valid++;

  // Flag unknown outputs after the first nanosecond
  int unknown_outputs = 0;
  always @(PRE_B or PD_NTC or PD_REF or CODE or VALID or SLEEP or EN_C or CLK_C or RING_ENABLE or WAKE_ENABLE)
    if ($realtime > 2.0 && ^{PRE_B, PD_NTC, PD_REF, CODE, VALID, SLEEP, EN_C, CLK_C, RING_ENABLE, WAKE_ENABLE} === 1'bx) begin
      unknown_outputs++;
      $display("unknown output at %0.3f ns", $realtime);
    end

  // Check the EN-low state of every output
  int enable_low_errors = 0;
  task automatic check_enable_low(input string where);
    if (PRE_B !== 1'b1 || PD_REF !== 1'b1 || PD_NTC !== 1'b0 || CODE !== 8'h80 || VALID !== 1'b0
        || SLEEP !== 1'b1 || EN_C !== 1'b0 || RING_ENABLE !== 1'b0) begin
      enable_low_errors++;
      $display("not in the EN-low state %s at %0.3f ns: PRE_B %b PD_REF %b PD_NTC %b CODE %h VALID %b SLEEP %b EN_C %b RING %b",
               where, $realtime, PRE_B, PD_REF, PD_NTC, CODE, VALID, SLEEP, EN_C, RING_ENABLE);
    end
  endtask

  // Toggle EN throughout timer mode when asked to
  bit toggle_enable = 1'b0;
  always begin
    #(7777.0);
    if (toggle_enable && TIMER) EN = ~EN;
  end

  // Time EN_C against EN in host mode
  real enable_rise = -1.0;
  real enable_c_rise = -1.0;
  always @(posedge EN) if (!TIMER) enable_rise = $realtime;
  always @(posedge EN_C) if (!TIMER) enable_c_rise = $realtime;

  // Wait for VALID in timer mode and print the code
  task automatic timer_reading(input int number);
    @(posedge VALID);
    #(ring_ns * 8.0);
    $display("timer_code_%0d = %0d", number, $signed(CODE));
    $display("timer_ref_count_%0d = %0d", number, conversion.counter.reference_count);
  endtask

  initial begin
    string scenario;
    int readings;
    if (!$value$plusargs("scenario=%s", scenario)) scenario = "interval";
    void'($value$plusargs("wake_ns=%f", wake_ns));
    void'($value$plusargs("ring_ns=%f", ring_ns));
    void'($value$plusargs("ref_ns=%f", ref_ns));
    void'($value$plusargs("ntc_ns=%f", ntc_ns));
    if (!$value$plusargs("readings=%d", readings)) readings = 3;
    toggle_enable = $test$plusargs("toggle_enable");

    // Start every flop at X, then hold TIMER and EN low as through the supplies' ramp
    #(1.0);
    TIMER = 1'b0;
    EN = 1'b0;
    #(100.0);
    check_enable_low("after reset");

    if (scenario == "interval" || scenario == "interval_change") begin
      INTERVAL = 4'd0;
      TIMER = 1'b1;
      for (int number = 1; number <= readings; number++) begin
        timer_reading(number);
        if (scenario == "interval_change" && number == 1) begin
          #(40.0 * wake_ns);
          INTERVAL = 4'd1;
        end
      end
      // Print the intervals, start to start, in wake-up periods
      $display("first_start_periods = %0d", start_edges[0]);
      for (int index = 1; index < start_edges.size(); index++)
        $display("interval_%0d_periods = %0d", index, start_edges[index] - start_edges[index - 1]);
    end else if (scenario == "timer_fall") begin
      TIMER = 1'b1;
      @(posedge EN_C);
      #(ref_ns / 2.0);
      TIMER = 1'b0;
      #(1.0);
      check_enable_low("after TIMER fell");
      #(5.0 * CLOCK_NS);
      check_enable_low("five cycles after TIMER fell");
    end else if (scenario == "timer_rise") begin
      EN = 1'b1;
      @(posedge PD_REF);
      #(ref_ns / 2.0);
      TIMER = 1'b1;
      #(1.0);
      check_enable_low("after TIMER rose");
      EN = 1'b0;
      #(5.0 * CLOCK_NS);
      check_enable_low("five cycles after TIMER rose");
    end else if (scenario == "host") begin
      for (int number = 1; number <= readings; number++) begin
        EN = 1'b1;
        @(posedge VALID);
        #(64.0 * CLOCK_NS);
        $display("host_code_%0d = %0d", number, $signed(CODE));
        $display("host_ref_count_%0d = %0d", number, conversion.counter.reference_count);
        $display("host_ntc_count_%0d = %0d", number, conversion.counter.count);
        $display("host_enable_delay_cycles = %0d", int'((enable_c_rise - enable_rise) / CLOCK_NS + 0.5));
        EN = 1'b0;
        #(3.0 * CLOCK_NS);
        check_enable_low("after EN fell");
      end
    end else begin
      $display("unknown scenario %s", scenario);
      $finish;
    end

    $display("starts = %0d", starts);
    $display("timer_clock_edges_after_valid = %0d", timer_clock_edges_after_valid);
    $display("valid_at_start = %0d", valid_at_start);
    $display("order_errors = %0d", order_errors);
    $display("slow_power_downs = %0d", slow_power_downs);
    $display("unknown_outputs = %0d", unknown_outputs);
    $display("enable_low_errors = %0d", enable_low_errors);
    $display("done = 1");
    $finish;
  end

  // Stop a run that hangs
  initial begin
    #(50_000_000.0);
    $display("timeout = 1");
    $finish;
  end

endmodule
