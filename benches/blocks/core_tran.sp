* start-up of core_lb and core_hb in ind5 with the ladder stand-in
.param vdd=1.2
.include build/netlist/bias.spice
.include build/netlist/gate_bias.spice
.include build/netlist/core_lb.spice
.include build/netlist/core_hb.spice
.include spice/ind5.spice
.include benches/blocks/core_standin.spice
.options method=gear reltol=1e-4

vsupply vdd 0 {vdd}
vbias_meter vdd vdd_bias 0
iref 0 iref 50u
rref iref 0 1meg
ven en_src 0 {vdd}
vmode mode_src 0 0
ren en_src en 1k
rmode mode_src mode 1k
xbias vdd_bias 0 iref en mode vb_lb vb_hb vb_buf vb_div vbp hb_on bias

* low-band oscillator: lb 15, hb 7, vtune 0.2 V
vlow_gate_meter vdd low_gate_vdd 0
xlow_gate low_gate_vdd 0 vbp hb_on low_vg_lb low_vg_hb low_tail_lb low_tail_hb low_vmid low_vvar gate_bias
xlow_ind low_p1 low_p2 low_p3 low_p4 vdd 0 ind5
xlow_rest low_p1 low_p2 low_p3 low_p4 0 core_standin lb=15 hb=7 cvar=0.68p
vlow_lb_meter low_lb_vss 0 0
xlow_lb low_p1 low_p2 low_vg_lb vb_lb low_tail_lb low_lb_vss core_lb
xlow_hb low_p3 low_p4 low_vg_hb vb_hb low_tail_hb 0 core_hb
ilow_kick low_p1 low_p2 pwl(0 0 0.1n 0 0.15n 200u 0.25n 0)

* high-band oscillator: hb 7, lb 0, vtune 0.2 V
vhigh_gate_meter vdd high_gate_vdd 0
xhigh_gate high_gate_vdd 0 vbp hb_on high_vg_lb high_vg_hb high_tail_lb high_tail_hb high_vmid high_vvar gate_bias
xhigh_ind high_p1 high_p2 high_p3 high_p4 vdd 0 ind5
xhigh_rest high_p1 high_p2 high_p3 high_p4 0 core_standin lb=0 hb=7 cvar=0.68p
xhigh_lb high_p1 high_p2 high_vg_lb vb_lb high_tail_lb 0 core_lb
vhigh_hb_meter high_hb_vss 0 0
xhigh_hb high_p3 high_p4 high_vg_hb vb_hb high_tail_hb high_hb_vss core_hb
ihigh_kick high_p3 high_p4 pwl(0 0 0.1n 0 0.15n 200u 0.25n 0)

.control
op
set supply = "$&v(vdd)"
save low_p1 low_p2 low_tail_lb high_p1 high_p2 high_p3 high_p4 high_tail_hb low_vg_lb high_vg_lb
save vlow_lb_meter#branch vhigh_hb_meter#branch vbias_meter#branch vlow_gate_meter#branch vhigh_gate_meter#branch

* mode 0
tran 2p 20n
let low_diff = v(low_p1) - v(low_p2)
let lb_ma = i(vlow_lb_meter)*1e3
let bias_ua = i(vbias_meter)*1e6
let gate_ua = i(vlow_gate_meter)*1e6
meas tran lb_swing_v max low_diff from=17n to=20n
meas tran lb_tail_ma avg lb_ma from=17n to=20n
meas tran lb_tail_v avg v(low_tail_lb) from=17n to=20n
meas tran lb_min_p1 min v(low_p1) from=17n to=20n
meas tran mode0_bias_ua avg bias_ua from=17n to=20n
meas tran mode0_gate_bias_ua avg gate_ua from=17n to=20n
meas tran lb_cross1 when low_diff=0 rise=20
meas tran lb_cross2 when low_diff=0 rise=30
let lb_osc_ghz = 10/(lb_cross2 - lb_cross1)/1e9
set lb_osc = "$&lb_osc_ghz"

* mode 1
alter vmode dc = $supply
tran 2p 20n
let high_diff = v(high_p3) - v(high_p4)
let outer_diff = v(high_p1) - v(high_p2)
let hb_ma = i(vhigh_hb_meter)*1e3
let bias_ua = i(vbias_meter)*1e6
let gate_ua = i(vhigh_gate_meter)*1e6
meas tran hb_swing_v max high_diff from=17n to=20n
meas tran hb_outer_swing_v max outer_diff from=17n to=20n
meas tran hb_tail_ma avg hb_ma from=17n to=20n
meas tran hb_tail_v avg v(high_tail_hb) from=17n to=20n
meas tran mode1_bias_ua avg bias_ua from=17n to=20n
meas tran mode1_gate_bias_ua avg gate_ua from=17n to=20n
meas tran mode1_vg_lb avg v(high_vg_lb) from=17n to=20n
meas tran hb_cross1 when high_diff=0 rise=20
meas tran hb_cross2 when high_diff=0 rise=30
let hb_osc_ghz = 10/(hb_cross2 - hb_cross1)/1e9
echo "lb_osc_ghz = $lb_osc"
echo "hb_osc_ghz = $&hb_osc_ghz"
.endc
