lobtdc ratio of discharge times against the resistance ratio

.include $ROOT/spice/lobtdc_frontend.spice

.param tntc=20
.param rref=100k
.param rntc={100k*exp(4250*(1/(tntc+273.15)-1/298.15))}
.param tcycle=31.25n
.param tedge=1n

* sequence times: EN-low state until tidle
* The run pauses as TRIG rises in the reference discharge, and the rest of the
* sequence is then written into the step sources from that time, as the logic
* times it. One transient covers the whole sequence.
.param tidle=1u
.param tpre1={tidle+tcycle}
.param tref={tpre1+512*tcycle+tcycle}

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
vpd_ref_step pd_ref_s 0 pwl(0 {vdd} {tidle} {vdd} {tidle+tedge} 0 {tref} 0 {tref+tedge} {vdd})
vpre_step pre_s 0 pwl(0 {vdd} {tpre1} {vdd} {tpre1+tedge} 0 {tref-tcycle} 0 {tref-tcycle+tedge} {vdd})
vpd_ntc_step pd_ntc_s 0 pwl(0 0 {tref} 0)
rpd_ref_s pd_ref_s pd_ref_i 50
rpre_s pre_s pre_i 50
rpd_ntc_s pd_ntc_s pd_ntc_i 50
xbuf_pd_ref pd_ref_i 0 0 vdd vdd pd_ref sky130_fd_sc_hd__buf_4
xbuf_pre pre_i 0 0 vdd vdd pre_b sky130_fd_sc_hd__buf_2
xbuf_pd_ntc pd_ntc_i 0 0 vdd vdd pd_ntc sky130_fd_sc_hd__buf_4

* trigger load: the logic's input buffer
xbuf_trig trig 0 0 vdd vdd trig_o sky130_fd_sc_hd__buf_2

* Tighten the tolerances, because with the defaults TRIG flips within one
* 1 ns step, and its crossing times scatter by up to 1.5 ns.
.options reltol=1e-4 trtol=1

.save v(sense) v(trig_o) v(pd_ref_i) v(pd_ntc_i)

* values the control block needs
.csparam vsupply={vdd}
.csparam tidle={tidle}
.csparam tpre1={tpre1}
.csparam tref_start={tref}
.csparam edge={tedge}
.csparam cycle={tcycle}
.csparam rthermistor={rntc}
.csparam rreference={rref}

.control
let half = vsupply / 2
let high = 0.9 * vsupply

* run until TRIG rises in the reference discharge
* The time limit leaves room for a trip level down to 0.11 VDD on 340 pF
* behind either resistor, so that swapped switches still give a figure.
let tlimit = tref_start + 4.2u + 2.2 * (rthermistor + rreference) * 340p
stop when v(trig_o) > $&half when time > $&tref_start
tran 1n $&tlimit 0 1n

* release the reference switch three cycles after TRIG, precharge, then close the thermistor switch
meas tran tcross1 when v(trig_o)=$&half rise=1
let trefend = tcross1 + 3 * cycle
let trefoff = trefend + edge
let tpre2 = trefend + cycle
let tpre2on = tpre2 + edge
let tntcon = tpre2 + 129 * cycle
let tpre2end = tntcon - cycle
let tpre2off = tpre2end + edge
let tntcon_end = tntcon + edge
let tpre1on = tpre1 + edge
let tidleoff = tidle + edge
let trefon = tref_start + edge
let tprerel = tref_start - cycle
let tprerelon = tprerel + edge
alter @vpd_ref_step[pwl] = [ 0 $&vsupply $&tidle $&vsupply $&tidleoff 0 $&tref_start 0 $&trefon $&vsupply $&trefend $&vsupply $&trefoff 0 ]
alter @vpre_step[pwl] = [ 0 $&vsupply $&tpre1 $&vsupply $&tpre1on 0 $&tprerel 0 $&tprerelon $&vsupply $&tpre2 $&vsupply $&tpre2on 0 $&tpre2end 0 $&tpre2off $&vsupply ]
alter @vpd_ntc_step[pwl] = [ 0 0 $&tntcon 0 $&tntcon_end $&vsupply ]

* run on until TRIG rises in the thermistor discharge
delete all
stop when v(trig_o) > $&high when time > $&tntcon
resume
.endc

* discharge times and their ratio
.include $ROOT/bench/ratio_measure.inc
.end
