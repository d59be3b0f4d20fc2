wake measurement, three edges only
* expected: no period, start-up, current or edge figure
.param t_start=20e-6 t_ramp=1e-9 t_stop=8e-3

* supply, a known 10 nA load and a 1 MOhm probe resistor
vsupply vdd 0 pwl(0 1.8)
vmeter vdd load 0
rload load 0 180meg
rprobe probe 0 1meg 
iprobe 0 probe dc 1n ac 1

* OUT edges 10 ns long, so 8 ns from 10 to 90 %
vout out 0 pwl(0 0 0.001019995 0 0.001020005 1.8 0.00103 1.8 0.00103001 0 0.002019995 0 0.002020005 1.8 0.00203 1.8 0.00203001 0 0.003019995 0 0.003020005 1.8 0.00303 1.8 0.00303001 0)
.include ../../bench/wake_measure.inc
.end
