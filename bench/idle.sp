lobtdc current with enable low, front end and synthesised logic on transistors

.include $ROOT/spice/lobtdc_frontend.spice
.include $ROOT/build/logic/lobtdc_logic.spice

.param rntc=100k
.param tcycle=31.25n

* KLU, because the synthesised logic is about 15,000 transistors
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
xbuf_trig trig 0 0 vdd vdd trig_o sky130_fd_sc_hd__buf_2
ctrig_route trig 0 1f ; route from the front end's TRIG pin to the logic's edge buffer, 10 um of metal 2

* synthesised logic and its output buffers
xlogic clk en trig_o pre_l pd_ntc_l pd_ref_l code0 code1 code2 code3 code4 code5 code6 code7 valid vdd 0 lobtdc_logic
xbuf_pre pre_l 0 0 vdd vdd pre_b sky130_fd_sc_hd__buf_2
xbuf_pd_ntc pd_ntc_l 0 0 vdd vdd pd_ntc sky130_fd_sc_hd__buf_4
xbuf_pd_ref pd_ref_l 0 0 vdd vdd pd_ref sky130_fd_sc_hd__buf_4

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
