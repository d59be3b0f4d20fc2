// lobtdc routed logic energy run

`timescale 1ns / 1ps

module lobtdc_energy_tb;

  // Typical front end; the logic's energy hardly depends on these values
  localparam real VDD = 1.8;
  localparam real K = 0.35;
  localparam real RON = 6.0;
  localparam real C = 306.0e-12;
  localparam real T_D = 5.0;

  localparam real PERIOD = 31.25;
  localparam int  IDLE_CYCLES = 20;
  localparam int  MAX_CYCLES = 8000;

  logic       CLK = 1'b0;
  logic       EN = 1'b0;
  logic       TRIG;
  logic       PRE_B;
  logic       PD_NTC;
  logic       PD_REF;
  logic [7:0] CODE;
  logic       VALID;
  real        r_ntc = 100.0e3 * $exp(4250.0 * (1.0 / 293.15 - 1.0 / 298.15));
  real        r_ref = 100.0e3;
  real        en_rise;
  real        valid_rise;
  string      vcd;
  bit         dump;
  int         hold_cycles;
  int         clock_edges_after_valid = 0;
  bit         after_valid = 1'b0;

  lobtdc_logic dut (
    .CLK,
    .EN,
    .TRIG,
    .PRE_B,
    .PD_NTC,
    .PD_REF,
    .CODE,
    .VALID
  );

  lobtdc_frontend_model #(.VDD(VDD), .K(K), .RON(RON), .C(C), .T_D(T_D)) front_end (
    .PRE_B,
    .PD_NTC,
    .PD_REF,
    .r_ntc,
    .r_ref,
    .TRIG
  );

  always #(PERIOD / 2.0) CLK = !CLK;

  // Count edges behind the gate that every flop's clock passes through
  always @(posedge dut.\reading_gate.gate .GCLK)
    if (after_valid)
      clock_edges_after_valid++;

  initial begin
    dump = $value$plusargs("vcd=%s", vcd);
    if (!$value$plusargs("hold_cycles=%d", hold_cycles))
      hold_cycles = 0;
    if (!dump && hold_cycles == 0)
      $fatal(1, "energy: give +vcd=FILE, +hold_cycles=N or both");

    // Hold EN low, then raise it away from a clock edge
    #(IDLE_CYCLES * PERIOD + 7.0);
    if (CODE !== 8'h80 || VALID !== 1'b0 || PRE_B !== 1'b1 || PD_REF !== 1'b1 || PD_NTC !== 1'b0)
      $fatal(1, "energy: outputs CODE %h VALID %b PRE_B %b PD_REF %b PD_NTC %b are not in the EN-low state",
             CODE, VALID, PRE_B, PD_REF, PD_NTC);

    // Record every net of the routed top from EN rise to VALID rise
    if (dump) begin
      $dumpfile(vcd);
      $dumpvars(0, dut);
    end
    en_rise = $realtime;
    EN = 1'b1;

    fork
      wait (VALID === 1'b1);
      repeat (MAX_CYCLES) @(posedge CLK);
    join_any
    disable fork;
    if (VALID !== 1'b1)
      $fatal(1, "energy: VALID did not rise within %0d cycles", MAX_CYCLES);
    valid_rise = $realtime;
    if (dump)
      $dumpflush;

    // Hold EN high with VALID up, away from the dumped reading
    if (hold_cycles > 0) begin
      after_valid = 1'b1;
      repeat (hold_cycles) @(posedge CLK);
      $display("clock_edges_after_valid = %0d", clock_edges_after_valid);
    end

    $display("en_rise_ns = %.3f", en_rise);
    $display("valid_rise_ns = %.3f", valid_rise);
    $display("code = %0d", $signed(CODE));
    $finish;
  end

endmodule
