pulldown switch on-resistance, off leakage and driver delay

.include $ROOT/spice/lobtdc_frontend.spice

.param tedge=1n
.param tstep_on=10n

vdda vdda 0 {vdd}
vdd vdd 0 {vdd}

* Drive both switches of one front end on through kit buffers, precharge off
xbuf_ntc vdd 0 0 vdd vdd pd_ntc sky130_fd_sc_hd__buf_4
xbuf_ref vdd 0 0 vdd vdd pd_ref sky130_fd_sc_hd__buf_4
xbuf_pre_off vdd 0 0 vdd vdd pre_off sky130_fd_sc_hd__buf_2
xon vdda 0 sense_ntc ntc ref pre_off pd_ntc pd_ref trig_on lobtdc_frontend
xbuf_trig_on trig_on 0 0 vdd vdd trig_on_o sky130_fd_sc_hd__buf_2

* Discharge a charged SENSE through each external resistor, thermistor at 64 C
* SENSE of the front end is the thermistor's source node, so its current is the thermistor's alone.
vsense_ntc sense_ntc 0 {vdd}
vsense_ref sense_ref 0 {vdd}
rntc sense_ntc ntc 19.2k
rref sense_ref ref 100k

* Hold both switches of three more front ends off, pins at 0.5, 0.9 and 1.95 V
* SENSE sits at VSS, so the off precharge switch leaks into VSS and not into a pin.
xbuf_off 0 0 0 vdd vdd pd_off sky130_fd_sc_hd__buf_4
xoff_0p5 vdda 0 0 d0p5_ntc d0p5_ref pre_off pd_off pd_off trig_0p5 lobtdc_frontend
xoff_0p9 vdda 0 0 d0p9_ntc d0p9_ref pre_off pd_off pd_off trig_0p9 lobtdc_frontend
xoff_1p95 vdda 0 0 d1p95_ntc d1p95_ref pre_off pd_off pd_off trig_1p95 lobtdc_frontend
xbuf_trig_0p5 trig_0p5 0 0 vdd vdd trig_0p5_o sky130_fd_sc_hd__buf_2
xbuf_trig_0p9 trig_0p9 0 0 vdd vdd trig_0p9_o sky130_fd_sc_hd__buf_2
xbuf_trig_1p95 trig_1p95 0 0 vdd vdd trig_1p95_o sky130_fd_sc_hd__buf_2
v0p5_ntc d0p5_ntc 0 0.5
v0p5_ref d0p5_ref 0 0.5
v0p9_ntc d0p9_ntc 0 0.9
v0p9_ref d0p9_ref 0 0.9
v1p95_ntc d1p95_ntc 0 1.95
v1p95_ref d1p95_ref 0 1.95

* Step the reference switch of a fifth front end on as the reference discharge starts
* Precharge holds SENSE at VDDA, so the REF pin swings from VDDA to VSS under the gate as it does then.
vpd_ref_step pd_ref_s 0 pwl(0 0 {tstep_on} 0 {tstep_on+tedge} {vdd})
rpd_ref_s pd_ref_s pd_ref_i 50
xbuf_step pd_ref_i 0 0 vdd vdd pd_ref_gate sky130_fd_sc_hd__buf_4
xbuf_pre_on 0 0 0 vdd vdd pre_on sky130_fd_sc_hd__buf_2
xstep vdda 0 sense_step ntc_step ref_step pre_on pd_off pd_ref_gate trig_step lobtdc_frontend
xbuf_trig_step trig_step 0 0 vdd vdd trig_step_o sky130_fd_sc_hd__buf_2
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
