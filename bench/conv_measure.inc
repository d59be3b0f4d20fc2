* Code, enable to valid and front-end energy

.control
let half = vsupply / 2
meas tran t_en when v(en)=$&half rise=1
meas tran t_val when v(valid)=$&half rise=1
meas tran charge integ i(vdda_src) from=$&t_en to=$&t_val

* read CODE as two's complement
let last = length(v(code0)) - 1
let code = (v(code0)[last] gt half) + 2 * (v(code1)[last] gt half) + 4 * (v(code2)[last] gt half)
let code = code + 8 * (v(code3)[last] gt half) + 16 * (v(code4)[last] gt half) + 32 * (v(code5)[last] gt half)
let code = code + 64 * (v(code6)[last] gt half) - 128 * (v(code7)[last] gt half)

let expected = floor(2 * tthermistor - 60 + 0.5)
let code_error_lsb = abs(code - expected)
let t_valid_us = (t_val - t_en) * 1e6
let energy_nj = -charge * vsupply * 1e9
echo "code = $&code"
echo "code_error_lsb = $&code_error_lsb"
echo "t_valid_us = $&t_valid_us"
echo "energy_nj = $&energy_nj"
.endc
