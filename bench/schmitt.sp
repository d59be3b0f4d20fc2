* lobtdc Schmitt trigger block bench

.param rref=100k rfast=19.2k csense=300p chigh=336.6p

* supplies, one for each copy
vsup_ref vdd_ref 0 {vdd} ac 1
vsup_fast vdd_fast 0 {vdd}
vsup_high vdd_high 0 {vdd}
vsup_rise vdd_rise 0 {vdd}
vlogic vdd_logic 0 {vdd}

* reference slope, 300 pF through 100 kOhm
csense_ref in_ref 0 {csense}
rdis_ref in_ref 0 {rref}
xdut_ref in_ref out_ref vdd_ref 0 lobtdc_schmitt
xload_ref out_ref 0 0 vdd_logic vdd_logic buf_ref sky130_fd_sc_hd__buf_2
* estimated wire loads: the logic's TRIG buffer sits against the trigger's output
cwire_ref out_ref 0 1f
cnext_ref buf_ref 0 2f

* thermistor at 64 C, 300 pF through 19.2 kOhm
csense_fast in_fast 0 {csense}
rdis_fast in_fast 0 {rfast}
xdut_fast in_fast out_fast vdd_fast 0 lobtdc_schmitt
xload_fast out_fast 0 0 vdd_logic vdd_logic buf_fast sky130_fd_sc_hd__buf_2
* estimated wire loads
cwire_fast out_fast 0 1f
cnext_fast buf_fast 0 2f

* high-capacitance case into the first synchroniser flop
* The flop clock is held low, so D sees the open master latch.
csense_high in_high 0 {chigh}
rdis_high in_high 0 {rfast}
xdut_high in_high out_high vdd_high 0 lobtdc_schmitt
xload_high 0 out_high 0 0 vdd_logic vdd_logic q_high sky130_fd_sc_hd__dfxtp_1
* estimated wire load
cwire_high out_high 0 1f

* rising input for VH, 300 pF charged through 19.2 kOhm
csense_rise in_rise 0 {csense}
rchg_rise vdd_rise in_rise {rfast}
xdut_rise in_rise out_rise vdd_rise 0 lobtdc_schmitt
xload_rise out_rise 0 0 vdd_logic vdd_logic buf_rise sky130_fd_sc_hd__buf_2
* estimated wire load
cwire_rise out_rise 0 1f

* start every discharge from a full precharge
.ic v(in_ref)={vdd} v(in_fast)={vdd} v(in_high)={vdd} v(in_rise)=0

.control
save in_ref buf_ref in_fast buf_fast in_high out_high xload_high.a_634_159# in_rise buf_rise vdd_logic xdut_ref.vf vsup_ref#branch vsup_fast#branch

* Cap the step at 0.5 ns because a 2 ns step moves the trip levels by up to 0.25 mV.
tran 0.1n 48u 0 0.5n
set trip_plot = $curplot

* Sweep the rail response for the supply filter corner
ac dec 50 100k 10g
set rail_plot = $curplot
.endc

* trip levels, delays, crowbar and filter corner
.include $ROOT/bench/schmitt_measure.inc
.end
