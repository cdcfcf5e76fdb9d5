* c_min at the high-band top (mode 1, hb 0, lb 0, vtune 0.9 V), half-circuit, referred to p1 by contributor
.include spice/tidetank.spice
.param vdd=1.2

* the IP in mode 1 holds every bias line; each contributor is a copy on its own driven ports
vvdd vdd 0 {vdd}
iref 0 iref 50u
rref iref 0 1meg
vvt vtune 0 0.9
xdut vdd 0 vdd vdd 0 0 0 0 0 0 0 vtune iref div_p div_n tidetank

* outer ports
vclb_p clb_p 0 dc {vdd} ac 0.5
vclb_n clb_n 0 dc {vdd} ac 0.5 180
xclb clb_p clb_n xdut.xvco.vg_lb xdut.vb_lb xdut.xvco.tail_lb
+ xdut.on_lb xdut.sl3 xdut.sl2 xdut.sl1 xdut.sl0 0 core_lb
vblb_p blb_p 0 dc {vdd} ac 0.5
vblb_n blb_n 0 dc {vdd} ac 0.5 180
xblb blb_p blb_n 0 0 0 0 xdut.xvco.vmid vdd 0 bank_lb

* inner ports
vchb_p chb_p 0 dc {vdd} ac 0.5
vchb_n chb_n 0 dc {vdd} ac 0.5 180
xchb chb_p chb_n xdut.xvco.vg_hb xdut.vb_hb xdut.vbq_hb xdut.xvco.tail_hb
+ xdut.on_hb xdut.sh2 xdut.sh1 xdut.sh0 0 core_hb
vbhb_p bhb_p 0 dc {vdd} ac 0.5
vbhb_n bhb_n 0 dc {vdd} ac 0.5 180
xbhb bhb_p bhb_n 0 0 0 xdut.xvco.vmid vdd 0 bank_hb
vvar_p var_p 0 dc {vdd} ac 0.5
vvar_n var_n 0 dc {vdd} ac 0.5 180
xvar var_p var_n vtune xdut.xvco.vvar 0 varactor
vbuf_p buf_p 0 dc {vdd} ac 0.5
vbuf_n buf_n 0 dc {vdd} ac 0.5 180
xbuf buf_p buf_n bufo_p bufo_n xdut.vb_buf vdd 0 buffer
xbufload bufo_p bufo_n divc_p divc_n xdut.vb_div vdd 0 div2

* tap ratio and outer inductance of the spiral alone
xind ind_p1 ind_p2 ind_p3 ind_p4 vdd 0 ind5
iind ind_p2 ind_p1 dc 0 ac 1

* two-node top: a second spiral loaded by the measured capacitances, which the
* control block writes into these capacitors before its second sweep
xtop top_p1 top_p2 top_p3 top_p4 vdd 0 ind5
itop top_p2 top_p1 dc 0 ac 1
ctop1p top_p1 vdd 1f
ctop1n top_p2 vdd 1f
ctop3p top_p3 vdd 1f
ctop3n top_p4 vdd 1f

* core_lb off in mode 1 under the largest swing that the high band may put on p1:
* 0.65 V differential peak at p3, over n = 0.595, gives 0.546 V a side, which keeps
* A(1 + c) at 0.98 V with c = 0.8; own tail node with the two 3 pF tail caps
vls_p ls_p 0 dc {vdd} sin({vdd} 0.546 6.4g 0 0 0)
vls_n ls_n 0 dc {vdd} sin({vdd} 0.546 6.4g 0 0 180)
xls ls_p ls_n xdut.xvco.vg_lb xdut.vb_lb ls_tail xdut.on_lb xdut.sl3 xdut.sl2 xdut.sl1 xdut.sl0 0 core_lb
xls_c1 ls_tail 0 cap_cmim w=45u l=45u m=1
xls_c2 ls_tail 0 cap_cmim w=45u l=45u m=1

.control
ac lin 3 1e9 6.5e9
let w = 2 * pi * frequency
let n2 = (mag(v(ind_p3) - v(ind_p4)) / mag(v(ind_p1) - v(ind_p2)))^2
let l_half = imag(v(ind_p1) - v(ind_p2)) / w / 2

