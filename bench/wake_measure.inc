* Wake-up period, start-up, current, edge and resistor noise

* Gear avoids trapezoidal ringing on the slow nodes, and tight trtol and reltol resolve the OUT edge.
.option method=gear trtol=1 reltol=1e-4
.tran 1u {t_stop} 0 1u
.param t_settled_from = {t_start + t_ramp}

* Carry the run's times into the control block
vprobe_settled probe_settled 0 {t_settled_from}
vprobe_start probe_start 0 {t_start}
bprobe_temp probe_temp 0 v=temper

.control
* Check that the poly resistor makes thermal noise, against 4kTR at its own resistance
op
let resistance = v(probe)/1e-9
let kelvin = v(probe_temp) + 273.15
let thermal = sqrt(4*boltz*kelvin*resistance)
set thermal_density = "$&thermal"
noise v(probe) iprobe dec 5 10 100
setplot noise1
let poly_noise_ratio = onoise_spectrum[0]/$thermal_density
print poly_noise_ratio

* Run the start-up and settled periods
save out vdd vmeter#branch probe_settled probe_start
run
let vsupply = v(vdd)[length(v(vdd)) - 1]
let half = vsupply/2
let t_from = v(probe_settled)[0]
let t_begin = v(probe_start)[0]

* Count rising OUT edges on the samples, so that every edge measure below has its crossing
let above = v(out) gt half
let count_points = length(above)
let steps = above[1,count_points - 1] - above[0,count_points - 2]
let edge_count = floor(mean(steps gt 0)*(count_points - 1) + 0.5)
echo OUT rising edges: $&edge_count

* Time every edge
* Each edge gets its own measure name, so that a crossing it cannot find leaves no older value behind.
if edge_count > 3
  let edges = vector(edge_count)
  let index = 0
  while index < edge_count
    let number = index + 1
    meas tran edge_time_$&number when v(out)=half rise=$&number
    let edges[index] = edge_time_$&number
    let index = index + 1
  end
  let last = edge_count - 1
  let t_window = edges[last - 3]
else
  echo too few OUT edges for any figure
  let t_window = -1
end

* Settle on the last three periods, all on the settled supply
if t_window >= t_from
  let period = (edges[last] - edges[last - 3])/3
  let period_ms = period*1e3
  let interval_error_pct = (period*128/0.125 - 1)*100
  print period_ms interval_error_pct

  * Find the first period within 5 % of the settled one
  let index = 0
  let previous = t_begin
  let startup = -1
  while index < edge_count
    let length_now = edges[index] - previous
    if startup < 0
      if abs(length_now/period - 1) <= 0.05
        let startup = edges[index] - t_begin
      end
    end
    let previous = edges[index]
    let index = index + 1
  end
  if startup >= 0
    let startup_ms = startup*1e3
    print startup_ms
  else
    echo no period within 5 % of the settled one and no start-up figure
  end

  * Average the supply current over the settled periods
  let t_first = edges[last - 3]
  let t_final = edges[last]
  meas tran charge integ vmeter#branch from=$&t_first to=$&t_final
  let current_na = charge/(t_final - t_first)*1e9
  print current_na

  * Take the rise time of the last edge
  * Start the search just before that edge, because a partial edge on the supply ramp crosses 10 % too.
  let low = vsupply*0.1
  let high = vsupply*0.9
  let t_search = edges[last] - 1e-6
  meas tran rise_time trig v(out) val=$&low rise=1 td=$&t_search targ v(out) val=$&high rise=1 td=$&t_search
  let edge_ns = rise_time*1e9
  print edge_ns
else
  echo fewer than three periods on the settled supply and no figures
end

.endc
