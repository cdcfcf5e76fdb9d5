* block currents of the whole IP at the mid codes, from the tail devices and the supply
.include spice/tidetank.spice
.include build/noise/kick.spice
.include benches/pins.spice
.param vdd=1.2
.options method=gear reltol=1e-4
.save i(vvdd)
+ @n.xdut.xvco.xcore_lb.xm3.nsg13_lv_nmos[ids] @n.xdut.xvco.xcore_lb.xm5.nsg13_lv_nmos[ids] @n.xdut.xvco.xcore_lb.xm7.nsg13_lv_nmos[ids]
+ @n.xdut.xvco.xcore_lb.xm9.nsg13_lv_nmos[ids] @n.xdut.xvco.xcore_lb.xm11.nsg13_lv_nmos[ids]
+ @n.xdut.xvco.xcore_hb.xm3.nsg13_lv_nmos[ids] @n.xdut.xvco.xcore_hb.xm5.nsg13_lv_nmos[ids] @n.xdut.xvco.xcore_hb.xm7.nsg13_lv_nmos[ids]
+ @n.xdut.xvco.xcore_hb.xm9.nsg13_lv_nmos[ids]
+ @n.xdut.xbuf.xm3.nsg13_lv_nmos[ids]
+ @n.xdut.xdiv.xmaster.xm7.nsg13_lv_nmos[ids] @n.xdut.xdiv.xslave.xm7.nsg13_lv_nmos[ids]

.control
foreach mode 0 1
  if $mode = 0
    alterparam mode=0
    alterparam lbcode=8
    alterparam hbcode=7
  else
    alterparam mode=1
    alterparam lbcode=0
    alterparam hbcode=4
  end
  reset
  tran 1p 30n 0 2p
  meas tran total avg i(vvdd) from=20n to=30n
  * every tail segment of each core
  let tail_lb = @n.xdut.xvco.xcore_lb.xm3.nsg13_lv_nmos[ids] + @n.xdut.xvco.xcore_lb.xm5.nsg13_lv_nmos[ids] + @n.xdut.xvco.xcore_lb.xm7.nsg13_lv_nmos[ids] + @n.xdut.xvco.xcore_lb.xm9.nsg13_lv_nmos[ids] + @n.xdut.xvco.xcore_lb.xm11.nsg13_lv_nmos[ids]
  let tail_hb = @n.xdut.xvco.xcore_hb.xm3.nsg13_lv_nmos[ids] + @n.xdut.xvco.xcore_hb.xm5.nsg13_lv_nmos[ids] + @n.xdut.xvco.xcore_hb.xm7.nsg13_lv_nmos[ids] + @n.xdut.xvco.xcore_hb.xm9.nsg13_lv_nmos[ids]
  meas tran core_lb avg tail_lb from=20n to=30n
  meas tran core_hb avg tail_hb from=20n to=30n
  meas tran buffer avg @n.xdut.xbuf.xm3.nsg13_lv_nmos[ids] from=20n to=30n
  meas tran master avg @n.xdut.xdiv.xmaster.xm7.nsg13_lv_nmos[ids] from=20n to=30n
  meas tran slave avg @n.xdut.xdiv.xslave.xm7.nsg13_lv_nmos[ids] from=20n to=30n
  let total_ma = -total * 1e3
  let core_lb_ma = core_lb * 1e3
  let core_hb_ma = core_hb * 1e3
  let buffer_ma = buffer * 1e3
  let div2_ma = (master + slave) * 1e3
  let rest_ma = total_ma - core_lb_ma - core_hb_ma - buffer_ma - div2_ma
  echo "mode $mode"
  print total_ma core_lb_ma core_hb_ma buffer_ma div2_ma rest_ma
end
.endc
