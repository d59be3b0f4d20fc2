// lobtdc front-end stand-in for Icarus testbenches

`timescale 1ns / 1ps

module lobtdc_discharge_stub #(
  parameter real SENSE_RISE_NS = 150.0
) (
  input  logic PRE_B,
  input  logic PD_NTC,
  input  logic PD_REF,
  input  real  ref_ns,
  input  real  ntc_ns,
  output logic TRIG
);

  initial TRIG = 1'b1;

  // Hold TRIG high while SENSE is below the trip level
  always @(negedge PRE_B) begin
    disable ref_discharge;
    disable ntc_discharge;
    #(SENSE_RISE_NS) TRIG = 1'b0;
  end

  always @(posedge PD_REF) begin : ref_discharge
    #(ref_ns) TRIG = 1'b1;
  end

  always @(posedge PD_NTC) begin : ntc_discharge
    #(ntc_ns) TRIG = 1'b1;
  end

endmodule
