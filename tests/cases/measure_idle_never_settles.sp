idle measurement, logic current keeps rising
* expected: no figure
vdda_src vdda 0 1.8
rfront vdda 0 18Meg
vdd_src vdd 0 1.8
glogic vdd 0 cur='1u + time * 1'
.csparam window=0.5u
.csparam tfirst=1.5u
.csparam tlast=4u
.control
stop when time > 1.5u
tran 10n 4u 0 10n
.endc
.include ../../bench/idle_measure.inc
.end
