* Trigger levels, delay, crowbar and supply filter

.control
* Switch to a new plot before each analysis's own, so that a missing analysis
* leaves no vector of the same name from another one in reach.
setplot new
setplot $trip_plot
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

* Take the discharge slopes where IN crosses each trip level, by a central
* difference over 40 ns, because ngspice's meas has no derivative.
let tbefore_ref = t50_ref - 20n
let tafter_ref = t50_ref + 20n
let tbefore_fast = t50_fast - 20n
let tafter_fast = t50_fast + 20n
meas tran vbefore_ref find v(in_ref) at=tbefore_ref
meas tran vafter_ref find v(in_ref) at=tafter_ref
meas tran vbefore_fast find v(in_fast) at=tbefore_fast
meas tran vafter_fast find v(in_fast) at=tafter_fast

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
let slope_ref_v_per_us = (vbefore_ref - vafter_ref)/40n*1e-6
let slope_fast_v_per_us = (vbefore_fast - vafter_fast)/40n*1e-6
let delay_ns = (t50_fast - tin_fast)*1e9
let delay_high_ns = (t50_high - tin_high)*1e9
let crowbar_peak_ua = ipeak_ref*1e6
let trip_current_ua = itrip_fast*1e6
let crowbar_nj = charge_ref*vsupply*1e9
print vl_ratio vl_ratio_fast vh_ratio trip_diff_mv slope_ref_v_per_us slope_fast_v_per_us delay_ns delay_high_ns crowbar_peak_ua trip_current_ua crowbar_nj

* Find the supply filter corner from the rail response.
setplot new
setplot $rail_plot
let rail_db = db(v(xdut_ref.xtrigger.vf))
meas ac fcorner when rail_db=-3.0103 fall=1
let filter_tau_ns = 1e9/(2*pi*fcorner)

print filter_tau_ns
.endc
