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

let vsupply = v(vdd_logic)[0]
let half = vsupply/2

* Take the trip level at the load buffer's output, not at OUT.
* A slow OUT edge reaches the buffer threshold later at the slower slope, which the logic sees.
meas tran t50_ref when v(buf_ref)=half rise=1
meas tran t50_fast when v(buf_fast)=half rise=1
meas tran t50_rise when v(buf_rise)=half fall=1

* The flop case is taken at its master latch output, which follows D while CLK is low.
meas tran t50_high when v(xload_high.a_634_159#)=half rise=1

* read IN at each crossing
meas tran vtrip_ref find v(in_ref) at=t50_ref
meas tran vtrip_fast find v(in_fast) at=t50_fast
meas tran vtrip_rise find v(in_rise) at=t50_rise

* Delay runs from IN crossing the reference-slope trip level to the buffer or latch output at VDD/2.
meas tran tin_fast when v(in_fast)=vtrip_ref fall=1
meas tran tin_high when v(in_high)=vtrip_ref fall=1

* Crowbar is the trigger's own supply current over the reference discharge, up to the trip.
let isup_ref = -i(vsup_ref)
let isup_fast = -i(vsup_fast)
meas tran ipeak_ref max isup_ref from=0 to=t50_ref
meas tran itrip_fast find isup_fast at=tin_fast
meas tran charge_ref integ isup_ref from=0 to=t50_ref

let vl_ratio = vtrip_ref/vsupply
let vl_ratio_fast = vtrip_fast/vsupply
let vh_ratio = vtrip_rise/vsupply
let trip_diff_mv = (vtrip_fast - vtrip_ref)*1e3
let delay_ns = (t50_fast - tin_fast)*1e9
let delay_high_ns = (t50_high - tin_high)*1e9
let crowbar_peak_ua = ipeak_ref*1e6
let trip_current_ua = itrip_fast*1e6
let crowbar_nj = charge_ref*vsupply*1e9
print vl_ratio vl_ratio_fast vh_ratio trip_diff_mv delay_ns delay_high_ns crowbar_peak_ua trip_current_ua crowbar_nj

* Find the supply filter corner from the rail response.
ac dec 50 100k 10g
let rail_db = db(v(xdut_ref.vf))
meas ac fcorner when rail_db=-3.0103 fall=1
let filter_tau_ns = 1e9/(2*pi*fcorner)

print filter_tau_ns
.endc
.end
