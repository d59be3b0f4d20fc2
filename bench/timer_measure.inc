* Code and interval of a timer-mode reading

.control
let half = vsupply / 2
meas tran t_timer when v(timer)=$&half rise=1
meas tran t_start when v(xdut.ring_enable)=$&half rise=1
meas tran t_val when v(valid)=$&half rise=1 td=$&t_start

* read SENSE and CODE 1 us before the reading starts
let t_before = t_start - 1u
meas tran sense_before find v(sense) at=$&t_before
let code_before = 0
let bit = 0
while bit < 8
  meas tran level find v(code$&bit) at=$&t_before
  let code_before = code_before + (level gt half) * 2^bit
  let bit = bit + 1
end

* read CODE 50 ns after VALID rises, more than a cycle of the slowest ring
* oscillator. A find past the end of the run would fail and keep the last
* bit's value, so such a run gives no figure.
let t_code = t_val + 50n
let t_end = time[length(time) - 1]
let code = 0
let bit = 0
while bit < 8
  meas tran level find v(code$&bit) at=$&t_code
  let code = code + (level gt half) * 2^bit
  let bit = bit + 1
end
let code = code - 256 * (code ge 128)

* give no figure unless the circuit sat in its EN-low state before the reading
let sense_before_mv = sense_before * 1e3
let interval_ms = (t_start - t_timer) * 1e3
echo "sense_before_mv = $&sense_before_mv"
echo "code_before = $&code_before"
if t_code gt t_end
  echo "timer: the run ended before CODE could be read"
else
  if sense_before_mv lt 10 and code_before eq 128
    let expected = floor(2 * tthermistor - 60 + 0.5)
    let code_error_lsb = abs(code - expected)
    let t_reading_us = (t_val - t_start) * 1e6
    echo "code = $&code"
    echo "code_error_lsb = $&code_error_lsb"
    echo "interval_ms = $&interval_ms"
    echo "t_reading_us = $&t_reading_us"
  else
    echo "timer: the circuit was not in its EN-low state before the reading"
  end
end
.endc
