* Hierarchical front end: three array units, one filter unit inside the trigger
.subckt lobtdc_frontend VDDA VSS SENSE NTC REF PRE_B PD_NTC PD_REF TRIG
xcap SENSE VSS lobtdc_cap
xtrigger SENSE TRIG VDDA VSS lobtdc_schmitt
csense_wire SENSE VSS 36f ; wire load
.ends lobtdc_frontend

.subckt lobtdc_cap SENSE VSS
xunit0 SENSE VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xunit1 SENSE VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xunit2 SENSE VSS sky130_fd_pr__cap_mim_m3_1 w=30
+ l=30
.ends lobtdc_cap

.subckt lobtdc_schmitt IN OUT VDD VSS
xfilter VF VSS sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xn1 OUT IN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
.ends lobtdc_schmitt
