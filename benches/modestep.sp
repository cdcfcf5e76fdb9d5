* tidetank mode step: en held high, every pin changing at once from mode 0 to mode 1 and back
.include spice/tidetank.spice
.include build/noise/kick.spice
.include benches/pins.spice
.param vdd=1.2
.options method=gear reltol=1e-4
.save v(xdut.p1) v(xdut.p2) v(xdut.p3) v(xdut.p4) v(div_p) v(div_n) v(mode)
+ v(xdut.vb_lb) v(xdut.vb_hb) v(xdut.vbq_hb)

.control
set wr_singlescale
set wr_vecnames

* mode 0 at lb 8, hb 7 from an en already high and a tank started near its swing, then mode 1
* at hb 4, lb 0 for 30 ns, then back for 30 ns
alterparam held=1
alterparam tstep=10n
alterparam tback=40n
alterparam start=30m
alterparam mode=0
alterparam lbcode=8
alterparam hbcode=7
alterparam stepmode=1
alterparam steplb=0
alterparam stephb=4
reset
tran 1p 70n 0 2p
let vlb = v(xdut.p1) - v(xdut.p2)
let vhb = v(xdut.p3) - v(xdut.p4)
let vdiv = v(div_p) - v(div_n)
let vmode = v(mode)
wrdata modestep.txt vlb vhb vdiv vmode

* droop of each filtered line after its segments turn on at a mode edge, and its rise after they turn off
let vb_hb_droop_mv = -1
let vbq_hb_droop_mv = -1
let vb_lb_droop_mv = -1
meas tran vb_hb_before find v(xdut.vb_hb) at=9n
meas tran vb_hb_least min v(xdut.vb_hb) from=10n to=40n
meas tran vbq_hb_before find v(xdut.vbq_hb) at=9n
meas tran vbq_hb_least min v(xdut.vbq_hb) from=10n to=40n
meas tran vb_lb_before find v(xdut.vb_lb) at=39n
meas tran vb_lb_least min v(xdut.vb_lb) from=40n to=70n
meas tran vb_lb_off find v(xdut.vb_lb) at=9n
meas tran vb_lb_most max v(xdut.vb_lb) from=10n to=40n
let vb_hb_droop_mv = (vb_hb_before - vb_hb_least) * 1e3
let vbq_hb_droop_mv = (vbq_hb_before - vbq_hb_least) * 1e3
let vb_lb_droop_mv = (vb_lb_before - vb_lb_least) * 1e3
let vb_lb_rise_mv = (vb_lb_most - vb_lb_off) * 1e3
echo "vb_hb_droop_mv = $&vb_hb_droop_mv"
echo "vbq_hb_droop_mv = $&vbq_hb_droop_mv"
echo "vb_lb_droop_mv = $&vb_lb_droop_mv"
echo "vb_lb_rise_mv = $&vb_lb_rise_mv"
.endc
