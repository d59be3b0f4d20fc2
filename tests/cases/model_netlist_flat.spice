* Flat extracted front end: four array units on nets of Magic's naming, one stray unit
.subckt lobtdc_frontend VDDA VSS SENSE NTC REF PRE_B PD_NTC PD_REF TRIG
X0 xcap_SENSE VSS sky130_fd_pr__cap_mim_m3_1 l=30 w=30
X1 xcap_SENSE VSS sky130_fd_pr__cap_mim_m3_1 l=30 w=30
X2 xcap_SENSE VSS sky130_fd_pr__cap_mim_m3_1 l=30
+ w=30
X3 xcap_SENSE VSS sky130_fd_pr__cap_mim_m3_1 l=30 w=30
X4 xtrigger_VF VSS sky130_fd_pr__cap_mim_m3_1 l=5 w=5
X5 TRIG SENSE VSS VSS sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=1 ps=4 w=1 l=0.15
C0 xcap_SENSE VSS 13.2f
.ends
