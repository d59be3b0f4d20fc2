precharge measurement, no switch held at VDD
* expected: no ileak_off_na, cap_pf 313, settle_ppm 5
vdd vdd 0 1.8
vsense_low sense_low 0 0.5
vsense_mid sense_mid 0 0.9
ileak_low vdd sense_low 1n
ileak_mid vdd sense_mid 2n
vcap_meas cap_meas 0 dc 0 ac 1
ccap_meas cap_meas 0 313p
vsense sense 0 pwl(0 0.45 1u 1.79 4.01u 1.799991)
.control
op
set leakage_plot = $curplot
ac lin 1 1k 1k
set capacitance_plot = $curplot
tran 2n 4.01u
set settling_plot = $curplot
.endc
.include ../../bench/precharge_measure.inc
.end
