* Code, enable to valid and front-end energy

.control
let half = vsupply / 2
meas tran t_en when v(en)=$&half rise=1
meas tran t_val when v(valid)=$&half rise=1
meas tran charge integ i(vdda_src) from=$&t_en to=$&t_val

* read SENSE and CODE just before EN rises
let t_before = t_en - cycle
meas tran sense_before find v(sense) at=$&t_before
let code_before = 0
let bit = 0
while bit < 8
  meas tran level find v(code$&bit) at=$&t_before
  let code_before = code_before + (level gt half) * 2^bit
  let bit = bit + 1
end

* read CODE one cycle after VALID rises, as a host would
* A find past the end of the run would fail and keep the last bit's value, so
* such a run gives no figure.
let t_code = t_val + cycle
let t_end = time[length(time) - 1]
let code = 0
let bit = 0
while bit < 8
  meas tran level find v(code$&bit) at=$&t_code
  let code = code + (level gt half) * 2^bit
  let bit = bit + 1
end
let code = code - 256 * (code ge 128)

* give no figure unless the logic sat in its EN-low state
let sense_before_mv = sense_before * 1e3
echo "sense_before_mv = $&sense_before_mv"
echo "code_before = $&code_before"
if t_code gt t_end
  echo "conv: the run ended before CODE could be read"
else
  if sense_before_mv lt 10 and code_before eq 128
    let expected = floor(2 * tthermistor - 60 + 0.5)
    let code_error_lsb = abs(code - expected)
    let t_valid_us = (t_val - t_en) * 1e6
    let energy_nj = -charge * vsupply * 1e9
    echo "code = $&code"
    echo "code_error_lsb = $&code_error_lsb"
    echo "t_valid_us = $&t_valid_us"
    echo "energy_nj = $&energy_nj"
  else
    echo "conv: the logic was not in its EN-low state before EN rose"
  end
end
.endc
