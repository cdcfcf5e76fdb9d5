* loaded small-signal loop gain of core_lb and core_hb at their lowest codes
.param vdd=1.2
.include build/netlist/bias.spice
.include build/netlist/gate_bias.spice
.include build/netlist/core_lb.spice
.include build/netlist/core_hb.spice
.include spice/ind5.spice
.include spice/tank.spice
.include spice/div2.spice
.include build/netlist/bank_lb.spice
.include build/netlist/bank_hb.spice
.include build/netlist/varactor.spice
.include build/netlist/buffer.spice
.include build/netlist/latch.spice

vsupply vdd 0 {vdd}
iref 0 iref 50u
rref iref 0 1meg
ven en_src 0 {vdd}
vmode mode_src 0 0
ren en_src en 1k
rmode mode_src mode 1k
xbias vdd 0 iref en mode vb_lb vb_hb vbq_hb vb_buf vb_div vbp on_lb sl3 sl2 sl1 sl0 on_hb sh2 sh1 sh0
+ vdd vdd vdd vdd vdd vdd vdd bias

* the cores under test and the loads get their own gate bias and tail caps
xgate_core vdd 0 vbp on_hb vg_lb vg_hb tail_lb tail_hb vmid vvar gate_bias
xgate_load vdd 0 vbp on_hb vg_lb_load vg_hb_load tail_lb_load tail_hb_load vmid_load vvar_load gate_bias

* cores driven at their ports, loop broken between the drain current and the tank
vlb_core_p lb_core_p 0 dc {vdd} ac 0.5
vlb_core_n lb_core_n 0 dc {vdd} ac 0.5 180
xlb_core lb_core_p lb_core_n vg_lb vb_lb tail_lb on_lb sl3 sl2 sl1 sl0 0 core_lb
vhb_core_p hb_core_p 0 dc {vdd} ac 0.5
vhb_core_n hb_core_n 0 dc {vdd} ac 0.5 180
xhb_core hb_core_p hb_core_n vg_hb vb_hb vbq_hb tail_hb on_hb sh2 sh1 sh0 0 core_hb

* low-band load: the tank at lb 15, hb 7, vtune 0.2 V, buffer and divider, core_hb off
vlb_load_p lb_p1 0 dc {vdd} ac 0.5
vlb_load_n lb_p2 0 dc {vdd} ac 0.5 180
vtune vtune 0 0.2
xlb_tank lb_p1 lb_p2 lb_p3 lb_p4 vdd vdd vdd vdd vdd vdd vdd vtune vmid_load vvar_load vdd 0 tank
xlb_buffer lb_p3 lb_p4 lb_clock_p lb_clock_n vb_buf vdd 0 buffer
xlb_div lb_clock_p lb_clock_n lb_div_p lb_div_n vb_div vdd 0 div2
xlb_other lb_p3 lb_p4 vg_hb_load vb_hb vbq_hb tail_hb_load on_hb sh2 sh1 sh0 0 core_hb

* high-band load: the tank at hb 7, lb 0, vtune 0.2 V, buffer and divider, core_lb off
vhb_load_p hb_p3 0 dc {vdd} ac 0.5
vhb_load_n hb_p4 0 dc {vdd} ac 0.5 180
xhb_tank hb_p1 hb_p2 hb_p3 hb_p4 0 0 0 0 vdd vdd vdd vtune vmid_load vvar_load vdd 0 tank
xhb_buffer hb_p3 hb_p4 hb_clock_p hb_clock_n vb_buf vdd 0 buffer
xhb_div hb_clock_p hb_clock_n hb_div_p hb_div_n vb_div vdd 0 div2
xhb_other hb_p1 hb_p2 vg_lb_load vb_lb tail_lb_load on_lb sl3 sl2 sl1 sl0 0 core_lb

.control
set wr_singlescale
let lb_gain = -1
let lb_f_ghz = -1
let hb_gain = -1
let hb_f_ghz = -1
op
set supply = "$&v(vdd)"

* mode 0: core_lb on
ac lin 401 2g 6g
let ycore = (i(vlb_core_n) - i(vlb_core_p))/2
let yload = (i(vlb_load_n) - i(vlb_load_p))/2
let btotal = imag(ycore) + imag(yload)
let gain = -real(ycore)/real(yload)
meas ac f_lb when btotal=0 rise=1
meas ac g_lb find gain at=f_lb
let gl = real(yload)
let gc = real(ycore)
meas ac gl_lb find gl at=f_lb
meas ac gc_lb find gc at=f_lb
let lb_gain = g_lb
let lb_f_ghz = f_lb/1e9

* mode 1: core_hb on
alter vmode dc = $supply
ac lin 401 3g 7g
let ycore = (i(vhb_core_n) - i(vhb_core_p))/2
let yload = (i(vhb_load_n) - i(vhb_load_p))/2
let btotal = imag(ycore) + imag(yload)
let gain = -real(ycore)/real(yload)
meas ac f_hb when btotal=0 rise=1
meas ac g_hb find gain at=f_hb
let gl = real(yload)
let gc = real(ycore)
meas ac gl_hb find gl at=f_hb
meas ac gc_hb find gc at=f_hb
let hb_gain = g_hb
let hb_f_ghz = f_hb/1e9

echo "lb_gain = $&lb_gain"
echo "lb_f_ghz = $&lb_f_ghz"
echo "hb_gain = $&hb_gain"
echo "hb_f_ghz = $&hb_f_ghz"
.endc
