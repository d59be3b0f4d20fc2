pulldown switch on-resistance, off leakage and driver delay

.include $ROOT/spice/lobtdc_frontend.spice

.param tedge=1n
.param tclear=2n
.param tstep_on=10n

vdda vdda 0 {vdd}
vdd vdd 0 {vdd}

* Drive both switches of one front end on through kit buffers, precharge off
xbuf_ntc vdd 0 0 vdd vdd pd_ntc sky130_fd_sc_hd__buf_16
xbuf_ref vdd 0 0 vdd vdd pd_ref sky130_fd_sc_hd__buf_16
xbuf_pre_off vdd 0 0 vdd vdd pre_off sky130_fd_sc_hd__buf_4
xon vdda 0 sense_ntc ntc ref pre_off pd_ntc pd_ref trig_on lobtdc_frontend
xbuf_trig_on trig_on 0 0 vdd vdd trig_on_o sky130_fd_sc_hd__buf_1

* Discharge a charged SENSE through each external resistor, thermistor at 64 C
* SENSE of the front end is the thermistor's source node, so its current is the thermistor's alone.
vsense_ntc sense_ntc 0 {vdd}
vsense_ref sense_ref 0 {vdd}
rntc sense_ntc ntc 19.2k
rref sense_ref ref 100k

* Hold both switches of three more front ends off, pins at 0.5, 0.9 and 1.95 V
* SENSE sits at VSS, so the off precharge switch leaks into VSS and not into a pin.
xbuf_off 0 0 0 vdd vdd pd_off sky130_fd_sc_hd__buf_16
xoff_0p5 vdda 0 0 d0p5_ntc d0p5_ref pre_off pd_off pd_off trig_0p5 lobtdc_frontend
xoff_0p9 vdda 0 0 d0p9_ntc d0p9_ref pre_off pd_off pd_off trig_0p9 lobtdc_frontend
xoff_1p95 vdda 0 0 d1p95_ntc d1p95_ref pre_off pd_off pd_off trig_1p95 lobtdc_frontend
xbuf_trig_0p5 trig_0p5 0 0 vdd vdd trig_0p5_o sky130_fd_sc_hd__buf_1
xbuf_trig_0p9 trig_0p9 0 0 vdd vdd trig_0p9_o sky130_fd_sc_hd__buf_1
xbuf_trig_1p95 trig_1p95 0 0 vdd vdd trig_1p95_o sky130_fd_sc_hd__buf_1
v0p5_ntc d0p5_ntc 0 0.5
v0p5_ref d0p5_ref 0 0.5
v0p9_ntc d0p9_ntc 0 0.9
v0p9_ref d0p9_ref 0 0.9
v1p95_ntc d1p95_ntc 0 1.95
v1p95_ref d1p95_ref 0 1.95

* Step the thermistor switch of a fifth front end on as the thermistor discharge starts
* Precharge holds SENSE at VDDA, so the NTC pin swings from VDDA to VSS under the gate as it does then.
* The switch is driven as the logic and the timer drive it: the sequencer's
* flop on a clock through a kit clock buffer, the timer's isolation cell,
* open, and its always-on buffer. The flop's clear holds it off until tclear.
vclk_step clk_s 0 pwl(0 0 {tstep_on} 0 {tstep_on+tedge} {vdd})
rclk_s clk_s clk_i 50
xbuf_clk clk_i 0 0 vdd vdd clk_step sky130_fd_sc_hd__clkbuf_4
vclear clear_s 0 pwl(0 0 {tclear} 0 {tclear+tedge} {vdd})
rclear clear_s clear 50
xflop_step clk_step vdd clear 0 0 vdd vdd pd_ntc_q sky130_fd_sc_hd__dfrtp_1
xiso_step pd_ntc_q 0 0 0 vdd vdd pd_ntc_i sky130_fd_sc_hd__lpflow_inputiso0p_1
xbuf_step pd_ntc_i 0 0 vdd vdd pd_ntc_gate sky130_fd_sc_hd__buf_16
xbuf_pre_on 0 0 0 vdd vdd pre_on sky130_fd_sc_hd__buf_4
xstep vdda 0 sense_step ntc_step ref_step pre_on pd_ntc_gate pd_off trig_step lobtdc_frontend
xbuf_trig_step trig_step 0 0 vdd vdd trig_step_o sky130_fd_sc_hd__buf_1
rntc_step sense_step ntc_step 19.2k
rref_step sense_step ref_step 100k
csense_step sense_step 0 5p
cntc_step ntc_step 0 5p
cref_step ref_step 0 5p

* The on pins sit near 0.1 mV, so the voltage tolerance is tightened, and a
* small gmin keeps the simulator's own conductance out of the leakage.
.options vntol=1n abstol=1e-15 gmin=1e-15

.csparam vsupply={vdd}

* Figures at the operating point come from the transient's first point.
.control
tran 10p 30n 0 20p
.endc

* on-resistance, the leakier switch at each drain level, and the driver's delay
.include $ROOT/bench/pulldown_measure.inc
.end
