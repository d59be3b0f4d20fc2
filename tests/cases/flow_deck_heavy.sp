trigger load fixture with an inverter and a wire
xfe vdda 0 sense ntc ref pre_b pd_ntc pd_ref trig lobtdc_frontend
xinv_trig trig 0 0 vdd vdd trig_b sky130_fd_sc_hd__inv_4
cwire trig 0 0.5f ; routed wire
.end
