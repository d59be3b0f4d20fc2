precharge switch settling, off leakage and SENSE capacitance

.include $ROOT/spice/lobtdc_frontend.spice

vdd vdd 0 {vdd}

* Hold the pull-downs off, and the precharge switch of the other front ends
xbuf_pd 0 0 0 vdd vdd pd_off sky130_fd_sc_hd__buf_16
xbuf_off vdd 0 0 vdd vdd pre_off sky130_fd_sc_hd__buf_4

* Drive PRE_B low at 10 ns through a kit buffer
vlogic logic 0 pwl(0 {vdd} 10n {vdd} 10.2n 0)
xbuf_pre logic 0 0 vdd vdd pre_b sky130_fd_sc_hd__buf_4
xfe vdd 0 sense ntc ref pre_b pd_off pd_off trig lobtdc_frontend
xbuf_trig trig 0 0 vdd vdd trig_o sky130_fd_sc_hd__buf_1
csense_pin sense 0 5p ; outside the IP

* Hang both idle pins on SENSE, thermistor at 64 C
rref sense ref 100k
rntc sense ntc 19.2k
cref_pin ref 0 5p
cntc_pin ntc 0 5p

* Start SENSE at the lowest trip level and the pins at ground
.ic v(sense)={0.25*vdd} v(ref)=0 v(ntc)=0

* Hold SENSE of three more front ends at 0.5 V, mid-supply and VDD, every switch off
* The current into each SENSE is all the off leakage that the node sees.
xleak_low vdd 0 sense_low ntc_low ref_low pre_off pd_off pd_off trig_low lobtdc_frontend
xleak_mid vdd 0 sense_mid ntc_mid ref_mid pre_off pd_off pd_off trig_mid lobtdc_frontend
xleak_top vdd 0 sense_top ntc_top ref_top pre_off pd_off pd_off trig_top lobtdc_frontend
vsense_low sense_low 0 0.5
vsense_mid sense_mid 0 {vdd/2}
vsense_top sense_top 0 {vdd}
rntc_low ntc_low 0 1g
rref_low ref_low 0 1g
rntc_mid ntc_mid 0 1g
rref_mid ref_mid 0 1g
rntc_top ntc_top 0 1g
rref_top ref_top 0 1g

* Keep one front end apart for the capacitance of its SENSE node
vcap_meas cap_meas 0 dc 0 ac 1
xcap_meas vdd 0 cap_meas ntc_cap ref_cap pre_off pd_off pd_off trig_cap lobtdc_frontend
rntc_cap ntc_cap 0 1g
rref_cap ref_cap 0 1g

* Tight tolerances resolve a few ppm of VDD, and a small gmin keeps
* the simulator's own conductance out of the sub-pA leakage.
.options reltol=1e-5 vntol=1e-9 abstol=1e-15 gmin=1e-15

.control
* Solve the off leakage at the operating point
op
set leakage_plot = $curplot

* Drive the SENSE node at 1 kHz
ac lin 1 1k 1k
set capacitance_plot = $curplot

* Settle from VL for 4 us
save sense vdd
tran 2n 4.01u
set settling_plot = $curplot
.endc

* worst leakage, SENSE capacitance and settling
.include $ROOT/bench/precharge_measure.inc
.end
