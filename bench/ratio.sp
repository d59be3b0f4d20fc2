lobtdc ratio of discharge times against the resistance ratio

.include $ROOT/spice/lobtdc_frontend.spice

.param tntc=20
.param rref=100k
.param rntc={100k*exp(4250*(1/(tntc+273.15)-1/298.15))}
.param cpin=5p
.param tcycle=31.25n
.param tedge=1n

* sequence times: EN-low state until tidle, each a rising clock edge
* The reference switch opens at a fixed time, 50 us after it closes and past the
* slowest reference discharge (about 36 us), so one transient runs the whole
* sequence. The logic opens it as TRIG rises, so at -6 C the idle NTC pin here
* starts the second precharge lower, which shortens the thermistor discharge by
* up to 0.005 %.
.param ten=0.5u
.param tidle=1u
.param tpre1={tidle+tcycle}
.param tref={tpre1+512*tcycle+tcycle}
.param trefend={tref+50u}
.param tpre2={trefend+tcycle}
.param tntcon={tpre2+128*tcycle+tcycle}

* supplies
vdda vdda 0 {vdd}
vdd vdd 0 {vdd}

* front end and its external parts, each pin loaded with cpin
xfe vdda 0 sense ntc ref pre_b pd_ntc pd_ref trig lobtdc_frontend
rntc sense ntc {rntc}
rref sense ref {rref}
csense sense 0 {cpin}
cntc ntc 0 {cpin}
cref ref 0 {cpin}

* sequencer clock: one edge for each step, through 50 Ohm into a kit clock buffer
vclk clk_s 0 pwl(0 0
+ {tidle} 0 {tidle+tedge} {vdd} {tidle+tcycle/2} {vdd} {tidle+tcycle/2+tedge} 0
+ {tpre1} 0 {tpre1+tedge} {vdd} {tpre1+tcycle/2} {vdd} {tpre1+tcycle/2+tedge} 0
+ {tref-tcycle} 0 {tref-tcycle+tedge} {vdd} {tref-tcycle/2} {vdd} {tref-tcycle/2+tedge} 0
+ {tref} 0 {tref+tedge} {vdd} {tref+tcycle/2} {vdd} {tref+tcycle/2+tedge} 0
+ {trefend} 0 {trefend+tedge} {vdd} {trefend+tcycle/2} {vdd} {trefend+tcycle/2+tedge} 0
+ {tpre2} 0 {tpre2+tedge} {vdd} {tpre2+tcycle/2} {vdd} {tpre2+tcycle/2+tedge} 0
+ {tntcon-tcycle} 0 {tntcon-tcycle+tedge} {vdd} {tntcon-tcycle/2} {vdd} {tntcon-tcycle/2+tedge} 0
+ {tntcon} 0 {tntcon+tedge} {vdd} {tntcon+tcycle/2} {vdd} {tntcon+tcycle/2+tedge} 0)
rclk clk_s clk_i 50
xbuf_clk clk_i 0 0 vdd vdd clk sky130_fd_sc_hd__clkbuf_4

* EN clears the sequencer flops into the EN-low state until ten
ven en_s 0 pwl(0 0 {ten} 0 {ten+tedge} {vdd})
ren en_s en 50

* next-state inputs, each set half a cycle ahead of the edge that takes it
vpd_ref_next pd_ref_s 0 pwl(0 {vdd} {tidle-tcycle/2} {vdd} {tidle-tcycle/2+tedge} 0
+ {tref-tcycle/2} 0 {tref-tcycle/2+tedge} {vdd} {trefend-tcycle/2} {vdd} {trefend-tcycle/2+tedge} 0)
vpre_next pre_s 0 pwl(0 {vdd} {tpre1-tcycle/2} {vdd} {tpre1-tcycle/2+tedge} 0
+ {tref-3*tcycle/2} 0 {tref-3*tcycle/2+tedge} {vdd} {tpre2-tcycle/2} {vdd} {tpre2-tcycle/2+tedge} 0
+ {tntcon-3*tcycle/2} 0 {tntcon-3*tcycle/2+tedge} {vdd})
vpd_ntc_next pd_ntc_s 0 pwl(0 0 {tntcon-tcycle/2} 0 {tntcon-tcycle/2+tedge} {vdd})
rpd_ref_s pd_ref_s pd_ref_d 50
rpre_s pre_s pre_d 50
rpd_ntc_s pd_ntc_s pd_ntc_d 50

* switch drivers as the logic and the timer build them: the sequencer's flop,
* the timer's isolation cell, open, and its always-on buffer
xflop_pd_ref clk pd_ref_d en 0 0 vdd vdd pd_ref_q sky130_fd_sc_hd__dfstp_1
xflop_pre clk pre_d en 0 0 vdd vdd pre_q sky130_fd_sc_hd__dfstp_1
xflop_pd_ntc clk pd_ntc_d en 0 0 vdd vdd pd_ntc_q sky130_fd_sc_hd__dfrtp_1
xiso_pd_ref pd_ref_q 0 0 0 vdd vdd pd_ref_i sky130_fd_sc_hd__lpflow_inputiso1p_1
xiso_pre pre_q 0 0 0 vdd vdd pre_i sky130_fd_sc_hd__lpflow_inputiso1p_1
xiso_pd_ntc pd_ntc_q 0 0 0 vdd vdd pd_ntc_i sky130_fd_sc_hd__lpflow_inputiso0p_1
xbuf_pd_ref pd_ref_i 0 0 vdd vdd pd_ref sky130_fd_sc_hd__buf_16
xbuf_pre pre_i 0 0 vdd vdd pre_b sky130_fd_sc_hd__buf_4
xbuf_pd_ntc pd_ntc_i 0 0 vdd vdd pd_ntc sky130_fd_sc_hd__buf_16

* trigger load: the route, the logic's edge buffer and the first synchroniser flop
* The synchroniser's clock is held low, so D sees the open master latch.
ctrig_route trig 0 1f ; route from the front end's TRIG pin to the logic's edge buffer, 10 um of metal 2
xbuf_trig trig 0 0 vdd vdd trig_o sky130_fd_sc_hd__buf_1
xsync 0 trig_o vdd 0 0 vdd vdd sync_q sky130_fd_sc_hd__dfrtp_1

.save v(sense) v(clk) v(trig_o) v(pd_ref) v(pd_ntc)

* values the control block needs
.csparam vsupply={vdd}
.csparam tref_edge={tref}
.csparam trefend_edge={trefend}
.csparam tntc_start={tntcon}
.csparam cycle={tcycle}
.csparam rthermistor={rntc}
.csparam rreference={rref}

.control
let high = 0.9 * vsupply

* run the whole sequence, and end it once TRIG has risen in the thermistor discharge
* The limit allows a trip level down to 0.11 VDD on 340 pF.
let tlimit = tntc_start + 2.2 * rthermistor * 340p
stop when v(trig_o) > $&high when time > $&tntc_start

* Let the truncation error set the step, held tight, and cap it at 8 ns for
* the quiet stretches. This reads the ratio error within 0.002 percentage
* points of a 0.25 ns step at thermistor 64 C, and of a 2 ns step at -6 C.
* A 16 ns cap once stepped over TRIG's edge in the reference discharge and
* read the ratio error 0.045 points high.
option reltol=1e-5 trtol=1
tran 1n $&tlimit 0 8n
.endc

* discharge times and their ratio
.include $ROOT/bench/ratio_measure.inc
.end
