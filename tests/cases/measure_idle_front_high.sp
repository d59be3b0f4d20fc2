idle measurement, front end above logic
* expected: front_na 1000, logic_na 100, current_na 1100, settled_us 1.5
vdda_src vdda 0 1.8
rfront vdda 0 1.8Meg
vdd_src vdd 0 1.8
rlogic vdd 0 18Meg
.csparam window=0.5u
.csparam tfirst=1.5u
.csparam tlast=4u
.control
stop when time > 1.5u
tran 10n 4u 0 10n
.endc
.include ../../bench/idle_measure.inc
.end
