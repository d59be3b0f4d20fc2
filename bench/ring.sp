lobtdc ring oscillator, frequency, settling, current and stop

.include $ROOT/spice/lobtdc_ringosc.spice

* ENABLE 0.5 us after the supply has settled; ENABLE low once the
* measured edges are past, even at 23 MHz
.param tenable=1.5u
.param tdisable=12.2u
.param tend=12.7u

* supply ramp, with its own sense source for the oscillator's current
vsupply vdds 0 pwl(0 0 1u {vdd})
vsense vdds vdds_ring 0
venable enable 0 pwl(0 0 {tenable} 0 {tenable+1n} {vdd} {tdisable} {vdd} {tdisable+1n} 0)

* oscillator and the logic's clock input, powered from VDDS
xdut vdds_ring 0 enable out lobtdc_ringosc
xclock vdds out 0 0 vdds vdds clock sky130_fd_sc_hd__and2_1
cclock clock 0 5f ; clock gate and tree input behind the and2

.save v(out) i(vsense)

.csparam tenable={tenable}
.csparam tdisable={tdisable}
.csparam vdd_value={vdd}
.csparam tend={tend}

* Integrate with gear and a charge tolerance below the stage charge (about
* 7 fC), because the default 10 fC leaves each stage unchecked and scatters
* the period by about 0.4 % from cycle to cycle. So set, the period repeats
* within about 0.03 % and agrees with a 20 ps trapezoidal reference within
* 0.1 %, and settle_pct carries about 0.008 % rms of numerical noise.
.options method=gear chgtol=1e-16

.control
tran 20p $&tend 0 0.5n
.endc

* frequency, settling, duty, edges, current and stop
.include $ROOT/bench/ring_measure.inc
.end
