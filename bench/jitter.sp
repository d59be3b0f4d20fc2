* lobtdc trigger jitter estimate

.param rfast=19.2k csense=300p
* Keep the default solver because KLU gives wrong .noise results.
.options sparse

* trigger on the 64 C discharge, loaded as in the front end
vsup vdd_trig 0 {vdd}
vlogic vdd_logic 0 {vdd}
vtarget target 0 dc 0 ac 1
csense in 0 {csense}
rsource in target {rfast}
xdut in out vdd_trig 0 lobtdc_schmitt
xload out 0 0 vdd_logic vdd_logic buf sky130_fd_sc_hd__buf_2
* estimated wire loads: the logic's TRIG buffer sits against the trigger's output
cwire out 0 1f
cnext buf 0 2f

* untripped state, OUT low
.ic v(in)={vdd}
.nodeset v(out)=0

.control
save in out vdd_logic

* find VL as IN at the moment OUT crosses VDD/2 on the 64 C discharge
tran 0.1n 12u 0 0.5n
let vsupply = v(vdd_logic)[0]
let half = vsupply/2
meas tran t50 when v(out)=half rise=1
meas tran vl find v(in) at=t50
set vdd_value = "$&vsupply"
set vl_value = "$&vl"

* Step IN down from 20 mV above VL until OUT leaves the low state.
* Low means below VDD/4, because the untripped OUT creeps up near VL.
delete all
set vlow = 0
set count = 0
repeat 60
  let vpoint = $vl_value + 20e-3 - $count*0.5e-3
  set vpoint_value = "$&vpoint"
  alter vtarget dc = $vpoint_value
  op
  if v(out) gt $vdd_value/4
    break
  end
  set vlow = $vpoint_value
  let next = $count + 1
  set count = "$&next"
  destroy
end

* Linearise 2 mV above the lowest point that still solves with OUT low.
let vnoise = $vlow + 2e-3
set vnoise_value = "$&vnoise"
alter vtarget dc = $vnoise_value
op
set point_plot = $curplot
let vout = v(out)
echo "noise point: IN $vnoise_value V, OUT $&vout V, VL $vl_value V"

* take the low-frequency gain from IN to OUT
ac lin 1 100 100
set gain_plot = $curplot

* Integrate from 1 kHz, because slower noise is common to the reference and
* thermistor discharges, which lie within about 130 us, and cancels in the ratio.
* Stop at 10 GHz, far above the output pole, where the integral has converged.
* The band includes the kT/C of the 300 pF through the source resistor (pole near 28 kHz).
noise v(out) vtarget dec 20 1k 10g
set noise_plot = $curplot

* Check that the poly filter resistor makes noise, about the 20 uV kT/C of 10 pF on the rail.
noise v(xdut.vf) vtarget dec 20 1k 10g
set rail_plot = $curplot
.endc

* jitter from the input-referred noise and the 64 C slope
.include $ROOT/bench/jitter_measure.inc
.end
