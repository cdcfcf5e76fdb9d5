* tidetank mode step: en held high, every pin changing at once from mode 0 to mode 1 and back
.include spice/tidetank.spice
.include build/noise/kick.spice
.include benches/pins.spice
.param vdd=1.2
.options method=gear reltol=1e-4
.save v(xdut.p1) v(xdut.p2) v(xdut.p3) v(xdut.p4) v(div_p) v(div_n) v(mode)

.control
set wr_singlescale
set wr_vecnames

* mode 0 at lb 8, hb 7 from an en already high, then mode 1 at hb 4, lb 0 for 50 ns, then back
alterparam held=1
alterparam tstep=30n
alterparam tback=80n
alterparam mode=0
alterparam lbcode=8
alterparam hbcode=7
alterparam stepmode=1
alterparam steplb=0
alterparam stephb=4
reset
tran 1p 130n 0 2p
let vlb = v(xdut.p1) - v(xdut.p2)
let vhb = v(xdut.p3) - v(xdut.p4)
let vdiv = v(div_p) - v(div_n)
let vmode = v(mode)
wrdata modestep.txt vlb vhb vdiv vmode
.endc
