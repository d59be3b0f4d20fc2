* Front end with no MIM unit
.subckt lobtdc_frontend VDDA VSS SENSE NTC REF PRE_B PD_NTC PD_REF TRIG
X5 TRIG SENSE VSS VSS sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=1 ps=4 w=1 l=0.15
.ends
