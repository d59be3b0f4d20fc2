* Ring oscillator figures from one transient

.control
let vsupply = vdd_value
let half = vsupply / 2
let low_level = 0.1 * vsupply
let high_level = 0.9 * vsupply
let tsettled = tenable + 8u

* Mark every measure as missing, because a failed one keeps its old value.
let t_first = -1
let t_final = -1
let t_last = -1
let rise_time = -1
let fall_time = -1
let q_running = -1
let q_high = -1
let q_stopped = -1
let out_stopped = -1

* time the rising edges of OUT from 8 us after ENABLE
* The early window holds the first 20 cycles, the final one the next 40.
meas tran t_first when v(out)=half rise=1 td=$&tsettled
meas tran t_final when v(out)=half rise=21 td=$&tsettled
meas tran t_last when v(out)=half rise=61 td=$&tsettled

* take edges, duty and current over the final 40 cycles
let running = i(vsense)
let out_high = v(out) gt half
if t_final ge 0 and t_last ge 0
  let tedge = t_final + 1n
  meas tran rise_time trig v(out) val=$&low_level rise=1 td=$&tedge targ v(out) val=$&high_level rise=1 td=$&tedge
  meas tran fall_time trig v(out) val=$&high_level fall=1 td=$&tedge targ v(out) val=$&low_level fall=1 td=$&tedge
  meas tran q_high integ out_high from=$&t_final to=$&t_last
  meas tran q_running integ running from=$&t_final to=$&t_last
end

* check the stop with ENABLE low
let tstop_start = tdisable + 0.2u
let tstop_end = tdisable + 0.5u
meas tran out_stopped max v(out) from=$&tstop_start to=$&tstop_end
meas tran q_stopped integ running from=$&tstop_start to=$&tstop_end

let measured = t_first ge 0 and t_final ge 0 and t_last ge 0
if measured and rise_time gt 0 and fall_time gt 0 and q_high ge 0 and q_running gt 0
  let frequency_mhz = 60 / (t_last - t_first) * 1e-6
  let early_mhz = 20 / (t_final - t_first) * 1e-6
  let final_mhz = 40 / (t_last - t_final) * 1e-6
  let settle_pct = (early_mhz / final_mhz - 1) * 100
  let current_ua = q_running / (t_last - t_final) * 1e6
  let duty_pct = q_high / (t_last - t_final) * 100
  let edge_ns = rise_time * 1e9
  if fall_time gt rise_time
    let edge_ns = fall_time * 1e9
  end
  echo "frequency_mhz = $&frequency_mhz"
  echo "settle_pct = $&settle_pct"
  echo "current_ua = $&current_ua"
  echo "duty_pct = $&duty_pct"
  echo "edge_ns = $&edge_ns"
else
  echo "ring: OUT gave fewer than 61 rising edges after 8 us, so no frequency is printed"
end

if out_stopped gt -1 and q_stopped gt -1
  let stopped_out_mv = out_stopped * 1e3
  let stopped_current_na = q_stopped / 0.3u * 1e9
  echo "stopped_out_mv = $&stopped_out_mv"
  echo "stopped_current_na = $&stopped_current_na"
else
  echo "ring: the stop window was not reached"
end
.endc
