* lobtdc wake-up oscillator bench

.param ramp_us=0

* Start on ENABLE at 20 us on a settled supply, or on the supply ramp from 0 with ENABLE tied to it.
.param ramp_on = {ramp_us > 0 ? 1 : 0}
.param t_ramp = {ramp_on ? ramp_us*1e-6 : 1e-9}
.param t_start = {ramp_on ? 0 : 20e-6}
.param v_start = {ramp_on ? 0 : vdd}
.param t_stop = {t_start + t_ramp + 8e-3}

* supply and its meter
vsupply vdd 0 pwl(0 {v_start} {t_ramp} {vdd})
vmeter vdd vdd_osc 0

* ENABLE from an always-on kit buffer
* On a ramp its input follows the supply, which ties ENABLE high.
.param t_enable_a = {ramp_on ? t_ramp/2 : t_start}
.param v_enable_a = {ramp_on ? vdd/2 : 0}
.param t_enable_b = {ramp_on ? t_ramp : t_start + 1e-9}
venable enable_in 0 pwl(0 0 {t_enable_a} {v_enable_a} {t_enable_b} {vdd})
xenable enable_in 0 0 vdd vdd enable sky130_fd_sc_hd__buf_1

* oscillator into the prescaler's first flop
xdut vdd_osc 0 enable out lobtdc_wakeosc
xflop out toggle vdd 0 0 vdd vdd q sky130_fd_sc_hd__dfrtp_1
xtoggle q 0 0 vdd vdd toggle sky130_fd_sc_hd__inv_1
cwire out 0 5f

* poly resistor noise probe, one strip of the reference resistor fed 1 nA
xrprobe probe 0 0 sky130_fd_pr__res_high_po_0p35 l=3150
iprobe 0 probe dc 1n ac 1

.include $ROOT/bench/wake_measure.inc
.end
