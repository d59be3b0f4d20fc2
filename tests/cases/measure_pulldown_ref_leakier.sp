pulldown measurement, reference switch leakier at 0.5 and 1.95 V
* expected: ron_ntc_ohm 5, ron_ref_ohm 3, ileak_0p5_na 2, ileak_0p9_na 4, ileak_1p95_na 6
* expected: driver_delay_ns 3
vsense_ntc sense_ntc 0 1.8
vsense_ref sense_ref 0 1.8
rntc sense_ntc ntc 19.2k
rref sense_ref ref 100k
rsw_ntc ntc 0 5
rsw_ref ref 0 3
v0p5_ntc d0p5_ntc 0 0.5
v0p5_ref d0p5_ref 0 0.5
v0p9_ntc d0p9_ntc 0 0.9
v0p9_ref d0p9_ref 0 0.9
v1p95_ntc d1p95_ntc 0 1.95
v1p95_ref d1p95_ref 0 1.95
ileak_0p5_ntc d0p5_ntc 0 1n
ileak_0p5_ref d0p5_ref 0 2n
ileak_0p9_ntc d0p9_ntc 0 4n
ileak_0p9_ref d0p9_ref 0 3n
ileak_1p95_ntc d1p95_ntc 0 5n
ileak_1p95_ref d1p95_ref 0 6n
vclk_step clk_step 0 pwl(0 0 10n 0 10.001n 1.8)
vpd_ntc_gate pd_ntc_gate 0 pwl(0 0 13n 0 13.001n 1.8)
.csparam vsupply=1.8
.control
tran 10p 30n 0 20p
.endc
.include ../../bench/pulldown_measure.inc
.end
