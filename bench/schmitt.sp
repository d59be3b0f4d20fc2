* lobtdc Schmitt trigger block bench

.include $ROOT/spice/lobtdc_frontend.spice

.param rref=100k rfast=19.2k

* supplies, one for each front end
vsup_ref vdd_ref 0 {vdd} ac 1
vsup_fast vdd_fast 0 {vdd}
vsup_high vdd_high 0 {vdd}
vsup_rise vdd_rise 0 {vdd}
vlogic vdd_logic 0 {vdd}

* Hold every switch off through kit buffers
* Each trigger then sees its own SENSE node, with the array, the switch
* drains and the wiring of the drawn front end on it.
xbuf_pre vdd_logic 0 0 vdd_logic vdd_logic pre_off sky130_fd_sc_hd__buf_4
xbuf_pd 0 0 0 vdd_logic vdd_logic pd_off sky130_fd_sc_hd__buf_16

* Each TRIG carries the route, the logic's edge buffer and the first
* synchroniser flop, whose clock is held low, so that D sees the open master latch.

* reference slope, SENSE through 100 kOhm
xdut_ref vdd_ref 0 in_ref ntc_ref ref_ref pre_off pd_off pd_off out_ref lobtdc_frontend
rdis_ref in_ref 0 {rref}
cpin_ref in_ref 0 5p
croute_ref out_ref 0 1f
xload_ref out_ref 0 0 vdd_logic vdd_logic buf_ref sky130_fd_sc_hd__buf_1
xsync_ref 0 buf_ref vdd_logic 0 0 vdd_logic vdd_logic q_ref sky130_fd_sc_hd__dfrtp_1

* thermistor at 64 C, SENSE through 19.2 kOhm
xdut_fast vdd_fast 0 in_fast ntc_fast ref_fast pre_off pd_off pd_off out_fast lobtdc_frontend
rdis_fast in_fast 0 {rfast}
cpin_fast in_fast 0 5p
croute_fast out_fast 0 1f
xload_fast out_fast 0 0 vdd_logic vdd_logic buf_fast sky130_fd_sc_hd__buf_1
xsync_fast 0 buf_fast vdd_logic 0 0 vdd_logic vdd_logic q_fast sky130_fd_sc_hd__dfrtp_1

* 64 C slope into the first synchroniser flop
* The flop clock is held low, so D sees the open master latch.
xdut_high vdd_high 0 in_high ntc_high ref_high pre_off pd_off pd_off out_high lobtdc_frontend
rdis_high in_high 0 {rfast}
cpin_high in_high 0 5p
xload_high 0 out_high 0 0 vdd_logic vdd_logic q_high sky130_fd_sc_hd__dfxtp_1

* rising input for VH, SENSE charged through 19.2 kOhm
xdut_rise vdd_rise 0 in_rise ntc_rise ref_rise pre_off pd_off pd_off out_rise lobtdc_frontend
rchg_rise vdd_rise in_rise {rfast}
cpin_rise in_rise 0 5p
croute_rise out_rise 0 1f
xload_rise out_rise 0 0 vdd_logic vdd_logic buf_rise sky130_fd_sc_hd__buf_1
xsync_rise 0 buf_rise vdd_logic 0 0 vdd_logic vdd_logic q_rise sky130_fd_sc_hd__dfrtp_1

* idle pins
cntc_ref ntc_ref 0 5p
cref_ref ref_ref 0 5p
cntc_fast ntc_fast 0 5p
cref_fast ref_fast 0 5p
cntc_high ntc_high 0 5p
cref_high ref_high 0 5p
cntc_rise ntc_rise 0 5p
cref_rise ref_rise 0 5p

* half the logic supply, where the reference trigger's buffer has switched
.csparam half_logic={vdd/2}

* start every discharge from a full precharge
.ic v(in_ref)={vdd} v(in_fast)={vdd} v(in_high)={vdd} v(in_rise)=0

.control
save in_ref buf_ref in_fast buf_fast in_high out_high xload_high.a_634_159# in_rise buf_rise vdd_logic xdut_ref.xtrigger.vf vsup_ref#branch vsup_fast#branch

* Sweep the rail response for the supply filter corner, ahead of the
* transient, which ends paused
ac dec 50 100k 10g
set rail_plot = $curplot

* Cap the step at 0.5 ns because a 2 ns step moves the trip levels by up to 0.25 mV.
* End the run 100 ns after the reference trigger has switched, the last crossing
* that the measures read, instead of at the slowest corner's 48 us.
stop when v(buf_ref) > $&half_logic
tran 0.1n 48u 0 0.5n
let tlast = time[length(time) - 1]
if tlast lt 48u
  let tend = tlast + 100n
  delete all
  stop when time > $&tend
  resume
end
set trip_plot = $curplot
.endc

* trip levels, slopes, delays, crowbar and filter corner
.include $ROOT/bench/schmitt_measure.inc
.end
