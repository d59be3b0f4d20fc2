* Ratio of discharge times

.control
let half = vsupply / 2
meas tran tref_on when v(pd_ref_i)=$&half rise=1
meas tran tref_cross when v(trig_o)=$&half rise=1
meas tran tntc_on when v(pd_ntc_i)=$&half rise=1
meas tran tntc_cross when v(trig_o)=$&half rise=1 td=$&tntc_on
meas tran tref_off when v(pd_ref_i)=$&half fall=1 td=$&tref_on
let t_ref = tref_cross - tref_on
let t_ntc = tntc_cross - tntc_on
let ratio_t = t_ntc / t_ref
let ratio_r = rthermistor / rreference
let error_signed = 100 * (ratio_t / ratio_r - 1)
let ratio_error_pct = abs(error_signed)
let t_ref_us = t_ref * 1e6
let t_ntc_us = t_ntc * 1e6

* give no figure unless the reference discharge tripped before its switch opened
if tref_cross lt tref_off
  echo "t_ref_us = $&t_ref_us"
  echo "t_ntc_us = $&t_ntc_us"
  echo "ratio_error_signed_pct = $&error_signed"
  echo "ratio_error_pct = $&ratio_error_pct"
else
  echo "ratio: the reference switch opened before the trigger fired"
end
.endc
