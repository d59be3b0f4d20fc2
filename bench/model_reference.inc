* SENSE as the reference discharge starts

.control
meas tran sense_start find v(sense) at=$&tref_on
let precharge_ratio = sense_start / vsupply
print precharge_ratio
.endc
