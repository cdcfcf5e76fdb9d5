* conduction: share of the period in which each core device carries drain current, at both end codes of its mode
.include spice/tidetank.spice
.include build/noise/kick.spice
.include benches/pins.spice
.param vdd=1.2
.options method=gear reltol=1e-4
* channel current of the psp device inside each kit subcircuit; these names hold on the schematic only
.save v(xdut.p1) v(xdut.p2) v(xdut.p3) v(xdut.p4)
+ @n.xdut.xvco.xcore_lb.xm1.nsg13_lv_nmos[ids] @n.xdut.xvco.xcore_lb.xm2.nsg13_lv_nmos[ids]
+ @n.xdut.xvco.xcore_hb.xm1.nsg13_lv_nmos[ids] @n.xdut.xvco.xcore_hb.xm2.nsg13_lv_nmos[ids]

.control
set wr_singlescale
set wr_vecnames
foreach end 1 2 3 4
  if $end = 1
    set file = conduction_lb_low.txt
    alterparam mode=0
    alterparam lbcode=15
    alterparam hbcode=7
    alterparam vt=0.2
  end
  if $end = 2
    set file = conduction_lb_high.txt
    alterparam mode=0
    alterparam lbcode=0
    alterparam hbcode=7
    alterparam vt=0.9
  end
  if $end = 3
    set file = conduction_hb_low.txt
    alterparam mode=1
    alterparam lbcode=0
    alterparam hbcode=7
    alterparam vt=0.2
  end
  if $end = 4
    set file = conduction_hb_high.txt
    alterparam mode=1
    alterparam lbcode=0
    alterparam hbcode=0
    alterparam vt=0.9
  end
  reset
  tran 1p 50n 0 2p

  if $end < 3
    let vtank = v(xdut.p1) - v(xdut.p2)
    let id1 = @n.xdut.xvco.xcore_lb.xm1.nsg13_lv_nmos[ids]
    let id2 = @n.xdut.xvco.xcore_lb.xm2.nsg13_lv_nmos[ids]
  else
    let vtank = v(xdut.p3) - v(xdut.p4)
    let id1 = @n.xdut.xvco.xcore_hb.xm1.nsg13_lv_nmos[ids]
    let id2 = @n.xdut.xvco.xcore_hb.xm2.nsg13_lv_nmos[ids]
  end
  wrdata $file vtank id1 id2
end
.endc
