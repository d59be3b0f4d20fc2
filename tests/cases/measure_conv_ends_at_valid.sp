conversion measurement, run ends 10 ns after VALID rises
* expected: no figure, because CODE is read one cycle after VALID
vdda_src vdda 0 1.8
rload vdda 0 1.8k
ven en 0 pwl(0 0 10u 0 10.001u 1.8)
vsense sense 0 pwl(0 0.0 10u 0.0 10.5u 1.8)
vvalid valid 0 pwl(0 0 110u 0 110.001u 1.8)
* CODE settles half a cycle before VALID rises
vcode0 code0 0 pwl(0 0 109.984u 0 109.985u 0)
vcode1 code1 0 pwl(0 0 109.984u 0 109.985u 0)
vcode2 code2 0 pwl(0 0 109.984u 0 109.985u 1.8)
vcode3 code3 0 pwl(0 0 109.984u 0 109.985u 1.8)
vcode4 code4 0 pwl(0 0 109.984u 0 109.985u 0)
vcode5 code5 0 pwl(0 0 109.984u 0 109.985u 1.8)
vcode6 code6 0 pwl(0 0 109.984u 0 109.985u 1.8)
vcode7 code7 0 pwl(0 1.8 109.984u 1.8 109.985u 1.8)
.csparam vsupply=1.8
.csparam tthermistor=20
.csparam cycle=31.25n
.control
tran 10n 110.01u 0 10n
.endc
.include ../../bench/conv_measure.inc
.end
