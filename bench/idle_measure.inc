* Mean supply currents once settled

.control
* Add one window at a time until the means of the last two agree within 5 %.
* The run is paused at tfirst; each pass resumes it to the next window end.
let tend = tfirst
let passes = floor((tlast - tfirst) / window + 0.5) + 1
let pass = 0
let settled = 0
while pass lt passes
  let pass = pass + 1
  let treached = time[length(time) - 1]
  if treached lt tend
    echo "idle: the run stopped at $&treached s, before $&tend s"
    break
  end
  let tmid = tend - window
  let tstart = tend - 2 * window
  meas tran q_front_first integ i(vdda_src) from=$&tstart to=$&tmid
  meas tran q_logic_first integ i(vdd_src) from=$&tstart to=$&tmid
  meas tran q_front integ i(vdda_src) from=$&tmid to=$&tend
  meas tran q_logic integ i(vdd_src) from=$&tmid to=$&tend
  let first_na = -(q_front_first + q_logic_first) / window * 1e9
  let last_na = -(q_front + q_logic) / window * 1e9
  if abs(last_na - first_na) le 0.05 * abs(last_na)
    let settled = 1
    break
  end
  if pass lt passes
    let tend = tend + window
    delete all
    stop when time > $&tend
    resume
  end
end

* report the last window
if settled eq 1
  let front_na = -q_front / window * 1e9
  let logic_na = -q_logic / window * 1e9
  let current_na = front_na + logic_na
  let settled_us = tend * 1e6
  echo "settled_us = $&settled_us"
  echo "front_na = $&front_na"
  echo "logic_na = $&logic_na"
  echo "current_na = $&current_na"
else
  echo "idle: the current did not settle within 5 % between two windows"
end
.endc
