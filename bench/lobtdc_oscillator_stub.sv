// lobtdc oscillator stand-in for Icarus testbenches

`timescale 1ns / 1fs

module lobtdc_oscillator_stub (
  input  logic enable,
  input  real  period_ns,
  output logic clock
);

  initial clock = 1'b0;

  // Run while enabled, ending a cut half period low as the cell does
  always begin
    wait (enable === 1'b1);
    #(period_ns / 2.0) clock = enable;
    #(period_ns / 2.0) clock = 1'b0;
  end

endmodule
