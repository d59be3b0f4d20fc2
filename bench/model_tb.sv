// lobtdc model transfer sweep

`timescale 1ns / 1fs

module model_tb;

  parameter real VDD = 1.8;
  parameter real K = 0.35;
  parameter real RON = 15.0;
  parameter real C = 300.0e-12;
  parameter real T_D = 5.0;

  localparam real CLOCK_NS = 31.25;
  localparam int READING_CYCLES = 40000;

  logic       CLK = 1'b0;
  logic       EN;
  logic       TRIG;
  logic       PRE_B;
  logic       PD_NTC;
  logic       PD_REF;
  logic [7:0] CODE;
  logic       VALID;
  real        r_ntc = 100.0e3;
  real        r_ref = 100.0e3;

  lobtdc_logic dut (.*);

  lobtdc_frontend_model #(.VDD(VDD), .K(K), .RON(RON), .C(C), .T_D(T_D)) front_end (
    .PRE_B,
    .PD_NTC,
    .PD_REF,
    .r_ntc,
    .r_ref,
    .TRIG
  );

  always #(CLOCK_NS / 2.0) CLK = ~CLK;

  initial begin
    real first;
    real step;
    real celsius;
    int  count;
    int  cycles;

    if (!$value$plusargs("first=%f", first) || !$value$plusargs("step=%f", step)
        || !$value$plusargs("count=%d", count))
      $fatal(1, "give +first, +step and +count");
    $display("parameters %.9g %.9g %.9g %.9g %.9g", VDD, K, RON, C, T_D);

    // Start every flop at X, then clear them with EN low
    #2 EN = 1'b0;

    for (int reading = 0; reading < count; reading++) begin
      // Set the thermistor while EN is low
      celsius = first + step * reading;
      r_ntc = 100.0e3 * $exp(4250.0 * (1.0 / (celsius + 273.15) - 1.0 / 298.15));
      repeat (4) @(posedge CLK);
      #7.3 EN = 1'b1;

      // Wait for VALID a bounded number of cycles
      cycles = 0;
      while (VALID !== 1'b1 && cycles < READING_CYCLES) begin
        @(posedge CLK);
        cycles++;
      end
      if (VALID !== 1'b1)
        $fatal(1, "no VALID in reading %0d", reading);
      $display("reading %0d %.4f %.3f %0d", reading, celsius, r_ntc, $signed(CODE));
      #11.9 EN = 1'b0;
    end

    $display("readings = %0d", count);
    $finish;
  end

endmodule
