* tidetank ends: frequency, swing, divider ratio and device voltages at the four ends of the capacitance ladder
.include spice/tidetank.spice
.include build/noise/kick.spice
.include benches/pins.spice
.param vdd=1.2
.options method=gear reltol=1e-4
.save v(xdut.p1) v(xdut.p2) v(xdut.p3) v(xdut.p4) v(div_p) v(div_n) v(vtune)
+ v(lb3) v(lb2) v(lb1) v(lb0) v(hb2) v(hb1) v(hb0) v(xdut.vb_lb) v(xdut.vb_hb) v(xdut.vbq_hb)
+ v(xdut.xvco.tail_lb) v(xdut.xvco.tail_hb) v(xdut.xvco.vvar) v(xdut.xvco.vmid) v(xdut.xvco.vg_lb) v(xdut.xvco.vg_hb)
+ v(xdut.xvco.xcore_lb.gp) v(xdut.xvco.xcore_lb.gn) v(xdut.xvco.xcore_hb.gp) v(xdut.xvco.xcore_hb.gn)
+ v(xdut.xvco.xtank.xvar.gp) v(xdut.xvco.xtank.xvar.gn)
+ v(xdut.xvco.xtank.xbank_lb.sp3) v(xdut.xvco.xtank.xbank_lb.sn3)
+ v(xdut.xvco.xtank.xbank_lb.sp2) v(xdut.xvco.xtank.xbank_lb.sn2)
+ v(xdut.xvco.xtank.xbank_lb.sp1) v(xdut.xvco.xtank.xbank_lb.sn1)
+ v(xdut.xvco.xtank.xbank_lb.sp0) v(xdut.xvco.xtank.xbank_lb.sn0)
+ v(xdut.xvco.xtank.xbank_hb.sp2) v(xdut.xvco.xtank.xbank_hb.sn2)
+ v(xdut.xvco.xtank.xbank_hb.sp1) v(xdut.xvco.xtank.xbank_hb.sn1)
+ v(xdut.xvco.xtank.xbank_hb.sp0) v(xdut.xvco.xtank.xbank_hb.sn0)

