* Front end cut short: no .ends
.subckt lobtdc_frontend VDDA VSS SENSE NTC REF PRE_B PD_NTC PD_REF TRIG
X0 SENSE VSS sky130_fd_pr__cap_mim_m3_1 l=30 w=30
