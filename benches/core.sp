* tidetank core: the whole IP at the high-band top (hb 0, lb 0, vtune 0.9 V), as the hb_high end of ends
.include spice/tidetank.spice
.include build/noise/kick.spice
.include benches/pins.spice
.param vdd=1.2
.options method=gear reltol=1e-4
.save v(xdut.p3) v(xdut.p4) v(xdut.xvco.vvar) v(xdut.xvco.vmid) v(xdut.xvco.vg_hb) v(xdut.vb_hb)

.control
set wr_singlescale
set wr_vecnames
alterparam held=1
alterparam mode=1
alterparam lbcode=0
alterparam hbcode=0
alterparam vt=0.9
reset
tran 1p 35n 0 2p
let vtank = v(xdut.p3) - v(xdut.p4)
let vvar = v(xdut.xvco.vvar)
let vmid = v(xdut.xvco.vmid)
let vgate = v(xdut.xvco.vg_hb)
let vbias = v(xdut.vb_hb)
wrdata core_hb_high.txt vtank vvar vmid vgate vbias
.endc
