trigger load fixture with a resistor on TRIG
xfe vdda 0 sense ntc ref pre_b pd_ntc pd_ref trig lobtdc_frontend
xbuf_trig trig 0 0 vdd vdd trig_o sky130_fd_sc_hd__buf_2
rleak trig 0 1meg
.end
