precharge measurement, leakage largest at 0.5 V, SENSE 5 ppm below VDD
* expected: ileak_off_na 3, cap_pf 313, settle_ppm 5
vdd vdd 0 1.8
vsense_low sense_low 0 0.5
vsense_mid sense_mid 0 0.9
vsense_top sense_top 0 1.8
ileak_low vdd sense_low 3n
ileak_mid vdd sense_mid 2n
ileak_top vdd sense_top 1n
* The parallel resistor adds a real current that must not count as capacitance
vcap_meas cap_meas 0 dc 0 ac 1
ccap_meas cap_meas 0 313p
rcap_meas cap_meas 0 1Meg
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
