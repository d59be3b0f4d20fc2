wake measurement, edges stop before the supply has settled
* expected: no period, start-up, current or edge figure
.param t_start=0 t_ramp=6e-3 t_stop=8e-3

* supply, a known 10 nA load and a 1 MOhm probe resistor
vsupply vdd 0 pwl(0 0 6e-3 1.8)
vmeter vdd load 0
rload load 0 180meg
rprobe probe 0 1meg 
iprobe 0 probe dc 1n ac 1

* OUT edges 10 ns long, so 8 ns from 10 to 90 %
vout out 0 pwl(0 0 0.000999995 0 0.001000005 1.8 0.00101 1.8 0.00101001 0 0.001999995 0 0.002000005 1.8 0.00201 1.8 0.00201001 0 0.002999995 0 0.003000005 1.8 0.00301 1.8 0.00301001 0 0.003999995 0 0.004000005 1.8 0.00401 1.8 0.00401001 0 0.004999995 0 0.005000005 1.8 0.00501 1.8 0.00501001 0)
.include ../../bench/wake_measure.inc
.end
