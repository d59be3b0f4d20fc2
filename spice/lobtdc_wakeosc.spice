* lobtdc wake-up oscillator

.subckt lobtdc_wakeosc VDD VSS ENABLE OUT

* enable inverter
xpen enable_b ENABLE VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  ; logic size, ENABLE is a static level
xnen enable_b ENABLE VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; logic size

* current reference
xpref1a bias_n bias_p VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; mirror unit of 1 nA, long so the ratio holds over the supply range
xpref1b bias_n bias_p VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; second unit, every ratio is made of whole units
xpref2a bias_p bias_p VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; diode of the mirror
xpref2b bias_p bias_p VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; diode of the mirror
xnref1 bias_n bias_n VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58  ; deep in weak inversion at about 2 nA
xnref2a bias_p bias_n vref VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58  ; eight units of xnref1, so vref is n Ut ln 8, about 66 mV at 25 C
xnref2b bias_p bias_n vref VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58  ; unit of the wide side
xnref2c bias_p bias_n vref VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58  ; unit of the wide side
xnref2d bias_p bias_n vref VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58  ; unit of the wide side
xnref2e bias_p bias_n vref VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58  ; unit of the wide side
xnref2f bias_p bias_n vref VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58  ; unit of the wide side
xnref2g bias_p bias_n vref VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58  ; unit of the wide side
xnref2h bias_p bias_n vref VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58  ; unit of the wide side
xrref1 vref vr1 VSS sky130_fd_pr__res_high_po_0p35 l=3150  ; ten strips of 3.5 MOhm set about 1.9 nA from vref
xrref2 vr1 vr2 VSS sky130_fd_pr__res_high_po_0p35 l=3150  ; poly strip
xrref3 vr2 vr3 VSS sky130_fd_pr__res_high_po_0p35 l=3150  ; poly strip
xrref4 vr3 vr4 VSS sky130_fd_pr__res_high_po_0p35 l=3150  ; poly strip
xrref5 vr4 vr5 VSS sky130_fd_pr__res_high_po_0p35 l=3150  ; poly strip
xrref6 vr5 vr6 VSS sky130_fd_pr__res_high_po_0p35 l=3150  ; poly strip
xrref7 vr6 vr7 VSS sky130_fd_pr__res_high_po_0p35 l=3150  ; poly strip
xrref8 vr7 vr8 VSS sky130_fd_pr__res_high_po_0p35 l=3150  ; poly strip
xrref9 vr8 vr9 VSS sky130_fd_pr__res_high_po_0p35 l=3150  ; poly strip
xrref10 vr9 VSS VSS sky130_fd_pr__res_high_po_0p35 l=3150  ; poly strip

* reference off while disabled
xpoff bias_p ENABLE VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; long so its leakage into bias_p stays in the pA range
xnoff bias_n enable_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; long for low leakage

* start-up kick
* A copy of the reference current charges armed, which cuts the kick off, so the path draws nothing once started.
xpkick_enable kick enable_b VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; opens the kick only while enabled
xpkick bias_n armed kick VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; tens of uA into bias_n until armed rises
xparm armed bias_p VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; one unit is enough to hold armed at VDD
xcarm armed VSS sky130_fd_pr__cap_mim_m3_1 w=6 l=6  ; about 75 fF keeps armed low while a slow supply ramp lifts bias_p, so the kick stays open until the reference runs
xnarm armed enable_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; rearms the kick while disabled

* timing capacitor and its charge current
xpcharge ramp bias_p VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; one unit against the two of the reference branch, so the period is twice R C
xctime1 ramp VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30  ; eight full units and a trim unit give 14.8 pF, which centres the typical period 3 % short of 1/1024 s
xctime2 ramp VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30  ; MIM unit
xctime3 ramp VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30  ; MIM unit
xctime4 ramp VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30  ; MIM unit
xctime5 ramp VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30  ; MIM unit
xctime6 ramp VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30  ; MIM unit
xctime7 ramp VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30  ; MIM unit
xctime8 ramp VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30  ; MIM unit
xctime9 ramp VSS sky130_fd_pr__cap_mim_m3_1 w=11 l=11  ; trim unit
xnreset1 ramp reset reset_mid VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; stacked pair keeps its leakage far below the 1 nA charge current
xnreset2 reset_mid reset VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; still empties 14.8 pF in well under 1 us

* comparator, ramp against vref
xptaila tail bias_p VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; two units, 1 nA each side
xptailb tail bias_p VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; mirror unit
xpin1 mirror ramp tail VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  ; standard Vt keeps the tail above the NMOS load at ff_hot
xpin2 first vref tail VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  ; matched to xpin1
xnload1 mirror mirror VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; long for gain
xnload2 first mirror VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; matched to xnload1
xnfirst_off first enable_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; holds first low while disabled

* gain stage
xngain second first VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; same as xnload2 at the same 1 nA, so it trips with no systematic offset
xpgain second bias_p VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; one unit, 1 nA
xpsecond_off second ENABLE VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; holds second high while disabled

* starved inverter
* Its limiters conduct only while second moves, so their 50 nA costs nothing at rest and bounds the crowbar of the slow edges.
xpstarve starve_p bias_p VDD VDD sky130_fd_pr__pfet_01v8 w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58  ; 48 units, fast enough edges on a few fF
xpsw fast second starve_p VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; small gate on second
xnsw fast second starve_n VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; small gate on second
xnstarve starve_n bias_n VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58  ; 24 times xnref1, near the 48 nA of xpstarve
xnfast_off fast enable_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; holds fast low while disabled

* weak NAND with ENABLE
xpnand1 fire_b fast VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; long to bound its crowbar on the starved edge
xpnand2 fire_b ENABLE VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; long
xnnand1 fire_b fast nand_mid VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; long
xnnand2 nand_mid ENABLE VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; long

* reset drive, high while firing or disabled
* It is taken after the buffer, so the ramp is released only once OUT has made its full edge.
xpreset1 reset fire_n VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  ; logic size, high Vt because a standard PMOS at 0.15 um leaks about 20 nA/um at ff, 64 C
xpreset2 reset ENABLE VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  ; high Vt for low leakage
xnreset_a reset fire_n reset_stack VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; logic size
xnreset_b reset_stack ENABLE VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; logic size

* output buffer
xpbuf1 fire fire_b VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  ; high Vt for low leakage
xnbuf1 fire fire_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; logic size
xpbuf2 fire_n fire VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  ; high Vt for low leakage
xnbuf2 fire_n fire VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; logic size
xpout OUT fire_n VDD VDD sky130_fd_pr__pfet_01v8_hvt w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1  ; drives the prescaler clock pin and its wire with a few-ns edge
xnout OUT fire_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88  ; logic size

.ends lobtdc_wakeosc
