* half-circuit capacitance of core_lb and core_hb, on and off
.param vdd=1.2
.include build/netlist/bias.spice
.include build/netlist/gate_bias.spice
.include build/netlist/core_lb.spice
.include build/netlist/core_hb.spice

vsupply vdd 0 {vdd}
iref 0 iref 50u
rref iref 0 1meg
ven en_src 0 {vdd}
vmode mode_src 0 0
ren en_src en 1k
rmode mode_src mode 1k
xbias vdd 0 iref en mode vb_lb vb_hb vbq_hb vb_buf vb_div vbp on_lb sl3 sl2 sl1 sl0 on_hb sh2 sh1 sh0
+ vdd vdd vdd vdd vdd vdd vdd bias
xgate vdd 0 vbp on_hb vg_lb vg_hb tail_lb tail_hb vmid vvar gate_bias

* drains held at the centre-tap voltage, differential drive
vlb_p lb_p 0 dc {vdd} ac 0.5
vlb_n lb_n 0 dc {vdd} ac 0.5 180
xlb lb_p lb_n vg_lb vb_lb tail_lb on_lb sl3 sl2 sl1 sl0 0 core_lb
vhb_p hb_p 0 dc {vdd} ac 0.5
vhb_n hb_n 0 dc {vdd} ac 0.5 180
xhb hb_p hb_n vg_hb vb_hb vbq_hb tail_hb on_hb sh2 sh1 sh0 0 core_hb

.control
op
set supply = "$&v(vdd)"

* a differential admittance Y gives 2 Im(Y) / w to vss on each side
ac lin 5 3g 7g
let clb = 2*imag((i(vlb_n) - i(vlb_p))/2)/(2*pi*frequency)*1e15
let chb = 2*imag((i(vhb_n) - i(vhb_p))/2)/(2*pi*frequency)*1e15
meas ac lb_on_ff find clb at=3e9
meas ac hb_off_ff find chb at=4.5e9

alter vmode dc = $supply
ac lin 5 3g 7g
let clb = 2*imag((i(vlb_n) - i(vlb_p))/2)/(2*pi*frequency)*1e15
let chb = 2*imag((i(vhb_n) - i(vhb_p))/2)/(2*pi*frequency)*1e15
meas ac lb_off_ff find clb at=7e9
meas ac hb_on_ff find chb at=7e9
meas ac hb_on_low_ff find chb at=4e9

let referred_ff = lb_off_ff + 0.36*hb_on_ff
echo "cores_at_p1_ff = $&referred_ff"
.endc
