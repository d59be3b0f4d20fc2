// lobtdc front-end real-number model

`timescale 1ns / 1fs

module lobtdc_frontend_model #(
  parameter real VDD = 1.8,       // VDDA, V
  parameter real K = 0.35,        // trigger's lower trip level VL over VDDA
  parameter real RON = 15.0,      // pull-down on-resistance, ohm
  parameter real C = 300.0e-12,   // whole capacitance on the loaded SENSE node, F
  parameter real T_D = 5.0        // trigger delay from the SENSE crossing to TRIG, ns
) (
  input  logic PRE_B,
  input  logic PD_NTC,
  input  logic PD_REF,
  input  real  r_ntc,             // thermistor, ohm
  input  real  r_ref,             // reference resistor, ohm
  output logic TRIG
);

  localparam real VL = K * VDD;

  // SENSE(t) = v0 * exp(-(t - t0) / tau) from the last switch change at t0
  real v0 = 0.0;
  real t0 = 0.0;
  real tau = 0.0;                 // ns; 0 while nothing discharges SENSE
  int  generation = 0;
  logic tripped = 1'b1;           // SENSE last passed the lower trip level

  initial TRIG = 1'b1;

  function automatic real sense_at(input real t);
    if (tau > 0.0)
      return v0 * $exp(-(t - t0) / tau);
    return v0;
  endfunction

  // Time constant of the switched resistors, in ns
  function automatic real discharge_tau();
    real conductance;
    conductance = 0.0;
    if (PD_NTC === 1'b1)
      conductance += 1.0 / (r_ntc + RON);
    if (PD_REF === 1'b1)
      conductance += 1.0 / (r_ref + RON);
    if (conductance > 0.0)
      return C / conductance * 1.0e9;
    return 0.0;
  endfunction

  // Cross the lower trip level unless a later change has retimed the discharge
  task automatic cross_low(input int issued, input real delay);
    #(delay);
    if (issued == generation) begin
      tripped = 1'b1;
      #(T_D) TRIG = 1'b1;
    end
  endtask

  // Restart the exponential at every switch or resistor change
  always @(PRE_B or PD_NTC or PD_REF or r_ntc or r_ref) begin
    v0 = sense_at($realtime);
    t0 = $realtime;
    generation++;

    if (PRE_B === 1'b0) begin
      // Precharge restores VDDA, and SENSE passes the upper trip level at once
      v0 = VDD;
      tau = 0.0;
      if (tripped) begin
        tripped = 1'b0;
        TRIG <= #(T_D) 1'b0;
      end
    end else begin
      tau = discharge_tau();
      if (tau > 0.0 && !tripped)
        fork cross_low(generation, v0 > VL ? tau * $ln(v0 / VL) : 0.0); join_none
    end
  end

endmodule
