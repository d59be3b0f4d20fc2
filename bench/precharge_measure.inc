* Precharge leakage, SENSE capacitance and settling

.control
* Work in a new plot and name the plot of every vector read, so that a missing
* analysis gives no figure rather than a vector of the same name from another.
setplot new

* Take the worst leakage into SENSE
let leak_low = {$leakage_plot}.i(vsense_low) * 1e9
let leak_mid = {$leakage_plot}.i(vsense_mid) * 1e9
let leak_top = {$leakage_plot}.i(vsense_top) * 1e9
let leak_most = (leak_low + leak_mid + abs(leak_low - leak_mid)) / 2
let ileak_off_na = (leak_most + leak_top + abs(leak_most - leak_top)) / 2
print ileak_off_na

* Take the SENSE capacitance from its current at 1 kHz
let cap_pf = abs(imag({$capacitance_plot}.i(vcap_meas))) / (2 * pi * 1e3) * 1e12
print cap_pf

* Compare SENSE with VDD at the end of the run
let settle_vdd = {$settling_plot}.v(vdd)
let settle_sense = {$settling_plot}.v(sense)
let last = length(settle_vdd) - 1
let settle_ppm = (settle_vdd[last] - settle_sense[last]) / settle_vdd[last] * 1e6
print settle_ppm
.endc
