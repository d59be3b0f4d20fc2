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

  // Q = (2 N_ntc + 1) 2^F / (2 N_ref + 1), one quotient bit a cycle.
  // With N_ref >= 256 the quotient is below 2^(F+8), so the division
  // starts with the numerator's top nine bits already in the remainder.
  logic [16:0] numerator;
  logic [12:0] denominator;
  logic [12:0] remainder;
  logic [13:0] partial;
  logic        quotient_bit;
  logic [4:0]  steps;
  logic        clock;

  assign numerator = {thermistor_count, 1'b1};
  assign denominator = {reference_count, 1'b1};
  assign partial = {remainder, quotient[QUOTIENT_BITS-1]};
  assign quotient_bit = partial >= {1'b0, denominator};
  assign busy = steps != 0;

  // Clock the divider only while it divides
  lobtdc_clock_gate gate (
    .CLK,
    .enable(start || busy),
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
      steps <= 5'(QUOTIENT_BITS);
    end else begin
      remainder <= quotient_bit ? 13'(partial - {1'b0, denominator}) : partial[12:0];
      quotient <= {quotient[QUOTIENT_BITS-2:0], quotient_bit};
      steps <= steps - 5'd1;
    end

endmodule
