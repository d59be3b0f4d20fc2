lobtdc capacitance on the loaded SENSE node by charge ramps

.include $ROOT/spice/lobtdc_frontend.spice

.param tntc=20
.param rref=100k
.param rntc={100k*exp(4250*(1/(tntc+273.15)-1/298.15))}

* ramp window from 0.95 VDD down to the trip level, which the bench sets
.param kl=0.35
.param istim=10u
.param vtop={0.95*vdd}
.param vbottom={kl*vdd}
* Turn the ramp at least 0.05 VDD below the window for any node up to 400 pF, and come back up.
.param tturn={400p*vdd*(1.05-kl)/istim}
.param tstop={2*tturn}

* supplies
vdda vdda 0 {vdd}
vdd vdd 0 {vdd}

* front end with its pin loads as in the ratio deck
* vref_probe is an ammeter in the reference resistor's branch.
xfe vdda 0 sense ntc ref pre_b pd_ntc pd_ref trig lobtdc_frontend
rntc sense ntc {rntc}
rref sense ref_probe {rref}
vref_probe ref_probe ref 0
csense sense 0 5p
cntc ntc 0 5p
cref ref 0 5p

* every switch held off by its kit driver
xbuf_pd_ref 0 0 0 vdd vdd pd_ref sky130_fd_sc_hd__buf_16
xbuf_pre vdd 0 0 vdd vdd pre_b sky130_fd_sc_hd__buf_4
xbuf_pd_ntc 0 0 0 vdd vdd pd_ntc sky130_fd_sc_hd__buf_16
xbuf_trig trig 0 0 vdd vdd trig_o sky130_fd_sc_hd__buf_1

* a bare front end with its pins at VSS, and the MIM units of its array alone, which the bench supplies from the netlist
xbare vdda 0 bare 0 0 pre_bare 0 0 trig_bare lobtdc_frontend
xbuf_pre_bare vdd 0 0 vdd vdd pre_bare sky130_fd_sc_hd__buf_4
xbuf_trig_bare trig_bare 0 0 vdd vdd trig_bare_o sky130_fd_sc_hd__buf_1
xmim mim 0 model_mim_units

* Test stimulus on the pins, not part of the circuit: a known current drawn
* out of the node until tturn, then the same current driven back in.
istim_sense sense 0 pwl(0 {istim} {tturn} {istim} {tturn+10n} {-istim})
istim_bare bare 0 pwl(0 {istim} {tturn} {istim} {tturn+10n} {-istim})
istim_mim mim 0 pwl(0 {istim} {tturn} {istim} {tturn+10n} {-istim})

* start where the precharge leaves the node
.ic v(sense)={vdd} v(ntc)={vdd} v(ref)={vdd} v(bare)={vdd} v(mim)={vdd}

.save v(sense) v(bare) v(mim) i(vref_probe)

.csparam current={istim}
.csparam vtop={vtop}
.csparam vbottom={vbottom}
.csparam tstop={tstop}

.control
tran 5n $&tstop 0 20n

* ramp times across the window
meas tran sense_top_down when v(sense)=$&vtop fall=1
meas tran sense_bottom_down when v(sense)=$&vbottom fall=1
meas tran sense_bottom_up when v(sense)=$&vbottom rise=1
meas tran sense_top_up when v(sense)=$&vtop rise=1
meas tran bare_top_down when v(bare)=$&vtop fall=1
meas tran bare_bottom_down when v(bare)=$&vbottom fall=1
meas tran bare_bottom_up when v(bare)=$&vbottom rise=1
meas tran bare_top_up when v(bare)=$&vtop rise=1
meas tran mim_top_down when v(mim)=$&vtop fall=1
meas tran mim_bottom_down when v(mim)=$&vbottom fall=1
meas tran mim_bottom_up when v(mim)=$&vbottom rise=1
meas tran mim_top_up when v(mim)=$&vtop rise=1

* Count the reference branch apart, because the reference switch holds REF
* at VSS in the reference discharge and its pin then loads nothing.
let iref_in = -i(vref_probe)
meas tran ref_charge_down integ iref_in from=sense_top_down to=sense_bottom_down
meas tran ref_charge_up integ iref_in from=sense_bottom_up to=sense_top_up

let sense_time_down = sense_bottom_down - sense_top_down
let sense_time_up = sense_top_up - sense_bottom_up
let sense_charge_down = current * sense_time_down - ref_charge_down
let sense_charge_up = current * sense_time_up + ref_charge_up
let bare_time_down = bare_bottom_down - bare_top_down
let bare_time_up = bare_top_up - bare_bottom_up
let bare_charge_down = current * bare_time_down
let bare_charge_up = current * bare_time_up
let mim_time_down = mim_bottom_down - mim_top_down
let mim_time_up = mim_top_up - mim_bottom_up
let mim_charge_down = current * mim_time_down
let mim_charge_up = current * mim_time_up
let window = vtop - vbottom
print sense_charge_down sense_time_down sense_charge_up sense_time_up
print bare_charge_down bare_time_down bare_charge_up bare_time_up
print mim_charge_down mim_time_down mim_charge_up mim_time_up window
.endc
.end
