lobtdc current with enable low, front end and synthesised logic on transistors

.include $ROOT/spice/lobtdc_frontend.spice
.include $ROOT/build/logic/lobtdc_logic.spice

.param rntc=100k
.param tcycle=31.25n

* supplies ramp in 1 us with EN held low
vdda_src vdda 0 pwl(0 0 1u {vdd})
vdd_src vdd 0 pwl(0 0 1u {vdd})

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
xbuf_clk clk_i 0 0 vdd vdd clk sky130_fd_sc_hd__clkbuf_4
ren en_i 0 50
xbuf_en en_i 0 0 vdd vdd en sky130_fd_sc_hd__buf_1
xbuf_trig trig 0 0 vdd vdd trig_o sky130_fd_sc_hd__buf_2

* synthesised logic and its output buffers
xlogic clk en trig_o pre_l pd_ntc_l pd_ref_l code0 code1 code2 code3 code4 code5 code6 code7 valid vdd 0 lobtdc_logic
xbuf_pre pre_l 0 0 vdd vdd pre_b sky130_fd_sc_hd__buf_2
xbuf_pd_ntc pd_ntc_l 0 0 vdd vdd pd_ntc sky130_fd_sc_hd__buf_4
xbuf_pd_ref pd_ref_l 0 0 vdd vdd pd_ref sky130_fd_sc_hd__buf_4

.save i(vdda_src) i(vdd_src) v(sense) v(pd_ref) v(valid)

.control
* average over 32 cycles after the supply and the logic have settled
tran 0.1n 3u uic
meas tran q_front integ i(vdda_src) from=2u to=3u
meas tran q_logic integ i(vdd_src) from=2u to=3u
let front_na = -q_front / 1u * 1e9
let logic_na = -q_logic / 1u * 1e9
let current_na = front_na + logic_na
echo "front_na = $&front_na"
echo "logic_na = $&logic_na"
echo "current_na = $&current_na"
.endc
.end