let c_core_lb_off = imag(-i(vclb_p)) / w / 0.5
let c_bank_lb_off = imag(-i(vblb_p)) / w / 0.5
let c_core_hb_on = imag(-i(vchb_p)) / w / 0.5
let c_bank_hb_off = imag(-i(vbhb_p)) / w / 0.5
let c_var_min = imag(-i(vvar_p)) / w / 0.5
let c_buffer = imag(-i(vbuf_p)) / w / 0.5

* spiral ports (20 fF each in ind5) and the routing loads of tank.spice (8 fF each)
let c_ports = 20e-15 * (1 + n2)
let c_wiring = 8e-15 * (1 + n2)

let c_core_lb_off_ff = real(c_core_lb_off[2]) * 1e15
let c_bank_lb_off_ff = real(c_bank_lb_off[2]) * 1e15
let c_core_hb_on_ff = real(c_core_hb_on[2]) * 1e15
let c_bank_hb_off_ff = real(c_bank_hb_off[2]) * 1e15
let c_var_min_ff = real(c_var_min[2]) * 1e15
let c_buffer_ff = real(c_buffer[2]) * 1e15
let n_tap = sqrt(real(n2[2]))
let l_half_nh = real(l_half[0]) * 1e9

* referred to p1 through n^2
let ref_cores_ff = c_core_lb_off_ff + n_tap^2 * c_core_hb_on_ff
let ref_banks_ff = c_bank_lb_off_ff + n_tap^2 * c_bank_hb_off_ff
let ref_varactor_ff = n_tap^2 * c_var_min_ff
let ref_buffer_ff = n_tap^2 * c_buffer_ff
let ref_ports_ff = real(c_ports[2]) * 1e15
let ref_wiring_ff = real(c_wiring[2]) * 1e15
let c_min_ff = ref_cores_ff + ref_banks_ff + ref_varactor_ff + ref_buffer_ff + ref_ports_ff + ref_wiring_ff
let top_ghz = 1 / (2 * pi * sqrt(l_half_nh * 1e-9 * c_min_ff * 1e-15)) / 1e9

print c_core_lb_off_ff c_core_hb_on_ff c_bank_lb_off_ff c_bank_hb_off_ff c_var_min_ff c_buffer_ff
print n_tap l_half_nh
print ref_cores_ff ref_banks_ff ref_varactor_ff ref_buffer_ff ref_ports_ff ref_wiring_ff
print c_min_ff top_ghz

* two-node top from the per-side capacitances at p1 and p3 (the spiral's own port
* capacitance is inside ind5, the routing loads of tank.spice are added here)
let c1_top = (c_core_lb_off_ff + c_bank_lb_off_ff + 8) * 1e-15
let c3_top = (c_core_hb_on_ff + c_bank_hb_off_ff + c_var_min_ff + c_buffer_ff + 8) * 1e-15
alter ctop1p = $&c1_top
alter ctop1n = $&c1_top
alter ctop3p = $&c3_top
alter ctop3n = $&c3_top
let two_node_top_ghz = -1
ac lin 3001 5e9 8e9
let z_top = imag(v(top_p1) - v(top_p2))
meas ac f_top when z_top=0 fall=1
let two_node_top_ghz = f_top / 1e9
echo "two_node_top_ghz = $&two_node_top_ghz"

* fundamental of core_lb's current at p1 over the last 1.25 ns of 20 ns
let c_core_lb_swing_ff = -1
tran 2p 20n 18.75n
let w_ls = 2 * pi * 6.4e9
let i_ls = -i(vls_p)
let q_ls = i_ls * cos(w_ls * time)
meas tran i_cos integ q_ls from=18.75n to=20n
let c_core_lb_swing_ff = i_cos / (1.25e-9 / 2) / (w_ls * 0.546) * 1e15
echo "c_core_lb_swing_ff = $&c_core_lb_swing_ff"
meas tran ls_tail_v avg v(ls_tail) from=18.75n to=20n
echo "core_lb_swing_tail_v = $&ls_tail_v"
.endc
