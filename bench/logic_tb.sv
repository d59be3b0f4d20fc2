// lobtdc logic around the front-end model

`timescale 1ns / 1fs

module logic_tb #(
  parameter real VDD = 1.8,
  parameter real K = 0.35,
  parameter real RON = 6.0,
  parameter real C = 306.0e-12,
  parameter real T_D = 5.0,
  parameter real WAKE_NS = 2000.0,
  parameter real RING_NS = 40.0
);

  localparam real CLOCK_NS = 31.25;
  localparam int FRACTION_BITS = 14;
  localparam real R25_OHMS = 100.0e3;
  localparam real REFERENCE_OHMS = 100.0e3;
  localparam real B_KELVIN = 4250.0;
  localparam real T25_KELVIN = 298.15;
  localparam int COUNT_LIMIT = 65535;
  localparam int READING_CYCLES = 140000;
  localparam int STEP_CYCLES = 70000;
  localparam int PRINTED_FAILURES = 60;
  localparam logic [7:0] ERROR_CODE = 8'h80;

  logic       CLK = 1'b0;
  logic       EN;
  logic       TIMER;
  logic [3:0] INTERVAL = 4'd0;
  logic       WCLK;
  logic       RCLK;
  logic       TRIG;
  logic       PRE_B;
  logic       PD_NTC;
  logic       PD_REF;
  logic [7:0] CODE;
  logic       VALID;
  logic       WAKE_ENABLE;
  logic       RING_ENABLE;
  logic       SLEEP;
  logic       EN_C;
  logic       CLK_C;
  logic       PRE_B_C;
  logic       PD_NTC_C;
  logic       PD_REF_C;
  logic [7:0] CODE_C;
  logic       VALID_C;
  real        clock_ns = CLOCK_NS;
  logic       reading_on;
  logic       check_clock;
  real        r_ntc = REFERENCE_OHMS;
  real        r_ref = REFERENCE_OHMS;

  int    failures = 0;
  int    case_number = 0;
  string case_name = "start";
  bit    started = 1'b0;

  // Reading progress seen on the outputs: 1 first precharge, 2 reference
  // discharge, 3 second precharge, 4 thermistor discharge, 5 after it, 6 VALID
  int  milestone = 0;
  real reference_start;
  real thermistor_start;
  real reference_ns;
  real thermistor_ns;

  int         code_lead = 0;
  logic [7:0] last_code = ERROR_CODE;
  logic       last_valid = 1'b0;

  // Both macros, the conversion logic behind the always-on timer
  lobtdc_timer timer (.*);

  lobtdc_logic dut (
    .CLK(CLK_C),
    .EN(EN_C),
    .TRIG,
    .PRE_B(PRE_B_C),
    .PD_NTC(PD_NTC_C),
    .PD_REF(PD_REF_C),
    .CODE(CODE_C),
    .VALID(VALID_C)
  );

  lobtdc_frontend_model #(.VDD(VDD), .K(K), .RON(RON), .C(C), .T_D(T_D)) frontend (
    .PRE_B,
    .PD_NTC,
    .PD_REF,
    .r_ntc,
    .r_ref,
    .TRIG
  );

  always #(CLOCK_NS / 2.0) CLK = ~CLK;

  // Run the wake-up and ring oscillators while the timer enables them
  lobtdc_oscillator_stub wake (.enable(WAKE_ENABLE), .period_ns(WAKE_NS), .clock(WCLK));
  lobtdc_oscillator_stub ring (.enable(RING_ENABLE), .period_ns(RING_NS), .clock(RCLK));

  // A reading runs with EN high in host mode and with TIMER high in timer
  // mode, where the ring oscillator clocks it
  assign reading_on = EN === 1'b1 || TIMER === 1'b1;
  assign check_clock = TIMER === 1'b1 ? RCLK : CLK;

  // Report one failed check
  task automatic fail(input string reason);
    failures++;
    if (failures <= PRINTED_FAILURES)
      $display("FAIL case %0d %s at %0.3f ns: %s", case_number, case_name, $realtime, reason);
    else if (failures == PRINTED_FAILURES + 1)
      $display("further failures are counted and not printed");
  endtask

  // Follow the reading on the outputs
  always @(negedge PRE_B)
    if (reading_on) begin
      if (milestone == 0)
        milestone = 1;
      else if (milestone == 2)
        milestone = 3;
    end

  always @(posedge PD_REF)
    if (reading_on && milestone == 1) begin
      milestone = 2;
      reference_start = $realtime;
    end

  always @(posedge PD_NTC)
    if (reading_on && milestone == 3) begin
      milestone = 4;
      thermistor_start = $realtime;
    end

  always @(negedge PD_NTC)
    if (reading_on && milestone == 4)
      milestone = 5;

  always @(posedge VALID)
    if (reading_on)
      milestone = 6;

  // Keep the conversion logic's counts as it hands CODE over, because in
  // timer mode it is cleared and switched off right after
  int counted_ntc = -1;
  int counted_ref = -1;
  always @(posedge VALID_C) begin
    counted_ntc = dut.counter.count;
    counted_ref = dut.counter.reference_count;
  end

  // Time each discharge from its pull-down edge to the rise of TRIG
  always @(posedge TRIG)
    if (reading_on) begin
      if (milestone == 2 && PD_REF === 1'b1 && reference_ns < 0.0)
        reference_ns = $realtime - reference_start;
      if (milestone == 4 && PD_NTC === 1'b1 && thermistor_ns < 0.0)
        thermistor_ns = $realtime - thermistor_start;
    end

  // Check the EN-low values of every output
  task automatic check_enable_low(input string where);
    if (PRE_B !== 1'b1 || PD_REF !== 1'b1 || PD_NTC !== 1'b0 || CODE !== ERROR_CODE || VALID !== 1'b0)
      fail($sformatf("outputs off their EN-low values %s: PRE_B %b PD_REF %b PD_NTC %b CODE %h VALID %b",
                     where, PRE_B, PD_REF, PD_NTC, CODE, VALID));
  endtask

  // Check break before make on the switches
  task automatic check_switches();
    if (PD_REF === 1'b1 && PD_NTC === 1'b1)
      fail("both pull-downs on");
    if (PRE_B === 1'b0 && (PD_REF === 1'b1 || PD_NTC === 1'b1))
      fail($sformatf("precharge on with a pull-down: PD_REF %b PD_NTC %b", PD_REF, PD_NTC));
  endtask

  always @(PRE_B or PD_NTC or PD_REF)
    if (started)
      #0.01 check_switches();

  // VALID falls only as the reading ends
  always @(negedge VALID)
    if (started && reading_on)
      fail("VALID fell during a reading");

  // Check the settled outputs once a cycle, half a cycle after the clock edge
  always @(negedge check_clock)
    if (started) begin
      check_switches();
      if (!reading_on) begin
        check_enable_low("while EN is low");
        code_lead = 0;
      end else begin
        if (^{PRE_B, PD_NTC, PD_REF, CODE, VALID} === 1'bx)
          fail($sformatf("unknown output: PRE_B %b PD_REF %b PD_NTC %b CODE %b VALID %b",
                         PRE_B, PD_REF, PD_NTC, CODE, VALID));
        if (VALID === 1'b0 && CODE !== ERROR_CODE) begin
          code_lead++;
          if (code_lead == 2)
            fail($sformatf("CODE %h more than one cycle ahead of VALID", CODE));
        end else begin
          code_lead = 0;
        end
        if (VALID === 1'b1 && last_valid === 1'b0 && CODE !== last_code)
          fail($sformatf("CODE changed from %h to %h on the edge that raised VALID", last_code, CODE));
        if (VALID === 1'b1 && last_valid === 1'b1 && CODE !== last_code)
          fail($sformatf("CODE changed from %h to %h while VALID was high", last_code, CODE));
      end
      last_code = CODE;
      last_valid = VALID;
    end

  // Read one resistance in ohms, which must be given and not negative
  task automatic read_ohms(input string name, output real value);
    if (!$value$plusargs({name, "=%f"}, value))
      $fatal(1, "missing +%s", name);
    if (!(value >= 0.0))
      $fatal(1, "+%s must be a resistance in ohms", name);
  endtask

  // Discharge time of the model, used only to place an abort
  function automatic real discharge_ns(input real ohms);
    return (ohms + RON) * C * $ln(1.0 / K) * 1.0e9 + T_D;
  endfunction

  // Count that the logic must reach for a measured discharge time
  function automatic int expected_count(input real ns);
    real cycles;
    if (ns < 0.0)
      return COUNT_LIMIT;
    cycles = ns / clock_ns;
    if (cycles >= COUNT_LIMIT)
      return COUNT_LIMIT;
    return $rtoi(cycles);
  endfunction

  // Flag a discharge that ends too close to a clock edge for a sure count
  task automatic check_clear_of_edge(input string side, input real ns);
    real fraction;
    if (ns < 0.0 || ns >= COUNT_LIMIT * CLOCK_NS)
      return;
    fraction = ns / clock_ns - $rtoi(ns / clock_ns);
    if (fraction < 0.001 || fraction > 0.999)
      fail($sformatf("the %s discharge ends %0.4f cycle from a clock edge, too close for a sure count",
                     side, fraction < 0.5 ? fraction : 1.0 - fraction));
  endtask

  // Temperature in kelvin for a resistance ratio against the reference
  function automatic real ratio_kelvin(input real ratio);
    return 1.0 / (1.0 / T25_KELVIN + $ln(ratio * REFERENCE_OHMS / R25_OHMS) / B_KELVIN);
  endfunction

  // Step names of the sequencer, to confirm where an abort fell
  function automatic string step_state(input string step);
    if (step == "sync")          return "OFF";
    if (step == "precharge_ref") return "PRECHARGE_REF";
    if (step == "discharge_ref") return "DISCHARGE_REF";
    if (step == "precharge_ntc") return "PRECHARGE_NTC";
    if (step == "discharge_ntc") return "DISCHARGE_NTC";
    if (step == "divide")        return "DIVIDE";
    if (step == "search")        return "SEARCH";
    if (step == "done")          return "DONE";
    return "";
  endfunction

  function automatic string milestone_name(input int target);
    case (target)
      1:       return "the first precharge";
      2:       return "the reference discharge";
      3:       return "the second precharge";
      4:       return "the thermistor discharge";
      5:       return "the end of the thermistor discharge";
      default: return "VALID";
    endcase
  endfunction

  // Wait for a milestone, a bounded number of cycles
  task automatic wait_milestone(input int target, input int limit, output bit reached);
    int cycles;
    cycles = 0;
    while (milestone < target && cycles < limit) begin
      @(posedge CLK);
      cycles++;
    end
    reached = milestone >= target;
    if (!reached)
      fail($sformatf("%s did not come within %0d cycles", milestone_name(target), limit));
  endtask

  // Raise EN between clock edges
  task automatic raise_enable();
    milestone = 0;
    reference_ns = -1.0;
    thermistor_ns = -1.0;
    counted_ntc = -1;
    counted_ref = -1;
    repeat (4) @(posedge CLK);
    #7.3 EN = 1'b1;
  endtask

  // Drop EN between clock edges and check the outputs at once
  task automatic drop_enable(input string where);
    #5.1 EN = 1'b0;
    #0.01 check_enable_low(where);
    repeat (6) @(posedge CLK);
  endtask

  // Drop EN in the middle of one step of a reading
  task automatic abort_reading(input string step);
    bit    reached;
    string state;
    int    cycles;
    if (step_state(step) == "")
      $fatal(1, "unknown step %s", step);
    raise_enable();
    reached = 1'b1;
    // Icarus compares strings in if statements only, not in case items
    if (step == "sync") begin
      @(posedge CLK);
    end else if (step == "precharge_ref") begin
      wait_milestone(1, STEP_CYCLES, reached);
      repeat (256) @(posedge CLK);
    end else if (step == "discharge_ref") begin
      wait_milestone(2, STEP_CYCLES, reached);
      cycles = $rtoi(discharge_ns(r_ref) / CLOCK_NS / 2.0);
      repeat (cycles) @(posedge CLK);
    end else if (step == "precharge_ntc") begin
      wait_milestone(3, STEP_CYCLES, reached);
      repeat (64) @(posedge CLK);
    end else if (step == "discharge_ntc") begin
      wait_milestone(4, STEP_CYCLES, reached);
      cycles = $rtoi(discharge_ns(r_ntc) / CLOCK_NS / 2.0);
      repeat (cycles) @(posedge CLK);
    end else if (step == "divide") begin
      wait_milestone(5, STEP_CYCLES, reached);
      repeat (12) @(posedge CLK);
    end else if (step == "search") begin
      wait_milestone(5, STEP_CYCLES, reached);
      repeat (28) @(posedge CLK);
    end else begin
      wait_milestone(6, STEP_CYCLES, reached);
      repeat (10) @(posedge CLK);
    end
    #1 state = dut.sequencer.state.name();
    if (reached && state != step_state(step))
      fail($sformatf("the abort meant for %s fell in %s", step_state(step), state));
    $display("case %0d %s: EN dropped in %s", case_number, case_name, state);
    drop_enable($sformatf("just after EN fell in %s", state));
  endtask

  // Take one whole reading and check its code, in host mode or on the timer
  // with EN toggling when asked
  task automatic take_reading(input bit timer_mode = 1'b0, input bit toggle_enable = 1'b0);
    bit         reached;
    int         thermistor_count;
    int         reference_count;
    bit         failed_reading;
    real        ideal;
    real        exact;
    real        kelvin;
    real        ratio;
    real        tolerance;
    logic [7:0] code;
    if (timer_mode)
      raise_timer(toggle_enable);
    else
      raise_enable();
    wait_milestone(6, READING_CYCLES, reached);
    if (!reached) begin
      if (timer_mode)
        drop_timer("after a timer reading without VALID");
      else
        drop_enable("after a reading without VALID");
      return;
    end
    if (timer_mode)
      #(RING_NS / 2.0);
    else
      @(negedge CLK);
    code = CODE;

    // Counts from the model's discharge times
    check_clear_of_edge("reference", reference_ns);
    check_clear_of_edge("thermistor", thermistor_ns);
    reference_count = expected_count(reference_ns);
    thermistor_count = expected_count(thermistor_ns);
    check_target("ref_count", reference_count);
    check_target("ntc_count", thermistor_count);
    if (counted_ntc != thermistor_count)
      fail($sformatf("thermistor count %0d, expected %0d", counted_ntc, thermistor_count));
    if (counted_ref != reference_count % 4096)
      fail($sformatf("stored reference count %0d, expected %0d", counted_ref, reference_count % 4096));
    failed_reading = thermistor_count < 8 || thermistor_count >= COUNT_LIMIT
                     || reference_count < 256 || reference_count > 4095;

    if (failed_reading) begin
      $display("case %0d %s: R_ntc %0.1f ohm, R_ref %0.1f ohm, N_ntc %0d, N_ref %0d, CODE %h, expected %h",
               case_number, case_name, r_ntc, r_ref, thermistor_count, reference_count, code, ERROR_CODE);
      if (code !== ERROR_CODE)
        fail($sformatf("CODE %h for a failed reading, expected %h", code, ERROR_CODE));
    end else begin
      // Take 2T - 60 from the centred counts, whose own quantisation the count
      // checks above cover. Only the code rounding (half an LSB) and the
      // divider's truncation with the table's threshold rounding (1.5 quotient
      // LSB) remain to be allowed.
      ratio = (2.0 * thermistor_count + 1.0) / (2.0 * reference_count + 1.0);
      kelvin = ratio_kelvin(ratio);
      ideal = 2.0 * (kelvin - 273.15) - 60.0;
      tolerance = 0.5 + 2.0 * kelvin * kelvin / B_KELVIN * 1.5 / (ratio * 2.0 ** FRACTION_BITS);
      exact = 2.0 * (ratio_kelvin(thermistor_ns / reference_ns) - 273.15) - 60.0;

      // Beyond the table's ends the code must be exactly +127 or -127
      if (ideal > 127.0 || ideal < -127.0) begin
        ideal = ideal > 0.0 ? 127.0 : -127.0;
        tolerance = 0.5;
      end
      $display("case %0d %s: R_ntc %0.1f ohm, R_ref %0.1f ohm, N_ntc %0d, N_ref %0d, CODE %h (%0d), expected %0.3f within %0.3f, %0.3f from the times",
               case_number, case_name, r_ntc, r_ref, thermistor_count, reference_count, code,
               $signed(code), ideal, tolerance, exact);
      if (code === ERROR_CODE || ^code === 1'bx)
        fail($sformatf("CODE %h for a good reading, expected %0.3f", code, ideal));
      else if ($signed(code) - ideal > tolerance || ideal - $signed(code) > tolerance)
        fail($sformatf("CODE %0d, expected %0.3f within %0.3f", $signed(code), ideal, tolerance));
    end

    // Hold the code, then drop EN, or check the timer's power-down and drop TIMER
    if (timer_mode) begin
      #(6.0 * RING_NS);
      if (SLEEP !== 1'b1 || EN_C !== 1'b0 || RING_ENABLE !== 1'b0 || VALID !== 1'b1 || CODE !== code)
        fail($sformatf("not powered down after the timer reading: SLEEP %b EN_C %b RING %b VALID %b CODE %h",
                       SLEEP, EN_C, RING_ENABLE, VALID, CODE));
      repeat (12) @(posedge CLK);
      drop_timer("just after TIMER fell with VALID high");
    end else begin
      repeat (12) @(posedge CLK);
      drop_enable("just after EN fell with VALID high");
    end
  endtask

  // Raise TIMER between clock edges, with EN toggling through the reading
  // when asked, which timer mode must ignore
  task automatic raise_timer(input bit toggle_enable);
    milestone = 0;
    reference_ns = -1.0;
    thermistor_ns = -1.0;
    counted_ntc = -1;
    counted_ref = -1;
    clock_ns = RING_NS;
    repeat (4) @(posedge CLK);
    #7.3 TIMER = 1'b1;
    if (toggle_enable)
      fork
        while (TIMER === 1'b1 && milestone < 6) #(777.7) EN = ~EN;
      join_none
  endtask

  // Drop TIMER and check the outputs at once
  task automatic drop_timer(input string where);
    #5.1 EN = 1'b0;
    TIMER = 1'b0;
    #0.01 check_enable_low(where);
    clock_ns = CLOCK_NS;
    repeat (6) @(posedge CLK);
  endtask

  // Drop TIMER in the middle of a timer reading's reference discharge
  task automatic abort_timer();
    bit reached;
    int cycles;
    raise_timer(1'b0);
    wait_milestone(2, READING_CYCLES, reached);
    cycles = $rtoi(discharge_ns(r_ref) / CLOCK_NS / 2.0);
    repeat (cycles) @(posedge CLK);
    $display("case %0d %s: TIMER dropped in %s", case_number, case_name, dut.sequencer.state.name());
    drop_timer("just after TIMER fell in a timer reading");
  endtask

  // Compare a count with the one the case aims at, when it names one
  task automatic check_target(input string name, input int count);
    int target;
    if ($value$plusargs($sformatf("%s_%0d=%%d", name, case_number), target) && target != count)
      fail($sformatf("the model gives %0d counts where the case aims at %0d (%s)", count, target, name));
  endtask

  initial begin
    int    cases;
    string step;
    $display("logic_tb: model VDD %0.3f V, K %0.4f, RON %0.2f ohm, C %0.2f pF, T_D %0.2f ns",
             VDD, K, RON, C * 1.0e12, T_D);
    if (!$value$plusargs("cases=%d", cases) || cases < 1)
      $fatal(1, "missing +cases");

    // Start every flop at X, then clear both macros with TIMER and EN low
    #1 EN = 1'b0;
    TIMER = 1'b0;
    started = 1'b1;
    #0.01 check_enable_low("at the start");

    for (case_number = 1; case_number <= cases; case_number++) begin
      if (!$value$plusargs($sformatf("name_%0d=%%s", case_number), case_name))
        $fatal(1, "missing +name_%0d", case_number);
      read_ohms($sformatf("r_ntc_%0d", case_number), r_ntc);
      read_ohms($sformatf("r_ref_%0d", case_number), r_ref);

      // Take a timer reading, or abort a reading when asked, then take a whole one
      step = "";
      void'($value$plusargs($sformatf("abort_%0d=%%s", case_number), step));
      if (step == "timer")
        take_reading(1'b1, 1'b0);
      else if (step == "timer_toggle")
        take_reading(1'b1, 1'b1);
      else begin
        if (step == "timer_fall")
          abort_timer();
        else if (step != "")
          abort_reading(step);
        take_reading();
      end
    end

    $display("cases = %0d", cases);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
