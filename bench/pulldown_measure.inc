* Pull-down on-resistance, off leakage and driver delay

.control
* Divide pin voltage by pin current at the operating point
let ron_ntc_ohm = v(ntc)[0] / (-i(vsense_ntc)[0])
let ron_ref_ohm = v(ref)[0] / (-i(vsense_ref)[0])
print ron_ntc_ohm ron_ref_ohm

* Take the leakier switch at each drain level
let ntc_0p5 = -i(v0p5_ntc)[0] * 1e9
let ref_0p5 = -i(v0p5_ref)[0] * 1e9
let ntc_0p9 = -i(v0p9_ntc)[0] * 1e9
let ref_0p9 = -i(v0p9_ref)[0] * 1e9
let ntc_1p95 = -i(v1p95_ntc)[0] * 1e9
let ref_1p95 = -i(v1p95_ref)[0] * 1e9
let ileak_0p5_na = (ntc_0p5 + ref_0p5 + abs(ntc_0p5 - ref_0p5)) / 2
let ileak_0p9_na = (ntc_0p9 + ref_0p9 + abs(ntc_0p9 - ref_0p9)) / 2
let ileak_1p95_na = (ntc_1p95 + ref_1p95 + abs(ntc_1p95 - ref_1p95)) / 2
print ileak_0p5_na ileak_0p9_na ileak_1p95_na

* Time the thermistor switch's drive from the flop's clock pin to the switch gate
let half = vsupply / 2
meas tran tdriver_in when v(clk_step)=$&half rise=1
meas tran tdriver_gate when v(pd_ntc_gate)=$&half rise=1
let driver_delay_ns = (tdriver_gate - tdriver_in) * 1e9
print driver_delay_ns
.endc
