* Pull-down on-resistance and off leakage

.control
* Divide pin voltage by pin current
let ron_ntc_ohm = v(ntc) / (-i(vsense_ntc))
let ron_ref_ohm = v(ref) / (-i(vsense_ref))
print ron_ntc_ohm ron_ref_ohm

* Take the leakier switch at each drain level
let ntc_0p5 = -i(v0p5_ntc) * 1e9
let ref_0p5 = -i(v0p5_ref) * 1e9
let ntc_0p9 = -i(v0p9_ntc) * 1e9
let ref_0p9 = -i(v0p9_ref) * 1e9
let ntc_1p95 = -i(v1p95_ntc) * 1e9
let ref_1p95 = -i(v1p95_ref) * 1e9
let ileak_0p5_na = (ntc_0p5 + ref_0p5 + abs(ntc_0p5 - ref_0p5)) / 2
let ileak_0p9_na = (ntc_0p9 + ref_0p9 + abs(ntc_0p9 - ref_0p9)) / 2
let ileak_1p95_na = (ntc_1p95 + ref_1p95 + abs(ntc_1p95 - ref_1p95)) / 2
print ileak_0p5_na ileak_0p9_na ileak_1p95_na
.endc
