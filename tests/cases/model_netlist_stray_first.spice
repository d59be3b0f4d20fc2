* Flat front end with the stray unit ahead of the array
.subckt lobtdc_frontend VDDA VSS SENSE NTC REF PRE_B PD_NTC PD_REF TRIG
X0 xtrigger_VF VSS sky130_fd_pr__cap_mim_m3_1 l=5 w=5
X1 SENSE VSS sky130_fd_pr__cap_mim_m3_1 l=30 w=30
X2 SENSE VSS sky130_fd_pr__cap_mim_m3_1 l=30 w=30
.ends
