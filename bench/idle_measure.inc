* Mean supply currents over 16 cycles

.control
meas tran q_front integ i(vdda_src) from=1u to=1.5u
meas tran q_logic integ i(vdd_src) from=1u to=1.5u
let front_na = -q_front / 0.5u * 1e9
let logic_na = -q_logic / 0.5u * 1e9
let current_na = front_na + logic_na
echo "front_na = $&front_na"
echo "logic_na = $&logic_na"
echo "current_na = $&current_na"
.endc
