ratio measurement, trigger never fires in the thermistor discharge
* reference 30 us, no TRIG edge after the thermistor switch: no figure
* Sequencer clock edges one cycle ahead of each switching edge stand for the
* precharge edges, and must not be taken for the switch's own edge.
vclk clk 0 pwl(0 0 5u 0 5.001u 1.8 5.016u 1.8 5.017u 0
+ 9.96875u 0 9.96975u 1.8 9.98475u 1.8 9.98575u 0 10u 0 10.001u 1.8 10.016u 1.8 10.017u 0
+ 50u 0 50.001u 1.8 50.016u 1.8 50.017u 0
+ 54.96875u 0 54.96975u 1.8 54.98475u 1.8 54.98575u 0 55u 0 55.001u 1.8 55.016u 1.8 55.017u 0)
vtrig trig_o 0 pwl(0 1.8 1u 1.8 1.001u 0 40u 0 40.001u 1.8 45u 1.8 45.001u 0)
.csparam vsupply=1.8
.csparam tref_edge=10u
.csparam trefend_edge=50u
.csparam tntc_start=55u
.csparam cycle=31.25n
.csparam rthermistor=127.5k
.csparam rreference=100k
.control
tran 1n 100u 0 10n
.endc
.include ../../bench/ratio_measure.inc
.end
