precharge measurement, leakage largest at mid-supply, 4 nA out of SENSE at 0.5 V
* expected: ileak_off_na 3, because current out of SENSE is no leakage into it
vdd vdd 0 1.8
vsense_low sense_low 0 0.5
vsense_mid sense_mid 0 0.9
vsense_top sense_top 0 1.8
ileak_low sense_low 0 4n
ileak_mid vdd sense_mid 3n
ileak_top vdd sense_top 2n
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
