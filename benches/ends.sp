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
* en high from the operating point with the tank started near its swing: every line starts settled
alterparam held=1
foreach end 1 2 3 4
  if $end = 1
    alterparam start=36m
    set file = ends_lb_low.txt
    alterparam mode=0
    alterparam lbcode=15
    alterparam hbcode=7
    alterparam vt=0.2
  end
  if $end = 2
    alterparam start=24m
    set file = ends_lb_high.txt
    alterparam mode=0
    alterparam lbcode=0
    alterparam hbcode=7
    alterparam vt=0.9
  end
  if $end = 3
    alterparam start=37m
    set file = ends_hb_low.txt
    alterparam mode=1
    alterparam lbcode=0
    alterparam hbcode=7
    alterparam vt=0.2
  end
  if $end = 4
    alterparam start=24m
    set file = ends_hb_high.txt
    alterparam mode=1
    alterparam lbcode=0
    alterparam hbcode=0
    alterparam vt=0.9
  end
  * active core's ports and lines
  if $end < 3
    set pos = xdut.p1
    set neg = xdut.p2
    set core = lb
  else
    set pos = xdut.p3
    set neg = xdut.p4
    set core = hb
  end
  reset
  delete all
  let next = 12n
  stop when time > $&next
  tran 1p 35n 0 2p

  * settled stop: tank and lines over two windows of 4 ns, which hold the last 20 cycles that post judges again
  dowhile 1
    let vtank = v($pos) - v($neg)
    let now = time[length(time) - 1]
    if now gt 34.9n
      break
    end
    let middle = now - 4n
    let first = now - 8n
    let settle_early = 0
    let settle_late = 0
    let settle_t0 = 0
    let settle_t4 = 0
    let settle_u0 = 0
    let settle_u4 = 0
    let settle_gate0 = 0
    let settle_gate1 = 0
    let settle_bias0 = 0
    let settle_bias1 = 0
    let settle_var0 = 0
    let settle_var1 = 0
    meas tran settle_early max vtank from=$&first to=$&middle
    meas tran settle_late max vtank from=$&middle to=$&now
    meas tran settle_t0 when vtank=0 rise=1 td=$&first
    meas tran settle_t4 when vtank=0 rise=5 td=$&first
    meas tran settle_u0 when vtank=0 rise=1 td=$&middle
    meas tran settle_u4 when vtank=0 rise=5 td=$&middle
    meas tran settle_gate0 avg v(xdut.xvco.vg_$core) from=$&first to=$&middle
    meas tran settle_gate1 avg v(xdut.xvco.vg_$core) from=$&middle to=$&now
    meas tran settle_bias0 avg v(xdut.vb_$core) from=$&first to=$&middle
    meas tran settle_bias1 avg v(xdut.vb_$core) from=$&middle to=$&now
    meas tran settle_var0 avg v(xdut.xvco.vvar) from=$&first to=$&middle
    meas tran settle_var1 avg v(xdut.xvco.vvar) from=$&middle to=$&now
    let early = settle_t4 - settle_t0
    let late = settle_u4 - settle_u0
    let held = settle_late gt 0.1 and early gt 0 and late gt 0
    let held = held and abs(settle_late - settle_early) le 2m * settle_late
    let held = held and abs(late - early) le 2e-4 * late
    let held = held and abs(settle_gate1 - settle_gate0) le 0.5m and abs(settle_bias1 - settle_bias0) le 0.5m
    let held = held and abs(settle_var1 - settle_var0) le 0.5m
    * a tank still dead at 20 ns prints failing figures without running on
    if held or (now ge 20n and settle_late lt 20m)
      break
    end
    let next = now + 2n
    delete all
    stop when time > $&next
    resume
  end
  echo "$file stops at $&now s"

  let vtank = v($pos) - v($neg)
  let vtail = v(xdut.xvco.tail_$core)
  let vgate = v(xdut.xvco.vg_$core)
  let vbias = v(xdut.vb_$core)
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
