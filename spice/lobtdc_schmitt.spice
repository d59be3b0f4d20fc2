* lobtdc Schmitt trigger

.subckt lobtdc_schmitt IN OUT VDD VSS

* supply filter
xrfilt VDD VF VSS sky130_fd_pr__res_high_po_1p41 l=1.2  ; about 0.55 kOhm, because 1.1 kOhm moves the 64 C trip level by 0.25 mV at ff_hot
xcfilt1 VSS VF VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58  ; three gates give about 10 pF, so tau is 5 to 6 ns
xcfilt2 VSS VF VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
xcfilt3 VSS VF VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
* estimated wire load
cvf_wire VF VSS 20f

* pull-up stack and feedback
xp1 X IN VF VF sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58  ; wide so the trip current stays above 2 uA at ss_cold, 1.4 V
xp2 OUT IN X VF sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  ; drives OUT, no wider than needed to limit its drain load on OUT
xp3 VSS OUT X VF sky130_fd_pr__pfet_01v8 w=0.6 l=0.25 ad=0.174 as=0.174 pd=1.78 ps=1.78  ; ratio to xp1 sets VL near 0.36 to 0.44 of VDD

* pull-down stack and feedback
xn1 Y IN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58  ; low Vt and long L hold OUT low near VL, where IN is only 0.5 V at ss_cold
xn2 OUT IN Y VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58  ; narrower than xn1 to keep its drain load on OUT small
xn3 VF OUT Y VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; lifts Y when OUT is high, which sets VH for the precharge edge

.ends lobtdc_schmitt
