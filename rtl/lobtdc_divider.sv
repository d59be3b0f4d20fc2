// lobtdc serial divider

module lobtdc_divider #(
  parameter int FRACTION_BITS = 14,
  localparam int QUOTIENT_BITS = FRACTION_BITS + 8
) (
  input  logic                     CLK,
  input  logic                     EN,
  input  logic                     start,
  input  logic [15:0]              thermistor_count,
  input  logic [11:0]              reference_count,
  output logic [QUOTIENT_BITS-1:0] quotient,
  output logic                     busy
);

  if (QUOTIENT_BITS % 2 != 0) begin : odd_quotient
    $error("lobtdc_divider takes two quotient bits a step and needs an even width");
  end

  // Q = (2 N_ntc + 1) 2^F / (2 N_ref + 1), two quotient bits a step and two
  // cycles a step. With N_ref >= 256 the quotient is below 2^(F+8), so the
  // division starts with the numerator's top nine bits already in the
  // remainder.
  localparam int STEPS = QUOTIENT_BITS / 2;

  logic [16:0] numerator;
  logic [12:0] denominator;
  logic [14:0] single;
  logic [14:0] double;
  logic [14:0] triple;
  logic [12:0] remainder;
  logic [14:0] partial;
  logic [15:0] less_single;
  logic [15:0] less_double;
  logic [15:0] less_triple;
  logic [1:0]  digit;
  logic [3:0]  steps;
  logic        phase;
  logic        step_clock;
  logic        triple_clock;
  logic        clock;

  assign numerator = {thermistor_count, 1'b1};
  assign denominator = {reference_count, 1'b1};
  assign single = 15'(denominator);
  assign double = 15'({denominator, 1'b0});
  assign partial = {remainder, quotient[QUOTIENT_BITS-1 -: 2]};
  assign busy = steps != 0;

  // Subtract the three multiples side by side and keep the largest that fits
  assign less_single = {1'b0, partial} - {1'b0, single};
  assign less_double = {1'b0, partial} - {1'b0, double};
  assign less_triple = {1'b0, partial} - {1'b0, triple};
  assign digit = !less_triple[15] ? 2'd3 : !less_double[15] ? 2'd2 : !less_single[15] ? 2'd1 : 2'd0;

  // Form three times the denominator once, at the start
  lobtdc_clock_gate triple_gate (
    .CLK,
    .enable(start),
    .GCLK(triple_clock)
  );

  always_ff @(posedge triple_clock or negedge EN)
    if (!EN)
      triple <= '0;
    else
      triple <= single + double;

  // Mark the second cycle of each step
  lobtdc_clock_gate step_gate (
    .CLK,
    .enable(start || busy),
    .GCLK(step_clock)
  );

  always_ff @(posedge step_clock or negedge EN)
    if (!EN)
      phase <= 1'b0;
    else
      phase <= busy && !phase;

  // Clock the registers at the start and on the second cycle of each step,
  // so that each step has two cycles
  lobtdc_clock_gate gate (
    .CLK,
    .enable(start || (busy && phase)),
    .GCLK(clock)
  );

  // Shift the dividend through the remainder, quotient bits in behind it
  always_ff @(posedge clock or negedge EN)
    if (!EN) begin
      remainder <= '0;
      quotient <= '0;
      steps <= '0;
    end else if (start) begin
      remainder <= {4'd0, numerator[16:8]};
      quotient <= {numerator[7:0], {FRACTION_BITS{1'b0}}};
      steps <= 4'(STEPS);
    end else begin
      case (digit)
        2'd3:    remainder <= less_triple[12:0];
        2'd2:    remainder <= less_double[12:0];
        2'd1:    remainder <= less_single[12:0];
        default: remainder <= partial[12:0];
      endcase
      quotient <= {quotient[QUOTIENT_BITS-3:0], digit};
      steps <= steps - 4'd1;
    end

endmodule
