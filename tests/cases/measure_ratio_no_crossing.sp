ratio measurement, trigger never fires in the thermistor discharge
vpd_ref pd_ref_i 0 pwl(0 0 10u 0 10.001u 1.8 50u 1.8 50.001u 0)
vtrig trig_o 0 pwl(0 1.8 1u 1.8 1.001u 0 40u 0 40.001u 1.8 45u 1.8 45.001u 0)
vpd_ntc pd_ntc_i 0 pwl(0 0 55u 0 55.001u 1.8)
.csparam vsupply=1.8
.csparam rthermistor=127.5k
.csparam rreference=100k
.control
tran 1n 100u 0 10n
.endc
.include ../../bench/ratio_measure.inc
.end
