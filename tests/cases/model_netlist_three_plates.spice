* Front end with a garbled MIM unit of three nets
.subckt lobtdc_frontend VDDA VSS SENSE NTC REF PRE_B PD_NTC PD_REF TRIG
X0 SENSE VSS VDDA sky130_fd_pr__cap_mim_m3_1 l=30 w=30
.ends
