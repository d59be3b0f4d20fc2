* lobtdc switched supply header

.subckt lobtdc_switch VDD VDDS SLEEP VSS

* sleep buffer
xsleep_p SLEEP_B SLEEP VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; hvt because it is off with full VDS through every sleep
xsleep_n SLEEP_B SLEEP VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, drives six small gates
xweak_drive_p WEAK_GATE SLEEP_B VDD VDD sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; turns the weak header off within a few ns of SLEEP rising
xweak_drive_n WEAK_GATE SLEEP_B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; long, off with full VDS through every sleep

* weak header
xweak VDDS WEAK_GATE VDD VDD sky130_fd_pr__pfet_01v8 w=24 l=0.5 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74 ; 0.24 mA at ss_cold brings 200 pF to the detector's trip in 0.65 us, and 1.5 mA at ff_hot stays well inside the in-rush budget

* VDDS detector
xdetect_p DETECT VDDS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; low threshold, so DETECT falls once VDDS is within 0.6 to 0.7 V of VDD
xdetect_n DETECT SLEEP_B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; weak sink sets the trip where xdetect_p nearly turns off
xdetect_hold DETECT VDDS_UP VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; adds hysteresis to the trip once the main header is on
xdetect_reset DETECT SLEEP_B VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; forces DETECT high in sleep, over xdetect_hold, so a floating VDDS draws nothing
xup_p VDDS_UP DETECT VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum
xup_n VDDS_UP DETECT VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; long, off with full VDS through every sleep

* main header gate
xmain_off_sleep MAIN_GATE SLEEP_B VDD VDD sky130_fd_pr__pfet_01v8_hvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; turns the main header off within a few ns of SLEEP rising
xmain_off_detect MAIN_GATE VDDS_UP VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum
xmain_on_sleep MAIN_GATE SLEEP_B MAIN_STACK VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum
xmain_on_detect MAIN_STACK VDDS_UP VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=12 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; a few uA take the main gate from 90 to 10 % of VDD in about 170 ns, which holds the main header's own in-rush near 1.5 mA at tt and ff_hot

* main header
xmain VDDS MAIN_GATE VDD VDD sky130_fd_pr__pfet_01v8 w=140 l=0.5 nf=14 ad=20.3 as=23.2 pd=144.06 ps=164.64 ; 137 Ohm at ss_cold gives about 12 mV at 0.1 mA with the weak header, and L 0.5 leaks well under 0.1 nA at ff_hot

.ends lobtdc_switch
