lobtdc switched supply header: drop, off leakage, rise and in-rush

.include $ROOT/spice/lobtdc_switch.spice

.param twake=0.5u tload=3.5u tsleep=5u
.param rload={(vdd - 0.03) / 0.1m}

* supplies: the header's own, and the always-on logic's
vdd_switch vdd 0 {vdd}
vdd_aon vdd_aon 0 {vdd}

* Drive SLEEP from an always-on kit buffer
vsleep_in sleep_in 0 pwl(0 {vdd} {twake} {vdd} {twake + 0.2n} 0 {tsleep} 0 {tsleep + 0.2n} {vdd})
xsleep_buf sleep_in 0 0 vdd_aon vdd_aon sleep sky130_fd_sc_hd__buf_2

xdut vdd vdds sleep 0 lobtdc_switch

* switched load
* The load stands for the conversion logic: its decoupling and cell capacitance
* as 200 pF on VDDS, and its average current of 0.1 mA as a resistor to VSS that
* a kit NMOS connects 3 us after SLEEP falls, once VDDS is up. The resistor is
* sized for 0.1 mA at VDD less 30 mV, so the load draws at least 0.1 mA while the
* drop and the load switch together stay under 30 mV. The load stays connected
* after SLEEP rises and pulls VDDS to about 0 V for the leakage.
cdecouple vdds 0 200p
vload_in load_on 0 pwl(0 0 {tload} 0 {tload + 1n} {vdd})
rload vdds load_mid {rload}
vload_sense load_mid load_drain 0
xload_switch load_drain load_on 0 0 sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74

* Start from a discharged VDDS
.ic v(vdds)=0

* A small gmin and abstol keep the simulator's own conductance out of the nA leakage.
* Gear integration is used because the trapezoidal rule leaves microamperes of ringing
* in the header's capacitive currents long after SLEEP rises.
.options gmin=1e-15 abstol=1e-14 reltol=1e-4 method=gear

.csparam vsupply={vdd}
.csparam t_wake={twake}
.csparam t_load={tload}
.csparam t_sleep={tsleep}

.control
save vdds sleep vdd_switch#branch vload_sense#branch
tran 1n 50u 0 2n
set power_plot = $curplot

* Resample on a 1 ns grid for the windowed figures
linearize vdds sleep vdd_switch#branch vload_sense#branch
set grid_plot = $curplot
let grid = {$grid_plot}.time
let step = grid[1] - grid[0]
let vdds_grid = {$grid_plot}.v(vdds)
let sleep_grid = {$grid_plot}.v(sleep)
let supply_grid = -{$grid_plot}.i(vdd_switch)
let load_grid = {$grid_plot}.i(vload_sense)
let threshold = 0.98 * vsupply

* Check that SLEEP was high before the wake-up and low when the load switched on
let index_wake = floor(t_wake / step)
let index_load = floor(t_load / step)
let slept = (sleep_grid[index_wake - 10] gt vsupply / 2) and (sleep_grid[index_load] lt vsupply / 2)
if slept eq 0
  echo "switch: SLEEP did not fall at the cell's pin, so no power-up was measured"
else
  echo "switch: SLEEP fell at the cell's pin"

  * Find SLEEP falling at the cell's pin
  let before_wake = (grid lt t_load) * (sleep_grid gt vsupply / 2)
  let sleep_fall = vecmax(grid * before_wake) + step / 2

  * Take the peak supply current between SLEEP falling and the load switching on
  * The raw time points are used, so that resampling cannot clip the peak.
  let supply = -{$power_plot}.i(vdd_switch)
  let time_raw = {$power_plot}.time
  let power_up = (time_raw ge t_wake) * (time_raw lt t_load)
  let inrush_ma = vecmax(supply * power_up) * 1e3
  echo "inrush_ma = $&inrush_ma"

  * Find the last point below 2 % of VDD before the load switches on
  let short = (grid ge sleep_fall) * (grid lt t_load) * (vdds_grid lt threshold)
  let last_short = vecmax(grid * short)
  if (vecmax(short) eq 0) or (last_short ge t_load - 2 * step)
    echo "switch: VDDS did not come within 2 % of VDD before the load switched on"
  else
    let index = floor(last_short / step + 0.5)
    let v_before = vdds_grid[index]
    let v_after = vdds_grid[index + 1]
    let t_settled = grid[index] + step * (threshold - v_before) / (v_after - v_before)
    let rise_us = (t_settled - sleep_fall) * 1e6
    echo "rise_us = $&rise_us"
  end
end

* Average the drop and the load current over the last 0.5 us before SLEEP rises
let on_window = (grid ge t_sleep - 0.5u) * (grid lt t_sleep - 10n)
let drop_mv = mean((vsupply - vdds_grid) * on_window) / mean(on_window) * 1e3
let load_ma = mean(load_grid * on_window) / mean(on_window) * 1e3
echo "drop_mv = $&drop_mv"
echo "load_ma = $&load_ma"

* Average the supply current over the last two 5 us windows, with VDDS near 0 V
let t_stop = grid[length(grid) - 1]
let off_window = grid ge t_stop - 5u
let early_window = (grid ge t_stop - 10u) * (grid lt t_stop - 5u)
let vdds_off_mv = mean(vdds_grid * off_window) / mean(off_window) * 1e3
let leakage_na = mean(supply_grid * off_window) / mean(off_window) * 1e9
let leakage_early_na = mean(supply_grid * early_window) / mean(early_window) * 1e9
echo "vdds_off_mv = $&vdds_off_mv"

* Give no leakage unless VDDS is near 0 V and the two windows agree within 5 % or 1 pA
let tolerance = 0.05 * abs(leakage_na) + 0.001
if vdds_off_mv gt 10
  echo "switch: VDDS was not pulled near 0 V before the leakage window"
else
  if abs(leakage_na - leakage_early_na) gt tolerance
    echo "switch: the supply current had not settled, $&leakage_early_na nA then $&leakage_na nA"
  else
    echo "leakage_na = $&leakage_na"
  end
end
.endc
.end
