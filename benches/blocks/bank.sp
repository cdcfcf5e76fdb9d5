* bank_lb and bank_hb capacitance and q, all bits on, all off and lsb alone
.include build/netlist/bank_lb.spice
.include build/netlist/bank_hb.spice
.param vdd=1.2

vdd vdd 0 {vdd}
vmid vmid 0 {vdd/2}

* bit drive through 1 kohm
r_high high vdd 1k
r_low low 0 1k

* low band: all off, lsb alone, all on
x_lb_off lb_off_p lb_off_n low low low low vmid vdd 0 bank_lb
x_lb_lsb lb_lsb_p lb_lsb_n low low low high vmid vdd 0 bank_lb
x_lb_on lb_on_p lb_on_n high high high high vmid vdd 0 bank_lb
i_lb_off lb_off_n lb_off_p dc 0 ac 1
i_lb_lsb lb_lsb_n lb_lsb_p dc 0 ac 1
i_lb_on lb_on_n lb_on_p dc 0 ac 1

* high band
x_hb_off hb_off_p hb_off_n low low low vmid vdd 0 bank_hb
x_hb_lsb hb_lsb_p hb_lsb_n low low high vmid vdd 0 bank_hb
x_hb_on hb_on_p hb_on_n high high high vmid vdd 0 bank_hb
i_hb_off hb_off_n hb_off_p dc 0 ac 1
i_hb_lsb hb_lsb_n hb_lsb_p dc 0 ac 1
i_hb_on hb_on_n hb_on_p dc 0 ac 1

.control
save v(lb_off_p) v(lb_off_n) v(lb_lsb_p) v(lb_lsb_n) v(lb_on_p) v(lb_on_n) v(x_lb_off.sp0) v(x_lb_lsb.sp0)
save v(hb_off_p) v(hb_off_n) v(hb_lsb_p) v(hb_lsb_n) v(hb_on_p) v(hb_on_n) v(x_hb_off.sp0) v(x_hb_lsb.sp0)
op
let v_lb_switch_off = v(x_lb_off.sp0)
let v_lb_switch_on = v(x_lb_lsb.sp0)
print v_lb_switch_off v_lb_switch_on
ac lin 1 6e9 6e9
let omega = 2 * pi * 6e9

* half-circuit admittance is twice the differential one
let y_lb_off = 2 / (v(lb_off_p) - v(lb_off_n))
let y_lb_lsb = 2 / (v(lb_lsb_p) - v(lb_lsb_n))
let y_lb_on = 2 / (v(lb_on_p) - v(lb_on_n))
let y_hb_off = 2 / (v(hb_off_p) - v(hb_off_n))
let y_hb_lsb = 2 / (v(hb_lsb_p) - v(hb_lsb_n))
let y_hb_on = 2 / (v(hb_on_p) - v(hb_on_n))

* lsb unit alone: only bit 0 differs between two banks, and its series capacitor
* admittance follows from the switch-node voltage ratio in both states
let a_lb_off = v(x_lb_off.sp0) / v(lb_off_p)
let a_lb_on = v(x_lb_lsb.sp0) / v(lb_lsb_p)
let y_lb_cap = (y_lb_lsb - y_lb_off) / (a_lb_off - a_lb_on)
let y_lb_unit_off = y_lb_cap * (1 - a_lb_off)
let y_lb_unit_on = y_lb_cap * (1 - a_lb_on)
let a_hb_off = v(x_hb_off.sp0) / v(hb_off_p)
let a_hb_on = v(x_hb_lsb.sp0) / v(hb_lsb_p)
let y_hb_cap = (y_hb_lsb - y_hb_off) / (a_hb_off - a_hb_on)
let y_hb_unit_off = y_hb_cap * (1 - a_hb_off)
let y_hb_unit_on = y_hb_cap * (1 - a_hb_on)

let c_lb_lsb_on_ff = imag(y_lb_unit_on) / omega * 1e15
let c_lb_lsb_off_ff = imag(y_lb_unit_off) / omega * 1e15
let ratio_lb = c_lb_lsb_on_ff / c_lb_lsb_off_ff
let q_lb_lsb_6g = imag(y_lb_unit_on) / real(y_lb_unit_on)
let c_lb_bank_on_ff = imag(y_lb_on) / omega * 1e15
let c_lb_bank_off_ff = imag(y_lb_off) / omega * 1e15
let ratio_lb_bank = c_lb_bank_on_ff / c_lb_bank_off_ff
let q_lb_6g = imag(y_lb_on) / real(y_lb_on)
let q_lb_off_6g = imag(y_lb_off) / real(y_lb_off)

let c_hb_lsb_on_ff = imag(y_hb_unit_on) / omega * 1e15
let c_hb_lsb_off_ff = imag(y_hb_unit_off) / omega * 1e15
let ratio_hb = c_hb_lsb_on_ff / c_hb_lsb_off_ff
let q_hb_lsb_6g = imag(y_hb_unit_on) / real(y_hb_unit_on)
let c_hb_bank_on_ff = imag(y_hb_on) / omega * 1e15
let c_hb_bank_off_ff = imag(y_hb_off) / omega * 1e15
let ratio_hb_bank = c_hb_bank_on_ff / c_hb_bank_off_ff
let q_hb_6g = imag(y_hb_on) / real(y_hb_on)
let q_hb_off_6g = imag(y_hb_off) / real(y_hb_off)

print c_lb_lsb_on_ff c_lb_lsb_off_ff ratio_lb q_lb_lsb_6g
print c_lb_bank_on_ff c_lb_bank_off_ff ratio_lb_bank q_lb_6g q_lb_off_6g
print c_hb_lsb_on_ff c_hb_lsb_off_ff ratio_hb q_hb_lsb_6g
print c_hb_bank_on_ff c_hb_bank_off_ff ratio_hb_bank q_hb_6g q_hb_off_6g
.endc
