lobtdc whole-circuit conversion from a cold supply ramp

.include $ROOT/spice/lobtdc_frontend.spice

.param tntc=20
.param rntc={100k*exp(4250*(1/(tntc+273.15)-1/298.15))}
.param tcycle=31.25n

* supply ramps at 10 mV/us; EN rises 10 us after the supply has settled
* enable_early=1 raises EN 10 us after VDDA passes 1.4 V instead, on the ramp,
* which the EN rule forbids; it is kept to show why the rule is there.
.param enable_early=0
.param tramp={vdd/10k}
.param ten={enable_early > 0.5 ? 1.4/10k + 10u : tramp + 10u}

* supplies through 0.5 Ohm with 1 nF of decoupling each
vdda_src vdda_s 0 pwl(0 0 {tramp} {vdd})
rdda vdda_s vdda 0.5
cdda vdda 0 1n
vdd_src vdd_s 0 pwl(0 0 {tramp} {vdd})
rdd vdd_s vdd 0.5
cdd vdd 0 1n

* front end and its external parts
xfe vdda 0 sense ntc ref pre_b pd_ntc pd_ref trig lobtdc_frontend
rntc sense ntc {rntc}
rref sense ref 100k
csense sense 0 5p
cntc ntc 0 5p
cref ref 0 5p

* clock and enable through 50 Ohm with 1 ns edges into kit buffers
vclk clk_s 0 pulse(0 {vdd} {tcycle/2} 1n 1n {tcycle/2-1n} {tcycle})
rclk clk_s clk_i 50
xbuf_clk clk_i 0 0 vdd vdd clk sky130_fd_sc_hd__clkbuf_4
ven en_s 0 pwl(0 0 {ten} 0 {ten+1n} {vdd})
ren en_s en_i 50
xbuf_en en_i 0 0 vdd vdd en sky130_fd_sc_hd__buf_1
xbuf_trig trig 0 0 vdd vdd trig_o sky130_fd_sc_hd__buf_1
ctrig_route trig 0 1f ; route from the front end's TRIG pin to the logic's edge buffer, 10 um of metal 2

* logic in Verilator through d_cosim
.model to_digital adc_bridge in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=10p fall_delay=10p
.model to_analog dac_bridge out_low=0 out_high={vdd} t_rise=100p t_fall=100p
.model logic d_cosim simulation="$ROOT/build/cosim/lobtdc_cosim.so"
* host mode: TIMER, INTERVAL and both oscillator clocks held at ground
abridge_in [clk en trig_o 0 0 0 0 0 0 0] [clk_d en_d trig_d timer_d interval3_d interval2_d interval1_d interval0_d wclk_d rclk_d] to_digital
alogic [clk_d en_d trig_d timer_d interval3_d interval2_d interval1_d interval0_d wclk_d rclk_d]
+ [pre_b_d pd_ntc_d pd_ref_d code0_d code1_d code2_d code3_d code4_d code5_d code6_d code7_d valid_d sleep_d ring_enable_d wake_enable_d] logic
abridge_out [pre_b_d pd_ntc_d pd_ref_d code0_d code1_d code2_d code3_d code4_d code5_d code6_d code7_d valid_d]
+ [pre_l pd_ntc_l pd_ref_l code0 code1 code2 code3 code4 code5 code6 code7 valid] to_analog

* the timer's always-on buffers drive the switches
xbuf_pre pre_l 0 0 vdd vdd pre_b sky130_fd_sc_hd__buf_4
xbuf_pd_ntc pd_ntc_l 0 0 vdd vdd pd_ntc sky130_fd_sc_hd__buf_16
xbuf_pd_ref pd_ref_l 0 0 vdd vdd pd_ref sky130_fd_sc_hd__buf_16

.save v(sense) v(valid) v(vdda) i(vdda_src) v(en) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7)

.csparam vsupply={vdd}
.csparam tenable={ten}
.csparam tthermistor={tntc}
.csparam cycle={tcycle}
.csparam rthermistor={rntc}

.control
let half = vsupply / 2

* Bound the run by the slowest reading: the timer's 128-cycle host delay,
* both precharges and the logic in 30 us, and each discharge to a trip level
* of 0.2 VDD on 342 pF, below the lowest level and above the highest
* capacitance of any corner.
let tlimit = tenable + 30u + (100k + rthermistor) * 342p * ln(5)

* run until VALID rises, then one cycle more, where CODE is read
stop when v(valid) > $&half
tran 10n $&tlimit 0 20n
let tlast = time[length(time) - 1]
if tlast lt tlimit
  let tread = tlast + 1.5 * cycle
  delete all
  stop when time > $&tread
  resume
end

.endc

* code, enable to valid and energy
.include $ROOT/bench/conv_measure.inc
.end
