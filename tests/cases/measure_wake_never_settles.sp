wake measurement, periods alternate 1.2 and 0.8 ms
* expected: period_ms 1.066667 and no startup_ms
.param t_start=20e-6 t_ramp=1e-9 t_stop=8e-3

* supply, a known 10 nA load and a 1 MOhm probe resistor
vsupply vdd 0 pwl(0 1.8)
vmeter vdd load 0
rload load 0 180meg
rprobe probe 0 1meg 
iprobe 0 probe dc 1n ac 1

* OUT edges 10 ns long, so 8 ns from 10 to 90 %
vout out 0 pwl(0 0 0.001219995 0 0.001220005 1.8 0.00123 1.8 0.00123001 0 0.002019995 0 0.002020005 1.8 0.00203 1.8 0.00203001 0 0.003219995 0 0.003220005 1.8 0.00323 1.8 0.00323001 0 0.004019995 0 0.004020005 1.8 0.00403 1.8 0.00403001 0 0.005219995 0 0.005220005 1.8 0.00523 1.8 0.00523001 0 0.006019995 0 0.006020005 1.8 0.00603 1.8 0.00603001 0 0.007219995 0 0.007220005 1.8 0.00723 1.8 0.00723001 0)
.include ../../bench/wake_measure.inc
.end
