lobtdc current with enable low, front end, both logic macros, switch and oscillators on transistors

.include $ROOT/spice/lobtdc_frontend.spice
.include $ROOT/spice/lobtdc_switch.spice
.include $ROOT/spice/lobtdc_ringosc.spice
.include $ROOT/spice/lobtdc_wakeosc.spice
.include $ROOT/build/logic/lobtdc_logic.spice
.include $ROOT/build/logic/lobtdc_timer.spice

.param rntc=100k
.param tcycle=31.25n

* KLU, because the synthesised logic is about 17,000 transistors
.options klu

* supplies ramp in 200 ns with EN held low
vdda_src vdda 0 pwl(0 0 200n {vdd})
vdd_src vdd 0 pwl(0 0 200n {vdd})
* The clock and enable drivers stand for the hub, so their own supply keeps
* their current out of the IP's figure.
vhub hub 0 pwl(0 0 200n {vdd})

* front end and its external parts
xfe vdda 0 sense ntc ref pre_b pd_ntc pd_ref trig lobtdc_frontend
rntc sense ntc {rntc}
rref sense ref 100k
csense sense 0 5p
cntc ntc 0 5p
cref ref 0 5p

* clock through 50 Ohm with 1 ns edges into a kit buffer; EN low
vclk clk_s 0 pulse(0 {vdd} {tcycle/2} 1n 1n {tcycle/2-1n} {tcycle})
rclk clk_s clk_i 50
xbuf_clk clk_i 0 0 hub hub clk sky130_fd_sc_hd__clkbuf_4
ren en_i 0 50
xbuf_en en_i 0 0 hub hub en sky130_fd_sc_hd__buf_1
rtimer timer_i 0 50
xbuf_timer timer_i 0 0 hub hub timer sky130_fd_sc_hd__buf_1

* always-on timer with its isolation and switch drivers, INTERVAL at ground
xtimer clk en sleep timer 0 0 0 0 wclk rclk pre_b_c pd_ntc_c pd_ref_c
+ code_c0 code_c1 code_c2 code_c3 code_c4 code_c5 code_c6 code_c7 valid_c wake_enable ring_enable en_c clk_c
+ pre_b pd_ntc pd_ref code0 code1 code2 code3 code4 code5 code6 code7 valid vdd 0 lobtdc_timer
xwake vdd 0 wake_enable wclk lobtdc_wakeosc

* conversion logic, with its own TRIG buffer, and the ring oscillator behind the switch
xswitch vdd vdds sleep 0 lobtdc_switch
xring vdds 0 ring_enable rclk lobtdc_ringosc
ctrig_route trig 0 1f ; route from the front end's TRIG pin to the logic's edge buffer, 10 um of metal 2
xlogic clk_c en_c trig pre_b_c pd_ntc_c pd_ref_c code_c0 code_c1 code_c2 code_c3 code_c4 code_c5 code_c6 code_c7
+ valid_c vdds 0 lobtdc_logic

.save i(vdda_src) i(vdd_src) v(sense) v(pd_ref) v(valid)

* averaging windows of 16 cycles, first judged at 1.5 us, at most 8 us
.csparam window=0.5u
.csparam tfirst=1.5u
.csparam tlast=8u

.control
* Start from zero with uic, because the operating point of the whole logic
* takes longer than the transient from a cold supply.
stop when time > 1.5u
tran 1n 8u 0 5n uic
.endc

* front-end and logic currents
.include $ROOT/bench/idle_measure.inc
.end