.control
set wr_singlescale
set wr_vecnames
* en high from the operating point: every line starts settled and the tank by 20 ns
alterparam held=1
foreach end 1 2 3 4
  if $end = 1
    set file = ends_lb_low.txt
    alterparam mode=0
    alterparam lbcode=15
    alterparam hbcode=7
    alterparam vt=0.2
  end
  if $end = 2
    set file = ends_lb_high.txt
    alterparam mode=0
    alterparam lbcode=0
    alterparam hbcode=7
    alterparam vt=0.9
  end
  if $end = 3
    set file = ends_hb_low.txt
    alterparam mode=1
    alterparam lbcode=0
    alterparam hbcode=7
    alterparam vt=0.2
  end
  if $end = 4
    set file = ends_hb_high.txt
    alterparam mode=1
    alterparam lbcode=0
    alterparam hbcode=0
    alterparam vt=0.9
  end
  reset
  tran 1p 35n 0 2p

  * active core's ports and tail
  if $end < 3
    let vtank = v(xdut.p1) - v(xdut.p2)
    let vtail = v(xdut.xvco.tail_lb)
    let vgate = v(xdut.xvco.vg_lb)
    let vbias = v(xdut.vb_lb)
  else
    let vtank = v(xdut.p3) - v(xdut.p4)
    let vtail = v(xdut.xvco.tail_hb)
    let vgate = v(xdut.xvco.vg_hb)
    let vbias = v(xdut.vb_hb)
  end
  let vvar = v(xdut.xvco.vvar)
  let vmid = v(xdut.xvco.vmid)
  let vdiv = v(div_p) - v(div_n)

  * gate, drain, source and body of every core, tail, switch and varactor device
  let ground = 0 * v(xdut.p1)
  let dev_lb1_d = v(xdut.p1)
  let dev_lb1_g = v(xdut.xvco.xcore_lb.gp)
  let dev_lb1_s = v(xdut.xvco.tail_lb)
  let dev_lb1_b = ground
  let dev_lb2_d = v(xdut.p2)
  let dev_lb2_g = v(xdut.xvco.xcore_lb.gn)
  let dev_lb2_s = v(xdut.xvco.tail_lb)
  let dev_lb2_b = ground
  let dev_lbt_d = v(xdut.xvco.tail_lb)
  let dev_lbt_g = v(xdut.vb_lb)
  let dev_lbt_s = ground
  let dev_lbt_b = ground
  let dev_hb1_d = v(xdut.p3)
  let dev_hb1_g = v(xdut.xvco.xcore_hb.gp)
  let dev_hb1_s = v(xdut.xvco.tail_hb)
  let dev_hb1_b = ground
  let dev_hb2_d = v(xdut.p4)
  let dev_hb2_g = v(xdut.xvco.xcore_hb.gn)
  let dev_hb2_s = v(xdut.xvco.tail_hb)
  let dev_hb2_b = ground
  let dev_hbt_d = v(xdut.xvco.tail_hb)
  let dev_hbt_g = v(xdut.vb_hb)
  let dev_hbt_s = ground
  let dev_hbt_b = ground
  let dev_hbq_d = v(xdut.xvco.tail_hb)
  let dev_hbq_g = v(xdut.vbq_hb)
  let dev_hbq_s = ground
  let dev_hbq_b = ground
  let dev_var1_g = v(xdut.xvco.xtank.xvar.gp)
  let dev_var1_d = v(vtune)
  let dev_var1_s = v(vtune)
  let dev_var1_b = ground
  let dev_var2_g = v(xdut.xvco.xtank.xvar.gn)
  let dev_var2_d = v(vtune)
  let dev_var2_s = v(vtune)
  let dev_var2_b = ground
  let dev_swl3_d = v(xdut.xvco.xtank.xbank_lb.sp3)
  let dev_swl3_g = v(lb3)
  let dev_swl3_s = v(xdut.xvco.xtank.xbank_lb.sn3)
  let dev_swl3_b = ground
  let dev_swl2_d = v(xdut.xvco.xtank.xbank_lb.sp2)
  let dev_swl2_g = v(lb2)
  let dev_swl2_s = v(xdut.xvco.xtank.xbank_lb.sn2)
  let dev_swl2_b = ground
  let dev_swl1_d = v(xdut.xvco.xtank.xbank_lb.sp1)
  let dev_swl1_g = v(lb1)
  let dev_swl1_s = v(xdut.xvco.xtank.xbank_lb.sn1)
  let dev_swl1_b = ground
  let dev_swl0_d = v(xdut.xvco.xtank.xbank_lb.sp0)
  let dev_swl0_g = v(lb0)
  let dev_swl0_s = v(xdut.xvco.xtank.xbank_lb.sn0)
  let dev_swl0_b = ground
  let dev_swh2_d = v(xdut.xvco.xtank.xbank_hb.sp2)
  let dev_swh2_g = v(hb2)
  let dev_swh2_s = v(xdut.xvco.xtank.xbank_hb.sn2)
  let dev_swh2_b = ground
  let dev_swh1_d = v(xdut.xvco.xtank.xbank_hb.sp1)
  let dev_swh1_g = v(hb1)
  let dev_swh1_s = v(xdut.xvco.xtank.xbank_hb.sn1)
  let dev_swh1_b = ground
  let dev_swh0_d = v(xdut.xvco.xtank.xbank_hb.sp0)
  let dev_swh0_g = v(hb0)
  let dev_swh0_s = v(xdut.xvco.xtank.xbank_hb.sn0)
  let dev_swh0_b = ground

  wrdata $file vtank vtail vdiv vvar vmid vgate vbias
  + dev_lb1_d dev_lb1_g dev_lb1_s dev_lb1_b dev_lb2_d dev_lb2_g dev_lb2_s dev_lb2_b
  + dev_lbt_d dev_lbt_g dev_lbt_s dev_lbt_b dev_hb1_d dev_hb1_g dev_hb1_s dev_hb1_b
  + dev_hb2_d dev_hb2_g dev_hb2_s dev_hb2_b dev_hbt_d dev_hbt_g dev_hbt_s dev_hbt_b
  + dev_hbq_d dev_hbq_g dev_hbq_s dev_hbq_b
  + dev_var1_g dev_var1_d dev_var1_s dev_var1_b dev_var2_g dev_var2_d dev_var2_s dev_var2_b
  + dev_swl3_d dev_swl3_g dev_swl3_s dev_swl3_b dev_swl2_d dev_swl2_g dev_swl2_s dev_swl2_b
  + dev_swl1_d dev_swl1_g dev_swl1_s dev_swl1_b dev_swl0_d dev_swl0_g dev_swl0_s dev_swl0_b
  + dev_swh2_d dev_swh2_g dev_swh2_s dev_swh2_b dev_swh1_d dev_swh1_g dev_swh1_s dev_swh1_b
  + dev_swh0_d dev_swh0_g dev_swh0_s dev_swh0_b
end
.endc
