lobtdc ratio of discharge times against the resistance ratio

.include $ROOT/spice/lobtdc_frontend.spice

.param tntc=20
.param rref=100k
.param rntc={100k*exp(4250*(1/(tntc+273.15)-1/298.15))}
.param tcycle=31.25n
.param tedge=1n

* sequence times: EN-low state until tidle
* The reference switch opens at a fixed time, 50 us after it closes and past the
* slowest reference discharge (about 36 us), so one transient runs the whole
* sequence. The logic opens it as TRIG rises, so at -6 C the idle NTC pin here
* starts the second precharge lower, which shortens the thermistor discharge by
* up to 0.005 %.
.param tidle=1u
.param tpre1={tidle+tcycle}
.param tref={tpre1+512*tcycle+tcycle}
.param trefend={tref+50u}
.param tpre2={trefend+tcycle}
.param tntcon={tpre2+128*tcycle+tcycle}

* supplies
vdda vdda 0 {vdd}
vdd vdd 0 {vdd}

* front end and its external parts
xfe vdda 0 sense ntc ref pre_b pd_ntc pd_ref trig lobtdc_frontend
rntc sense ntc {rntc}
rref sense ref {rref}
csense sense 0 5p
cntc ntc 0 5p
cref ref 0 5p

* switch drivers: step sources through 50 Ohm into kit buffers
vpd_ref_step pd_ref_s 0 pwl(0 {vdd} {tidle} {vdd} {tidle+tedge} 0 {tref} 0 {tref+tedge} {vdd} {trefend} {vdd} {trefend+tedge} 0)
vpre_step pre_s 0 pwl(0 {vdd} {tpre1} {vdd} {tpre1+tedge} 0 {tref-tcycle} 0 {tref-tcycle+tedge} {vdd} {tpre2} {vdd} {tpre2+tedge} 0 {tntcon-tcycle} 0 {tntcon-tcycle+tedge} {vdd})
vpd_ntc_step pd_ntc_s 0 pwl(0 0 {tntcon} 0 {tntcon+tedge} {vdd})
rpd_ref_s pd_ref_s pd_ref_i 50
rpre_s pre_s pre_i 50
rpd_ntc_s pd_ntc_s pd_ntc_i 50
xbuf_pd_ref pd_ref_i 0 0 vdd vdd pd_ref sky130_fd_sc_hd__buf_4
xbuf_pre pre_i 0 0 vdd vdd pre_b sky130_fd_sc_hd__buf_2
xbuf_pd_ntc pd_ntc_i 0 0 vdd vdd pd_ntc sky130_fd_sc_hd__buf_4

* trigger load: the logic's input buffer
xbuf_trig trig 0 0 vdd vdd trig_o sky130_fd_sc_hd__buf_2
ctrig_route trig 0 1f ; route from the front end's TRIG pin to the logic's edge buffer, 10 um of metal 2

.save v(sense) v(trig_o) v(pd_ref_i) v(pd_ntc_i)

* values the control block needs
.csparam vsupply={vdd}
.csparam tntc_start={tntcon}
.csparam rthermistor={rntc}
.csparam rreference={rref}

.control
let high = 0.9 * vsupply

* run the whole sequence, and end it once TRIG has risen in the thermistor discharge
* The limit allows a trip level down to 0.11 VDD on 340 pF.
* The step is 1 ns at default tolerances. A converged run (0.25 ns, reltol=1e-4)
* reads the 64 C thermistor time about 0.03 % longer, so the ratio error at
* 64 C reads about 0.025 percentage points low.
let tlimit = tntc_start + 2.2 * rthermistor * 340p
stop when v(trig_o) > $&high when time > $&tntc_start
tran 1n $&tlimit 0 1n
.endc

* discharge times and their ratio
.include $ROOT/bench/ratio_measure.inc
.end
