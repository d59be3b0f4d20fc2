lobtdc whole-circuit reading in timer mode from a cold supply ramp

.include $ROOT/spice/lobtdc_frontend.spice
.include $ROOT/spice/lobtdc_switch.spice
.include $ROOT/spice/lobtdc_ringosc.spice
.include $ROOT/spice/lobtdc_wakeosc.spice
.include $ROOT/spice/lobtdc.spice

.param tntc=20
.param rntc={100k*exp(4250*(1/(tntc+273.15)-1/298.15))}

* supply ramps at 10 mV/us; TIMER rises 10 us after the supply has settled
.param tramp={vdd/10k}
.param ttimer={tramp + 10u}

* supplies through 0.5 Ohm with 1 nF of decoupling each
vdda_src vdda_s 0 pwl(0 0 {tramp} {vdd})
rdda vdda_s vdda 0.5
cdda vdda 0 1n
vdd_src vdd_s 0 pwl(0 0 {tramp} {vdd})
rdd vdd_s vdd 0.5
cdd vdd 0 1n

* external parts
rntc sense ntc {rntc}
rref sense ref 100k
csense sense 0 5p
cntc ntc 0 5p
cref ref 0 5p

* TIMER through 50 Ohm into a kit buffer; CLK, EN and INTERVAL held at ground
vtimer timer_s 0 pwl(0 0 {ttimer} 0 {ttimer+1n} {vdd})
rtimer timer_s timer_i 50
xbuf_timer timer_i 0 0 vdd vdd timer sky130_fd_sc_hd__buf_1

* whole circuit, both macros through d_cosim
.model to_digital adc_bridge in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=10p fall_delay=10p
.model to_analog dac_bridge out_low=0 out_high={vdd} t_rise=100p t_fall=100p
.model lobtdc_logic_model d_cosim simulation="$ROOT/build/cosim/lobtdc_cosim.so"
xdut vdd vdda 0 sense ntc ref 0 0 timer 0 0 0 0 code0 code1 code2 code3 code4 code5 code6 code7 valid lobtdc

.save v(sense) v(valid) v(timer) v(xdut.ring_enable) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7)

.csparam vsupply={vdd}
.csparam ttimer={ttimer}
.csparam tthermistor={tntc}

.control
let half = vsupply / 2

* Bound the run by one interval of the slowest wake-up oscillator, 128 periods
* of 1.4 ms and two more, and a reading on the slowest ring oscillator
let tlimit = ttimer + 130 * 1.4m + 200u

* Let the step grow through the quiet interval; the ring oscillator's own
* edges hold it short through the reading. Stop as VALID rises, then run
* 200 ns more, past the time where CODE is read.
stop when v(valid) > $&half
tran 10n $&tlimit 0 5u
let tlast = time[length(time) - 1]
if tlast lt tlimit
  let tread = tlast + 200n
  delete all
  stop when time > $&tread
  resume
end
.endc

* code, interval and the EN-low state before the reading
.include $ROOT/bench/timer_measure.inc
.end
