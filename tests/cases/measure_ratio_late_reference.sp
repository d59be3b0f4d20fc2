ratio measurement, reference switch opened before the trigger fired
* reference switch open at 35 us, trigger at 40 us: no figure
vpd_ref pd_ref_i 0 pwl(0 0 10u 0 10.001u 1.8 35u 1.8 35.001u 0)
vtrig trig_o 0 pwl(0 1.8 1u 1.8 1.001u 0 40u 0 40.001u 1.8 45u 1.8 45.001u 0 60.7u 0 60.701u 1.8)
vpd_ntc pd_ntc_i 0 pwl(0 0 55u 0 55.001u 1.8)
.csparam vsupply=1.8
.csparam rthermistor=19.2k
.csparam rreference=100k
.control
tran 1n 70u 0 10n
.endc
.include ../../bench/ratio_measure.inc
.end
