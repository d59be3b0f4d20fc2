* Ratio of discharge times

.control
let half = vsupply / 2

* Time each discharge from the clock edge that turns its switch on, at the
* sequencer flop's clock pin, to TRIG at the synchroniser's input, as the count does
let ref_window = tref_edge - cycle / 2
let ntc_window = tntc_start - cycle / 2
let off_window = trefend_edge - cycle / 2
meas tran tref_on when v(clk)=$&half rise=1 td=$&ref_window
meas tran tref_cross when v(trig_o)=$&half rise=1 td=$&tref_on
meas tran tref_off when v(clk)=$&half rise=1 td=$&off_window
meas tran tntc_on when v(clk)=$&half rise=1 td=$&ntc_window
meas tran tntc_cross when v(trig_o)=$&half rise=1 td=$&tntc_on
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
