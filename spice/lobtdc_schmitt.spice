* lobtdc Schmitt trigger

.subckt lobtdc_schmitt IN OUT VDD VSS

* supply filter
xrfilt VDD VF VSS sky130_fd_pr__res_high_po_1p41 l=1.2  ; about 0.55 kOhm, so the 62 uA crowbar at ff_hot drops only 34 mV across it
xcfilt1 VSS VF VSS VSS sky130_fd_pr__nfet_01v8 w=80 l=5 nf=4 ad=11.6 as=17.4 pd=81.16 ps=121.74  ; three gates give about 10 pF, so tau is 4.6 to 5.9 ns
xcfilt2 VSS VF VSS VSS sky130_fd_pr__nfet_01v8 w=80 l=5 nf=4 ad=11.6 as=17.4 pd=81.16 ps=121.74  ; four 5 um fingers keep the channel RC near 60 ps
xcfilt3 VSS VF VSS VSS sky130_fd_pr__nfet_01v8 w=80 l=5 nf=4 ad=11.6 as=17.4 pd=81.16 ps=121.74  ; 2 drain and 3 source stripes of 0.29 x 20 um

* pull-up stack and feedback
xp1 X IN VF VF sky130_fd_pr__pfet_01v8_lvt w=1.15 l=0.35 ad=0.3335 as=0.3335 pd=2.88 ps=2.88  ; low Vt keeps the current at the ss_cold crossing, where VDD - VL is only 0.8 V; 1.15 um for the trip at ss, 1.4 V, at 0.14 nJ a reading at tt
xp2 OUT IN X VF sky130_fd_pr__pfet_01v8_lvt w=2.76 l=0.35 nf=2 ad=0.4002 as=0.8004 pd=3.34 ps=6.68  ; wide so more current reaches OUT at the trip; two fingers share the OUT drain, half the junction
xp3 VSS OUT X VF sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78  ; ratio to xp1 sets VL at 0.36 to 0.43 of VDD; short so its gate adds under 1 fF to OUT

* pull-down stack and feedback
xn1 Y IN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=16.5 l=0.35 ad=4.785 as=4.785 pd=33.58 ps=33.58  ; wide so Y stays near VSS and xn2 alone sets the pull-down, with no load on OUT
xn2 OUT IN Y VSS sky130_fd_pr__nfet_01v8_lvt w=2.8 l=0.5 nf=2 ad=0.406 as=0.812 pd=3.38 ps=6.76  ; 0.5 um low-Vt holds OUT firmly up to the ss_cold crossing; shared OUT drain as in xp2
xn3 VF OUT Y VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; lifts Y when OUT is high for VH; long because it and xn1 conduct after every trip until IN falls

.ends lobtdc_schmitt
