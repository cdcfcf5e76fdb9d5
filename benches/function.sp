* tidetank function: whole IP in each mode at the mid codes, divider ratio and supply power
.include spice/tidetank.spice
.include build/noise/kick.spice
.include benches/pins.spice
.param vdd=1.2
.options method=gear reltol=1e-4
.save v(xdut.p1) v(xdut.p2) v(xdut.p3) v(xdut.p4) v(div_p) v(div_n) v(vdd) i(vvdd)

.control
set wr_singlescale
set wr_vecnames

* mid codes, ratio and power
alterparam mode=0
alterparam lbcode=8
alterparam hbcode=7
alterparam vt=0.55
reset
tran 1p 70n 0 2p
let vtank = v(xdut.p1) - v(xdut.p2)
let vdiv = v(div_p) - v(div_n)
let pvdd = v(vdd) * i(vvdd)
wrdata function_lb.txt vtank vdiv pvdd

alterparam mode=1
alterparam lbcode=0
alterparam hbcode=4
reset
tran 1p 70n 0 2p
let vtank = v(xdut.p3) - v(xdut.p4)
let vdiv = v(div_p) - v(div_n)
let pvdd = v(vdd) * i(vvdd)
wrdata function_hb.txt vtank vdiv pvdd

* codes of the largest tail current, power only
alterparam mode=0
alterparam lbcode=15
alterparam hbcode=7
reset
tran 1p 70n 0 2p
let vtank = v(xdut.p1) - v(xdut.p2)
let pvdd = v(vdd) * i(vvdd)
wrdata power_lb.txt vtank pvdd

alterparam mode=1
alterparam lbcode=0
alterparam hbcode=7
reset
tran 1p 70n 0 2p
let vtank = v(xdut.p3) - v(xdut.p4)
let pvdd = v(vdd) * i(vvdd)
wrdata power_hb.txt vtank pvdd
.endc
