* lobtdc precharge switch

.subckt lobtdc_precharge SENSE PRE_B VDD VSS

xswitch SENSE PRE_B VDD VDD sky130_fd_pr__pfet_01v8_hvt w=48 l=0.3 nf=8 ; W settles 337 pF from VL to a few ppm in 4 us at ss_cold
+ ad=6.96 as=8.7 pd=50.32 ps=62.9 ; hvt with L above minimum keeps off leakage near 0.2 pA at ff_hot
* VSS reaches only the substrate ring around the well

.ends lobtdc_precharge
