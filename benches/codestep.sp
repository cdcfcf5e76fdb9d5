* tidetank code step: each bank stepped across a carry and back while the tank oscillates
.include spice/tidetank.spice
.include build/noise/kick.spice
.include benches/pins.spice
.param vdd=1.2
.options method=gear reltol=1e-4
.save v(xdut.p1) v(xdut.p2) v(xdut.p3) v(xdut.p4) v(div_p) v(div_n) v(lb3) v(hb2)

.control
set wr_singlescale
set wr_vecnames

* en high from the operating point with the tank started near its swing, settled by 6 ns;
* 25 ns after each step
alterparam held=1
alterparam tstep=10n
alterparam tback=35n

* low band, lb 7 to 8 and back: every low-band bit changes
alterparam mode=0
alterparam stepmode=0
alterparam lbcode=7
alterparam steplb=8
alterparam hbcode=7
alterparam stephb=7
alterparam start=30m
reset
tran 1p 60n 0 2p
let vtank = v(xdut.p1) - v(xdut.p2)
let vdiv = v(div_p) - v(div_n)
let vpin = v(lb3)
wrdata codestep_lb.txt vtank vdiv vpin

* high band, hb 3 to 4 and back
alterparam mode=1
alterparam stepmode=1
alterparam lbcode=0
alterparam steplb=0
alterparam hbcode=3
alterparam stephb=4
alterparam start=32m
reset
tran 1p 60n 0 2p
let vtank = v(xdut.p3) - v(xdut.p4)
let vdiv = v(div_p) - v(div_n)
let vpin = v(hb2)
wrdata codestep_hb.txt vtank vdiv vpin
.endc
