precharge switch settling, off leakage and array capacitance

vdd vdd 0 {vdd}

* Drive PRE_B low at 10 ns through a kit buffer
vlogic logic 0 pwl(0 {vdd} 10n {vdd} 10.2n 0)
xbuf_pre logic 0 0 vdd vdd pre_b sky130_fd_sc_hd__buf_4
xpre sense pre_b vdd lobtdc_precharge

* Load SENSE
xcap sense 0 lobtdc_cap
csense_wire sense 0 0.4p ; estimated SENSE wiring and trigger input
csense_pin sense 0 5p ; outside the IP

* Hang both idle pins on SENSE, pull-downs off, thermistor at 64 C
rref sense ref 100k
rntc sense ntc 19.2k
cref_pin ref 0 5p
cntc_pin ntc 0 5p
xbuf_pd 0 0 0 vdd vdd pd_off sky130_fd_sc_hd__buf_4
xpd ntc ref pd_off pd_off 0 lobtdc_pulldown

* Start SENSE at the lowest trip level and the pins at ground
.ic v(sense)={0.25*vdd} v(ref)=0 v(ntc)=0

* Hold three more switches off with SENSE at 0.5 V, mid-supply and VDD
xbuf_off vdd 0 0 vdd vdd pre_off sky130_fd_sc_hd__buf_4
xleak_low sense_low pre_off vdd lobtdc_precharge
xleak_mid sense_mid pre_off vdd lobtdc_precharge
xleak_top sense_top pre_off vdd lobtdc_precharge
vsense_low sense_low 0 0.5
vsense_mid sense_mid 0 {vdd/2}
vsense_top sense_top 0 {vdd}

* Keep one array apart for its capacitance
vcap_meas cap_meas 0 dc 0 ac 1
xcap_meas cap_meas 0 lobtdc_cap

* Tight tolerances resolve a few ppm of VDD, and a small gmin keeps
* the simulator's own conductance out of the sub-pA leakage.
.options reltol=1e-5 vntol=1e-9 abstol=1e-15 gmin=1e-15

.control
* Solve the off leakage at the operating point
op
set leakage_plot = $curplot

* Drive the array at 1 kHz
ac lin 1 1k 1k
set capacitance_plot = $curplot

* Settle from VL for 4 us
save sense vdd
tran 2n 4.01u
set settling_plot = $curplot
.endc

* worst leakage, array capacitance and settling
.include $ROOT/bench/precharge_measure.inc
.end
