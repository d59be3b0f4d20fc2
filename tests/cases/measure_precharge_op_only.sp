precharge measurement, operating point only
* expected: ileak_off_na 3, and no cap_pf or settle_ppm, though the operating
* point holds a current in the capacitance source and both settling nodes
vdd vdd 0 1.8
vsense_low sense_low 0 0.5
vsense_mid sense_mid 0 0.9
vsense_top sense_top 0 1.8
ileak_low vdd sense_low 1n
ileak_mid vdd sense_mid 3n
ileak_top vdd sense_top 2n
vcap_meas cap_meas 0 dc 0 ac 1
ccap_meas cap_meas 0 313p
vsense sense 0 1.79
.control
op
set leakage_plot = $curplot
.endc
.include ../../bench/precharge_measure.inc
.end
