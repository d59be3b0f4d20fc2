idle measurement, logic supply missing
* expected: front_na -, logic_na -, current_na -
vdda_src vdda 0 1.8
rfront vdda 0 18Meg
.control
tran 10n 2u 0 10n
.endc
.include ../../bench/idle_measure.inc
.end
