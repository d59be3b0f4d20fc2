* lobtdc pin pull-downs

.subckt lobtdc_pulldown NTC REF PD_NTC PD_REF VSS

* thermistor pin switch
xntc NTC PD_NTC VSS VSS sky130_fd_pr__nfet_01v8 w=2x76 l=0.26 nf=12 ; W balances the Ron error at 1.4 V against the leakage error at ff_hot
+ ad=40.02 as=46.69 pd=279.48 ps=326.06 ; L just inside the 0.25 to 0.5 um model bin, least leakage for its Ron

* reference pin switch
xref REF PD_REF VSS VSS sky130_fd_pr__nfet_01v8 w=276 l=0.26 nf=12 ; same device as xntc, drawn interdigitated ABAB with it in pairs of fingers
+ ad=40.02 as=46.69 pd=279.48 ps=326.06 ; 12 fingers of 23 um (6 drains, 7 sources of 0.29 um), few because each finger is one device of the extracted netlist

.ends lobtdc_pulldown
