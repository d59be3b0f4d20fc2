* Trigger jitter from the noise at the untripped point

.control
* Work in a new plot and name the plot of every vector read, so that a missing
* analysis gives no figure rather than a vector of the same name from another.
setplot new

* give no figure unless OUT sits low at the noise point
* ngspice takes an undefined condition as false, so the figures sit in the true branch.
let outlow = ($vlow gt 0) and ({$point_plot}.v(out) lt $vdd_value/4)
if outlow eq 1
  * refer the output noise to IN
  let gain = mag({$gain_plot}.v(out))
  set gain_value = "$&gain"
  let noise_in = {$noise_plot}.onoise_total/$gain_value
  set noise_value = "$&noise_in"
  let rail_noise_uv = {$rail_plot}.onoise_total*1e6

  * divide by the slope of the discharge at VL
  let noise_uv = $noise_value*1e6
  let slope_v_per_us = $slope_value*1e-6
  let t_discharge_us = $discharge_value*1e6
  let sigma_us = noise_uv*1e-6/slope_v_per_us
  let jitter_pct = 100*sigma_us/t_discharge_us
  echo "jitter_pct is an estimate from .noise at the untripped point, divided by the 64 C slope"
  print noise_uv rail_noise_uv slope_v_per_us t_discharge_us jitter_pct
else
  echo "error: no untripped operating point with OUT low above VL, so no jitter figure"
end
.endc
