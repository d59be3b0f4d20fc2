* lobtdc ring oscillator

.subckt lobtdc_ringosc VDDS VSS ENABLE OUT

* enable inverter
xpen ENB ENABLE VDDS VDDS sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; minimum, it drives only gates
xnen ENB ENABLE VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; minimum

* bias current (VDDS - VSG)/R
* It needs no start-up circuit, so the bias comes up at every rise of ENABLE or VDDS.
xpdiode BIASP BIASP VDDS VDDS sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  ; low Vt leaves 0.6 V across R at ss_cold, 1.4 V; L 1 um like every PMOS matched to it
xr1 BIASP R1 VSS sky130_fd_pr__res_high_po_0p35 l=100  ; six of about 100 kOhm set 1.9 uA at tt, 1.8 V
xr2 R1 R2 VSS sky130_fd_pr__res_high_po_0p35 l=100  ; about 100 kOhm
xr3 R2 R3 VSS sky130_fd_pr__res_high_po_0p35 l=100  ; about 100 kOhm
xr4 R3 R4 VSS sky130_fd_pr__res_high_po_0p35 l=100  ; about 100 kOhm
xr5 R4 R5 VSS sky130_fd_pr__res_high_po_0p35 l=100  ; about 100 kOhm
xr6 R5 RBOTTOM VSS sky130_fd_pr__res_high_po_0p35 l=100  ; about 100 kOhm
xnbias RBOTTOM ENABLE VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; on-resistance a few kOhm, under 0.5 % of R
xpbiasoff BIASP ENABLE VDDS VDDS sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; minimum, turns every PMOS source off

* sink bias, a quarter of the bias current
xpsink BIASN BIASP VDDS VDDS sky130_fd_pr__pfet_01v8_lvt w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  ; a quarter of the diode width
xndiode BIASN BIASN VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  ; same as each sink, so each sink carries a quarter too
xnsinkoff BIASN ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; minimum

* Each stage charges its node C from VSS with a copy of the bias current. Its
* trip PMOS runs at the diode's current density against its sink, so M falls
* once C has risen to VDDS - VSG, which is the bias current times R. A stage
* therefore takes about R*C whatever the supply and the thresholds. G resets
* the next stage while it is high.

* Stage 0 is held tripped and stage 2 empty while ENABLE is low, so that G1
* and OUT stay low and ENABLE rising sends exactly one edge round the ring.

* stage 0
xpcharge0 C0 BIASP VDDS VDDS sky130_fd_pr__pfet_01v8_lvt w=1.12 l=1 ad=0.3248 as=0.3248 pd=2.82 ps=2.82  ; 0.56 of the bias current; the width sets the frequency
xnreset0 C0 G2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; empties C0 from VDDS in about 0.1 ns
xptrip0 M0 C0 VDDS VDDS sky130_fd_pr__pfet_01v8_lvt w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  ; a quarter of the diode width against a quarter of its current; its gate is most of C0
xnsink0 M0 BIASN VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  ; mirrors the sink diode
xpinv0 G0 M0 VDDS VDDS sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; low Vt puts the threshold high, so M0 falls only about 0.5 V; narrow to keep M0 light
xninv0 G0 M0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; minimum
xpoff0 C0 ENABLE VDDS VDDS sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; minimum
xnoff0 M0 ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; minimum

* stage 1
xpcharge1 C1 BIASP VDDS VDDS sky130_fd_pr__pfet_01v8_lvt w=1.12 l=1 ad=0.3248 as=0.3248 pd=2.82 ps=2.82  ; as in stage 0
xnreset1 C1 G0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; as in stage 0
xptrip1 M1 C1 VDDS VDDS sky130_fd_pr__pfet_01v8_lvt w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  ; as in stage 0
xnsink1 M1 BIASN VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  ; as in stage 0
xpinv1 G1 M1 VDDS VDDS sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; as in stage 0
xninv1 G1 M1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; as in stage 0

* stage 2
xpcharge2 C2 BIASP VDDS VDDS sky130_fd_pr__pfet_01v8_lvt w=1.12 l=1 ad=0.3248 as=0.3248 pd=2.82 ps=2.82  ; as in stage 0
xnreset2 C2 G1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; as in stage 0
xptrip2 M2 C2 VDDS VDDS sky130_fd_pr__pfet_01v8_lvt w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  ; as in stage 0
xnsink2 M2 BIASN VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  ; as in stage 0
xpinv2 G2 M2 VDDS VDDS sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; as in stage 0
xninv2 G2 M2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; as in stage 0
xnoff2 C2 ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; minimum

* output buffer
xpbuf1 OB G1 VDDS VDDS sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  ; small, so G1 carries little more than the other stage outputs
xnbuf1 OB G1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; minimum
xpbuf2 OUT OB VDDS VDDS sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94  ; edges under 0.1 ns into one kit input at ss_cold
xnbuf2 OUT OB VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  ; half the PMOS width for even edges

.ends lobtdc_ringosc
