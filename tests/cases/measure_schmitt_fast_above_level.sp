schmitt measurement, fast input stops above the reference trip level
* expected: no trip-level, delay or crowbar figure, filter_tau_ns 5
.subckt trigger_standin vdd vss
* supply filter, 5 ns
rfilter vdd vf 1k
cfilter vf vss 5p
.ends
.subckt front_standin vdd vss
xtrigger vdd vss trigger_standin
.ends
.subckt latch_standin vss
vmaster a_634_159# vss pwl(0 0 5.5055u 0 5.5065u 1.8 15.9995u 1.8 16.0005u 0)
.ends
vlogic vdd_logic 0 1.8

* reference slope 50 mV/us, buffer output up at 22 us and down at 40 us
vin_ref in_ref 0 pwl(0 1.8 36u 0)
vbuf_ref buf_ref 0 pwl(0 0 21.9995u 0 22.0005u 1.8 39.9995u 1.8 40.0005u 0)

* fast slope 200 mV/us and back up, buffer output up at 5.505 us and down at 15 us
vin_fast in_fast 0 pwl(0 1.8 5u 0.8 48u 0.8)
vbuf_fast buf_fast 0 pwl(0 0 5.5045u 0 5.5055u 1.8 14.9995u 1.8 15.0005u 0)

* latch case through 0.7 V at 5.5 us, its master output up at 5.506 us
vin_high in_high 0 pwl(0 1.8 5u 0.8 6u 0.6 10u 0 20u 1.8)
xload_high 0 latch_standin

* rising input 100 mV/us, buffer output down at 7.2 us and up at 12 us
vin_rise in_rise 0 pwl(0 0 18u 1.8)
vbuf_rise buf_rise 0 pwl(0 1.8 7.1995u 1.8 7.2005u 0 11.9995u 0 12.0005u 1.8)

* supply currents: 40 uA peak before the reference trip and 100 uA after it,
* 25 uA on the fast supply at 5.5 us
vsup_ref vdd_ref 0 1.8 ac 1
iload_ref vdd_ref 0 pwl(0 10u 20u 40u 22u 10u 30u 10u 30.5u 100u 31u 10u)
xdut_ref vdd_ref 0 front_standin
vsup_fast vdd_fast 0 1.8
iload_fast vdd_fast 0 pwl(0 0 5u 0 6u 50u 7u 0)

.control
tran 1n 48u 0 10n
set trip_plot = $curplot
ac dec 50 100k 10g
set rail_plot = $curplot
.endc
.include ../../bench/schmitt_measure.inc
.end
