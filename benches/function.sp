* tidetank function: whole IP in each mode at the mid codes, divider ratio and supply power
.include spice/tidetank.spice
.include build/noise/kick.spice
.include benches/pins.spice
.param vdd=1.2
.options method=gear reltol=1e-4
.save v(xdut.p1) v(xdut.p2) v(xdut.p3) v(xdut.p4) v(div_p) v(div_n) v(vdd) i(vvdd)
+ v(xdut.xvco.vvar) v(xdut.xvco.vmid) v(xdut.xvco.vg_lb) v(xdut.xvco.vg_hb) v(xdut.vb_lb) v(xdut.vb_hb)

.control
set wr_singlescale
set wr_vecnames
* en high from the operating point: every line starts settled and the tank by 20 ns
alterparam held=1

* mid codes, ratio and power
alterparam mode=0
alterparam lbcode=8
alterparam hbcode=7
alterparam vt=0.55
reset
tran 1p 35n 0 2p
let vtank = v(xdut.p1) - v(xdut.p2)
let vdiv = v(div_p) - v(div_n)
let pvdd = v(vdd) * i(vvdd)
let vvar = v(xdut.xvco.vvar)
let vmid = v(xdut.xvco.vmid)
let vgate = v(xdut.xvco.vg_lb)
let vbias = v(xdut.vb_lb)
wrdata function_lb.txt vtank vdiv pvdd vvar vmid vgate vbias
let supply = v(vdd)[0]
set typical = 0
if abs(supply - 1.2) lt 1e-6
  set typical = 1
end

alterparam mode=1
alterparam lbcode=0
alterparam hbcode=4
reset
tran 1p 35n 0 2p
let vtank = v(xdut.p3) - v(xdut.p4)
let vdiv = v(div_p) - v(div_n)
let pvdd = v(vdd) * i(vvdd)
let vvar = v(xdut.xvco.vvar)
let vmid = v(xdut.xvco.vmid)
let vgate = v(xdut.xvco.vg_hb)
let vbias = v(xdut.vb_hb)
wrdata function_hb.txt vtank vdiv pvdd vvar vmid vgate vbias

* codes of the largest tail current, power only; the power row is judged at the typical 1.2 V alone
if $typical = 1
  alterparam mode=0
  alterparam lbcode=15
  alterparam hbcode=7
  reset
  tran 1p 35n 0 2p
  let vtank = v(xdut.p1) - v(xdut.p2)
  let pvdd = v(vdd) * i(vvdd)
  wrdata power_lb.txt vtank pvdd

  alterparam mode=1
  alterparam lbcode=0
  alterparam hbcode=7
  reset
  tran 1p 35n 0 2p
  let vtank = v(xdut.p3) - v(xdut.p4)
  let pvdd = v(vdd) * i(vvdd)
  wrdata power_hb.txt vtank pvdd
end
.endc
