pulldown switch on-resistance and off leakage

vdd vdd 0 {vdd}

* Drive both gates of one pair high through kit buffers
xbuf_ntc vdd 0 0 vdd vdd pd_ntc sky130_fd_sc_hd__buf_4
xbuf_ref vdd 0 0 vdd vdd pd_ref sky130_fd_sc_hd__buf_4
xon ntc ref pd_ntc pd_ref 0 lobtdc_pulldown

* Discharge a charged SENSE through each external resistor, thermistor at 64 C
vsense_ntc sense_ntc 0 {vdd}
vsense_ref sense_ref 0 {vdd}
rntc sense_ntc ntc 19.2k
rref sense_ref ref 100k

* Hold three more pairs off, drains at 0.5, 0.9 and 1.95 V
xbuf_off 0 0 0 vdd vdd pd_off sky130_fd_sc_hd__buf_4
xoff_0p5 d0p5_ntc d0p5_ref pd_off pd_off 0 lobtdc_pulldown
xoff_0p9 d0p9_ntc d0p9_ref pd_off pd_off 0 lobtdc_pulldown
xoff_1p95 d1p95_ntc d1p95_ref pd_off pd_off 0 lobtdc_pulldown
v0p5_ntc d0p5_ntc 0 0.5
v0p5_ref d0p5_ref 0 0.5
v0p9_ntc d0p9_ntc 0 0.9
v0p9_ref d0p9_ref 0 0.9
v1p95_ntc d1p95_ntc 0 1.95
v1p95_ref d1p95_ref 0 1.95

* The on pins sit near 0.1 mV, so the voltage tolerance is tightened, and a
* small gmin keeps the simulator's own conductance out of the leakage.
.options vntol=1n abstol=1e-15 gmin=1e-15

.control
op
.endc

* on-resistance and the leakier switch at each drain level
.include $ROOT/bench/pulldown_measure.inc
.end
