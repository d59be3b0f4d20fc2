trigger load fixture with one buffer
xfe vdda 0 sense ntc ref pre_b pd_ntc pd_ref trig lobtdc_frontend
* trigger load
xbuf_trig trig 0 0 vdd vdd trig_o sky130_fd_sc_hd__buf_2
xbuf_pre pre_l 0 0 vdd vdd pre_b sky130_fd_sc_hd__inv_4
.end
