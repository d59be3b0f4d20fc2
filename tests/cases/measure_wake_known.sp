wake measurement, settled supply, settled period longer than the first ones
* expected: period_ms 1, interval_error_pct 2.4, startup_ms 2.31, current_na 10, edge_ns 8, poly_noise_ratio 1
.param t_start=20e-6 t_ramp=1e-9 t_stop=8e-3

* supply, a known 10 nA load and a 1 MOhm probe resistor
vsupply vdd 0 pwl(0 1.8)
vmeter vdd load 0
rload load 0 180meg
rprobe probe 0 1meg 
iprobe 0 probe dc 1n ac 1

* OUT edges 10 ns long, so 8 ns from 10 to 90 %
vout out 0 pwl(0 0 0.000519995 0 0.000520005 1.8 0.00053 1.8 0.00053001 0 0.001369995 0 0.001370005 1.8 0.00138 1.8 0.00138001 0 0.002329995 0 0.002330005 1.8 0.00234 1.8 0.00234001 0 0.003329995 0 0.003330005 1.8 0.00334 1.8 0.00334001 0 0.004329995 0 0.004330005 1.8 0.00434 1.8 0.00434001 0 0.005329995 0 0.005330005 1.8 0.00534 1.8 0.00534001 0 0.006329995 0 0.006330005 1.8 0.00634 1.8 0.00634001 0 0.007329995 0 0.007330005 1.8 0.00734 1.8 0.00734001 0)
.include ../../bench/wake_measure.inc
.end
