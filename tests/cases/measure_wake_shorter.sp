wake measurement, settled period shorter than the first ones
* expected: period_ms 0.8, interval_error_pct -18.08, startup_ms 3.8
.param t_start=20e-6 t_ramp=1e-9 t_stop=8e-3

* supply, a known 10 nA load and a 1 MOhm probe resistor
vsupply vdd 0 pwl(0 1.8)
vmeter vdd load 0
rload load 0 180meg
rprobe probe 0 1meg 
iprobe 0 probe dc 1n ac 1

* OUT edges 10 ns long, so 8 ns from 10 to 90 %
vout out 0 pwl(0 0 0.001019995 0 0.001020005 1.8 0.00103 1.8 0.00103001 0 0.002019995 0 0.002020005 1.8 0.00203 1.8 0.00203001 0 0.003019995 0 0.003020005 1.8 0.00303 1.8 0.00303001 0 0.003819995 0 0.003820005 1.8 0.00383 1.8 0.00383001 0 0.004619995 0 0.004620005 1.8 0.00463 1.8 0.00463001 0 0.005419995 0 0.005420005 1.8 0.00543 1.8 0.00543001 0 0.006219995 0 0.006220005 1.8 0.00623 1.8 0.00623001 0)
.include ../../bench/wake_measure.inc
.end
