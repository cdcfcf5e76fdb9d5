* tidetank start-up: en edge to 0.4 V differential peak at each mode's lowest code
.include spice/tidetank.spice
.include build/noise/kick.spice
.include benches/pins.spice
.param vdd=1.2
.options method=gear reltol=1e-4
.save v(xdut.p1) v(xdut.p2) v(xdut.p3) v(xdut.p4) v(en) v(probe_lb) v(probe_hb)
+ v(xdut.vb_lb) v(xdut.vb_hb) v(xdut.vbq_hb)

* differential probes for the stop condition; they load nothing
bprobe_lb probe_lb 0 v=v(xdut.p1)-v(xdut.p2)
bprobe_hb probe_hb 0 v=v(xdut.p3)-v(xdut.p4)

.control
set wr_singlescale
set wr_vecnames
alterparam ton=1n
alterparam vt=0.2

* each run stops once the tank has passed 0.45 V, a little above the judged 0.4 V; 45 ns bounds a dead one
alterparam mode=0
alterparam lbcode=15
alterparam hbcode=7
reset
stop when v(probe_lb) gt 0.45
tran 1p 45n 0 2p
let vtank = v(xdut.p1) - v(xdut.p2)
let ven = v(en)
wrdata startup_lb.txt vtank ven

* droop of the filtered line when every segment turns on at the en edge
let vb_lb_droop_mv = -1
meas tran vb_lb_before find v(xdut.vb_lb) at=0.9n
meas tran vb_lb_least min v(xdut.vb_lb) from=1n
let vb_lb_droop_mv = (vb_lb_before - vb_lb_least) * 1e3
echo "vb_lb_droop_mv = $&vb_lb_droop_mv"
delete all

alterparam mode=1
alterparam lbcode=0
alterparam hbcode=7
reset
stop when v(probe_hb) gt 0.45
tran 1p 45n 0 2p
let vtank = v(xdut.p3) - v(xdut.p4)
let ven = v(en)
wrdata startup_hb.txt vtank ven

let vb_hb_droop_mv = -1
let vbq_hb_droop_mv = -1
meas tran vb_hb_before find v(xdut.vb_hb) at=0.9n
meas tran vb_hb_least min v(xdut.vb_hb) from=1n
meas tran vbq_hb_before find v(xdut.vbq_hb) at=0.9n
meas tran vbq_hb_least min v(xdut.vbq_hb) from=1n
let vb_hb_droop_mv = (vb_hb_before - vb_hb_least) * 1e3
let vbq_hb_droop_mv = (vbq_hb_before - vbq_hb_least) * 1e3
echo "vb_hb_droop_mv = $&vb_hb_droop_mv"
echo "vbq_hb_droop_mv = $&vbq_hb_droop_mv"
.endc
