* Reference discharge of the ratio deck's front end, alone

.save v(pd_ref)

.control
let half = vsupply / 2

* run the EN-low state, the 512-cycle precharge and the reference discharge
let tstop = tref_start + 80u
tran 1n $&tstop 0 1n
meas tran tref_on when v(pd_ref_i)=$&half rise=1
meas tran tref_cross when v(trig_o)=$&half rise=1
meas tran tgate_on when v(pd_ref)=$&half rise=1
meas tran sense_start find v(sense) at=tref_on

let reference_time_us = (tref_cross - tref_on) * 1e6
let driver_delay_ns = (tgate_on - tref_on) * 1e9
let precharge_ratio = sense_start / vsupply
print reference_time_us driver_delay_ns precharge_ratio
.endc
