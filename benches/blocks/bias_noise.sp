* noise at 1 MHz on every bias line and gate node that faces the tank, mode 1, en high, hb 6
.param vdd=1.2
.include build/netlist/bias.spice
.include build/netlist/gate_bias.spice
.include build/netlist/core_lb.spice
.include build/netlist/core_hb.spice
.include build/netlist/varactor.spice

vsupply vdd 0 {vdd}
iref 0 iref 50u
rref iref 0 1meg
xbias vdd 0 iref vdd vdd vb_lb vb_hb vbq_hb vb_buf vb_div vbp on_lb sl3 sl2 sl1 sl0 on_hb sh2 sh1 sh0
+ 0 0 0 0 vdd vdd 0 bias
xgate vdd 0 vbp on_hb vg_lb vg_hb tail_lb tail_hb vmid vvar gate_bias

* the tank ports sit at vdd through the inductor, an ac ground at 1 MHz; vtune
* comes straight from its source, because the synthesizer's loop owns its noise
vtune vtune 0 dc 0.55 ac 1
xvar vdd vdd vtune vvar 0 varactor
xlb vdd vdd vg_lb vb_lb tail_lb on_lb sl3 sl2 sl1 sl0 0 core_lb
xhb vdd vdd vg_hb vb_hb vbq_hb tail_hb on_hb sh2 sh1 sh0 0 core_hb

* a second varactor on a noiseless copy of vvar leaves its own bias chain alone
vquiet quiet 0 0.888
xown vdd vdd vtune quiet 0 varactor

* common mode of each pair of gates
evar var_cm 0 vol='(v(xvar.gp) + v(xvar.gn)) / 2'
ehb hb_cm 0 vol='(v(xhb.gp) + v(xhb.gn)) / 2'
elb lb_cm 0 vol='(v(xlb.gp) + v(xlb.gn)) / 2'
eown own_cm 0 vol='(v(xown.gp) + v(xown.gn)) / 2'

* each tail line's diode ahead of its filter
eraw_lb raw_vb_lb 0 xbias.vb_lb_raw 0 1
eraw_hb raw_vb_hb 0 xbias.vb_hb_raw 0 1
eraw_q raw_vbq_hb 0 xbias.vbq_hb_raw 0 1

.control
op
echo "vvar = $&v(vvar)"

* densities in nV per root hertz
foreach node vvar var_cm own_cm vg_hb hb_cm vg_lb lb_cm vmid vbp vb_lb vb_hb vbq_hb raw_vb_lb raw_vb_hb raw_vbq_hb
  noise v($node) vtune lin 1 1e6 1e6
  let density = onoise_spectrum * 1e9
  echo "noise_$node = $&density"
end
.endc
