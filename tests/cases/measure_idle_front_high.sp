idle measurement, front end above logic
* expected: front_na 1000, logic_na 100, current_na 1100
vdda_src vdda 0 1.8
rfront vdda 0 1.8Meg
vdd_src vdd 0 1.8
rlogic vdd 0 18Meg
.control
tran 10n 2u 0 10n
.endc
.include ../../bench/idle_measure.inc
.end
