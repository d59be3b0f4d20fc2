// lobtdc logic testbench

`timescale 1ns / 1ps

module lobtdc_tb;

  localparam real CLOCK_NS = 31.25;
  localparam real SENSE_RISE_NS = 150.0;
  localparam int READING_CYCLES = 140000;

  logic       CLK = 1'b0;
  logic       EN;
  logic       TRIG;
  logic       PRE_B;
  logic       PD_NTC;
  logic       PD_REF;
  logic [7:0] CODE;
  logic       VALID;

  int  readings;
  real ref_ns;
  real ntc_ns;
  real precharge_start = -1.0;
  bit  started = 1'b0;
  int  unknown_outputs = 0;
  int  overlaps = 0;
  int  invalid_codes = 0;
  int  enable_low_errors = 0;
  int  late_codes = 0;
  int  early_codes = 0;
  int  code_lead = 0;
  int  short_clock_pulses = 0;
  int  timeouts = 0;
  logic [7:0] last_code;
  logic       last_valid;

  lobtdc_logic dut (.*);

  always #(CLOCK_NS / 2.0) CLK = ~CLK;

  // Model the front end: TRIG is high while SENSE is below the trip level
  lobtdc_discharge_stub #(.SENSE_RISE_NS(SENSE_RISE_NS)) frontend (.*);

  // Flag unknown outputs on any change
  always @(PRE_B or PD_NTC or PD_REF or CODE or VALID)
    if (started && ^{PRE_B, PD_NTC, PD_REF, CODE, VALID} === 1'bx) begin
      unknown_outputs++;
      $display("unknown output at %0.3f ns: PRE_B %b PD_NTC %b PD_REF %b CODE %b VALID %b",
               $realtime, PRE_B, PD_NTC, PD_REF, CODE, VALID);
    end

  // Check the settled outputs once a cycle
  always @(negedge CLK)
    if (started) begin
      if (^{PRE_B, PD_NTC, PD_REF, CODE, VALID} === 1'bx)
        unknown_outputs++;
      if ((!PRE_B && (PD_REF || PD_NTC)) || (PD_REF && PD_NTC))
        overlaps++;
      // CODE may lead VALID by one cycle, never more
      if (!VALID && CODE !== 8'h80) begin
        code_lead++;
        if (code_lead > 1)
          invalid_codes++;
      end else begin
        code_lead = 0;
      end
      if (last_valid === 1'b0 && VALID === 1'b1 && CODE !== last_code)
        early_codes++;
      if (last_valid === 1'b1 && VALID && CODE !== last_code)
        late_codes++;
      if (EN === 1'b0)
        check_enable_low("cycle");
      last_code = CODE;
      last_valid = VALID;
    end

  // Flag gated clock pulses shorter than 40 % of the period. The clock input
  // gate cuts a pulse where EN falls, while every flop is cleared, and only
  // the synchronisers' clock may start a short pulse where EN rises.
  real enable_rise = -1.0;
  real enable_fall = -1.0;
  always @(posedge EN) enable_rise = $realtime;
  always @(negedge EN) enable_fall = $realtime;

  task automatic check_clock_edge(input string name, input bit synchroniser, inout real last_edge);
    if (last_edge >= 0.0 && $realtime - last_edge < 0.4 * CLOCK_NS && $realtime != enable_fall
        && !(synchroniser && last_edge == enable_rise)) begin
      short_clock_pulses++;
      $display("short clock pulse on %s at %0.3f ns: %0.3f ns", name, $realtime, $realtime - last_edge);
    end
    last_edge = $realtime;
  endtask

  // Count edges at every flop's clock once VALID is high
  bit after_valid = 1'b0;
  int clock_edges_after_valid = 0;
  always @(posedge VALID) if (EN === 1'b1) after_valid = 1'b1;
  always @(negedge EN) after_valid = 1'b0;

  task automatic check_after_valid(input string name);
    if (after_valid && EN === 1'b1) begin
      clock_edges_after_valid++;
      $display("clock edge on %s at %0.3f ns after VALID", name, $realtime);
    end
  endtask

  task automatic watch_clock(input string name, input bit synchroniser, input logic level,
                             inout real last_edge);
    check_clock_edge(name, synchroniser, last_edge);
    if (level === 1'b1)
      check_after_valid(name);
  endtask

  // Watch the clock of every flop group
  real reading_edge = -1.0;
  real sync_edge = -1.0;
  real state_edge = -1.0;
  real search_edge = -1.0;
  real code_edge = -1.0;
  real low_edge = -1.0;
  real middle_edge = -1.0;
  real high_edge = -1.0;
  real reference_edge = -1.0;
  real divider_edge = -1.0;
  real step_edge = -1.0;
  real triple_edge = -1.0;
  always @(dut.clock) watch_clock("clock", 1'b1, dut.clock, reading_edge);
  always @(dut.sync.clock) watch_clock("sync.clock", 1'b1, dut.sync.clock, sync_edge);
  always @(dut.sequencer.state_clock)
    watch_clock("sequencer.state_clock", 1'b0, dut.sequencer.state_clock, state_edge);
  always @(dut.sequencer.search_clock)
    watch_clock("sequencer.search_clock", 1'b0, dut.sequencer.search_clock, search_edge);
  always @(dut.sequencer.code_clock)
    watch_clock("sequencer.code_clock", 1'b0, dut.sequencer.code_clock, code_edge);
  always @(dut.counter.low_clock) watch_clock("counter.low_clock", 1'b0, dut.counter.low_clock, low_edge);
  always @(dut.counter.middle_clock)
    watch_clock("counter.middle_clock", 1'b0, dut.counter.middle_clock, middle_edge);
  always @(dut.counter.high_clock) watch_clock("counter.high_clock", 1'b0, dut.counter.high_clock, high_edge);
  always @(dut.counter.reference_clock)
    watch_clock("counter.reference_clock", 1'b0, dut.counter.reference_clock, reference_edge);
  always @(dut.divider.clock) watch_clock("divider.clock", 1'b0, dut.divider.clock, divider_edge);
  always @(dut.divider.step_clock)
    watch_clock("divider.step_clock", 1'b0, dut.divider.step_clock, step_edge);
  always @(dut.divider.triple_clock)
    watch_clock("divider.triple_clock", 1'b0, dut.divider.triple_clock, triple_edge);

  // Report each precharge length
  always @(negedge PRE_B) precharge_start = $realtime;
  always @(posedge PRE_B)
    if (precharge_start >= 0.0)
      $display("precharge_cycles = %0d", $rtoi(($realtime - precharge_start) / CLOCK_NS + 0.5));

  task automatic check_enable_low(input string where);
    if (PRE_B !== 1'b1 || PD_REF !== 1'b1 || PD_NTC !== 1'b0 || CODE !== 8'h80 || VALID !== 1'b0) begin
      enable_low_errors++;
      $display("enable low (%s) at %0.3f ns: PRE_B %b PD_NTC %b PD_REF %b CODE %b VALID %b",
               where, $realtime, PRE_B, PD_NTC, PD_REF, CODE, VALID);
    end
  endtask

  // Read one discharge time, which must be given and positive
  task automatic read_time(input string name, output real value);
    if (!$value$plusargs({name, "=%f"}, value))
      $fatal(1, "missing +%s", name);
    if (!(value > 0.0))
      $fatal(1, "+%s must be a positive time in ns", name);
  endtask

  task automatic take_reading(input int reading);
    int edges;
    int cycles;
    int abort_cycles;
    read_time($sformatf("ref_ns_%0d", reading), ref_ns);
    read_time($sformatf("ntc_ns_%0d", reading), ntc_ns);

    // Raise EN between clock edges
    repeat (5) @(posedge CLK);
    #7.3 EN = 1'b1;

    // Drop EN part way through when asked, and check the outputs at once
    if ($value$plusargs($sformatf("abort_cycles_%0d=%%d", reading), abort_cycles)) begin
      repeat (abort_cycles) @(posedge CLK);
      #5.1 EN = 1'b0;
      #0.01 check_enable_low("abort");
      $display("reading %0d aborted_at_cycle = %0d", reading, abort_cycles);
      repeat (20) @(posedge CLK);
      return;
    end

    // Count edges until the first precharge starts
    edges = 0;
    do begin
      @(posedge CLK);
      edges++;
      #1;
    end while (PRE_B !== 1'b0 && edges < 100);
    $display("precharge_start_edges = %0d", edges);

    // Wait for VALID a bounded number of cycles
    cycles = 0;
    while (VALID !== 1'b1 && cycles < READING_CYCLES) begin
      @(posedge CLK);
      cycles++;
    end
    if (VALID !== 1'b1) begin
      timeouts++;
      $display("timeout in reading %0d", reading);
    end
    #1;
    $display("reading %0d code = %0d code_hex = %02h valid = %b ref_count = %0d ref_error = %b ntc_count = %0d quotient = %0d",
             reading, $signed(CODE), CODE, VALID, dut.counter.reference_count,
             dut.counter.reference_error, dut.counter.count, dut.divider.quotient);

    // Hold the code, then drop EN between clock edges
    repeat (20) @(posedge CLK);
    #11.9 EN = 1'b0;
    #0.01 check_enable_low("fall");
    repeat (20) @(posedge CLK);
  endtask

  // Raise and drop EN at every phase of CLK, aborting each reading
  task automatic sweep_enable_phase(input int steps);
    for (int step = 0; step < steps; step++) begin
      @(posedge CLK);
      #(CLOCK_NS * step / steps) EN = 1'b1;
      repeat (3) @(posedge CLK);
      // Keep the fall 0.3 ns off the falling CLK edge, where the outputs are checked
      #(CLOCK_NS * ((step * 7) % steps) / steps + 0.3) EN = 1'b0;
      #0.01 check_enable_low("phase");
      repeat (2) @(posedge CLK);
    end
    $display("enable_phase_steps = %0d", steps);
  endtask

  initial begin
    int phase_steps;
    if (!$value$plusargs("readings=%d", readings))
      readings = 1;

    // Start every flop at X, then drive EN low while CLK runs
    #2 EN = 1'b0;
    started = 1'b1;
    #0.01 check_enable_low("start");

    if ($value$plusargs("enable_phase_steps=%d", phase_steps))
      sweep_enable_phase(phase_steps);

    for (int reading = 1; reading <= readings; reading++)
      take_reading(reading);

    $display("unknown_outputs = %0d", unknown_outputs);
    $display("overlaps = %0d", overlaps);
    $display("invalid_codes = %0d", invalid_codes);
    $display("late_codes = %0d", late_codes);
    $display("early_codes = %0d", early_codes);
    $display("short_clock_pulses = %0d", short_clock_pulses);
    $display("clock_edges_after_valid = %0d", clock_edges_after_valid);
    $display("enable_low_errors = %0d", enable_low_errors);
    $display("timeouts = %0d", timeouts);
    $finish;
  end

endmodule
