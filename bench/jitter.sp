* lobtdc trigger jitter estimate

.include $ROOT/spice/lobtdc_frontend.spice

.param rfast=19.2k
* Keep the default solver because KLU gives wrong .noise results.
.options sparse

* trigger on the 64 C discharge of the drawn front end, switches held off
vsup vdd_trig 0 {vdd}
vlogic vdd_logic 0 {vdd}
vtarget target 0 dc 0 ac 1
rsource in target {rfast}
cpin in 0 5p
xbuf_pre vdd_logic 0 0 vdd_logic vdd_logic pre_off sky130_fd_sc_hd__buf_4
xbuf_pd 0 0 0 vdd_logic vdd_logic pd_off sky130_fd_sc_hd__buf_16
xdut vdd_trig 0 in ntc ref pre_off pd_off pd_off out lobtdc_frontend
cntc ntc 0 5p
cref ref 0 5p
* TRIG route, the logic's edge buffer and the first synchroniser flop
croute out 0 1f
xload out 0 0 vdd_logic vdd_logic buf sky130_fd_sc_hd__buf_1
xsync 0 buf vdd_logic 0 0 vdd_logic vdd_logic sync_q sky130_fd_sc_hd__dfrtp_1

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

* Take the slope at VL by a central difference over 40 ns
let tbefore = t50 - 20n
let tafter = t50 + 20n
meas tran vbefore find v(in) at=tbefore
meas tran vafter find v(in) at=tafter
let slope = (vbefore - vafter)/40n
set vdd_value = "$&vsupply"
set vl_value = "$&vl"
set slope_value = "$&slope"
set discharge_value = "$&t50"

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
* The band includes the kT/C of the array through the source resistor (pole near 28 kHz).
noise v(out) vtarget dec 20 1k 10g
set noise_plot = $curplot

* Check that the poly filter resistor makes noise, about the 20 uV kT/C of 10 pF on the rail.
noise v(xdut.xtrigger.vf) vtarget dec 20 1k 10g
set rail_plot = $curplot
.endc

* jitter from the input-referred noise and the 64 C slope
.include $ROOT/bench/jitter_measure.inc
.end
