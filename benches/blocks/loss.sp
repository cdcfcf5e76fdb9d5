* tank loss by contributor at each mode's lowest code, differential conductance referred to the active ports
.include spice/tidetank.spice
.param vdd=1.2

* bias lines from the IP in each mode
vvdd vdd 0 {vdd}
iref_lb 0 iref_lb 50u
rref_lb iref_lb 0 1meg
iref_hb 0 iref_hb 50u
rref_hb iref_hb 0 1meg
vvt vtune 0 0.2
xip_lb vdd 0 vdd 0 vdd vdd vdd vdd vdd vdd vdd vtune iref_lb lb_div_p lb_div_n tidetank
xip_hb vdd 0 vdd vdd 0 0 0 0 vdd vdd vdd vtune iref_hb hb_div_p hb_div_n tidetank

* mode 0 (lb 15, hb 7), each contributor on its own driven ports
vlb_ind_p lb_ind_p 0 dc {vdd} ac 0.5
vlb_ind_n lb_ind_n 0 dc {vdd} ac 0.5 180
xlb_ind lb_ind_p lb_ind_n lb_ind_3 lb_ind_4 vdd 0 ind5
vlb_bank_p lb_bank_p 0 dc {vdd} ac 0.5
vlb_bank_n lb_bank_n 0 dc {vdd} ac 0.5 180
xlb_bank lb_bank_p lb_bank_n vdd vdd vdd vdd xip_lb.xvco.vmid vdd 0 bank_lb
vlb_other_p lb_other_p 0 dc {vdd} ac 0.5
vlb_other_n lb_other_n 0 dc {vdd} ac 0.5 180
xlb_other lb_other_p lb_other_n vdd vdd vdd xip_lb.xvco.vmid vdd 0 bank_hb
xlb_other_var lb_other_p lb_other_n vtune xip_lb.xvco.vvar 0 varactor
xlb_other_core lb_other_p lb_other_n xip_lb.xvco.vg_hb xip_lb.vb_hb xip_lb.vbq_hb xip_lb.xvco.tail_hb
+ xip_lb.on_hb xip_lb.sh2 xip_lb.sh1 xip_lb.sh0 0 core_hb
xlb_other_buf lb_other_p lb_other_n lb_ck_p lb_ck_n xip_lb.vb_buf vdd 0 buffer
xlb_other_div lb_ck_p lb_ck_n lb_q_p lb_q_n xip_lb.vb_div vdd 0 div2

* mode 1 (hb 7, lb 0)
vhb_ind_p hb_ind_p 0 dc {vdd} ac 0.5
vhb_ind_n hb_ind_n 0 dc {vdd} ac 0.5 180
xhb_ind hb_ind_1 hb_ind_2 hb_ind_p hb_ind_n vdd 0 ind5
vhb_bank_p hb_bank_p 0 dc {vdd} ac 0.5
vhb_bank_n hb_bank_n 0 dc {vdd} ac 0.5 180
xhb_bank hb_bank_p hb_bank_n vdd vdd vdd xip_hb.xvco.vmid vdd 0 bank_hb
vhb_var_p hb_var_p 0 dc {vdd} ac 0.5
vhb_var_n hb_var_n 0 dc {vdd} ac 0.5 180
xhb_var hb_var_p hb_var_n vtune xip_hb.xvco.vvar 0 varactor
vhb_buf_p hb_buf_p 0 dc {vdd} ac 0.5
vhb_buf_n hb_buf_n 0 dc {vdd} ac 0.5 180
xhb_buf hb_buf_p hb_buf_n hb_ck_p hb_ck_n xip_hb.vb_buf vdd 0 buffer
xhb_div hb_ck_p hb_ck_n hb_q_p hb_q_n xip_hb.vb_div vdd 0 div2
vhb_outer_bank_p hb_outer_bank_p 0 dc {vdd} ac 0.5
vhb_outer_bank_n hb_outer_bank_n 0 dc {vdd} ac 0.5 180
xhb_outer_bank hb_outer_bank_p hb_outer_bank_n 0 0 0 0 xip_hb.xvco.vmid vdd 0 bank_lb
vhb_outer_core_p hb_outer_core_p 0 dc {vdd} ac 0.5
vhb_outer_core_n hb_outer_core_n 0 dc {vdd} ac 0.5 180
xhb_outer_core hb_outer_core_p hb_outer_core_n xip_hb.xvco.vg_lb xip_hb.vb_lb xip_hb.xvco.tail_lb
+ xip_hb.on_lb xip_hb.sl3 xip_hb.sl2 xip_hb.sl1 xip_hb.sl0 0 core_lb

.control
op
* ac lin 2 returns one point in ngspice 45
ac lin 3 3.0e9 4.1e9

* differential conductance in mS: drive of 1 V across the ports
let g_lb_ind = real(i(vlb_ind_n) - i(vlb_ind_p)) / 2 * 1e3
let g_lb_bank = real(i(vlb_bank_n) - i(vlb_bank_p)) / 2 * 1e3
let g_lb_other = real(i(vlb_other_n) - i(vlb_other_p)) / 2 * 1e3
let g_hb_ind = real(i(vhb_ind_n) - i(vhb_ind_p)) / 2 * 1e3
let g_hb_bank = real(i(vhb_bank_n) - i(vhb_bank_p)) / 2 * 1e3
let g_hb_var = real(i(vhb_var_n) - i(vhb_var_p)) / 2 * 1e3
let g_hb_buf = real(i(vhb_buf_n) - i(vhb_buf_p)) / 2 * 1e3
let g_hb_outer_bank = real(i(vhb_outer_bank_n) - i(vhb_outer_bank_p)) / 2 * 1e3
let g_hb_outer_core = real(i(vhb_outer_core_n) - i(vhb_outer_core_p)) / 2 * 1e3

* tap ratio of the spiral, p3 over p1, driven at p1
let n_tap = mag(v(lb_ind_3) - v(lb_ind_4))

* at 3.0 GHz, referred to p1; at 4.1 GHz, referred to p3
let lb_ind_ms = g_lb_ind[0]
let lb_bank_ms = g_lb_bank[0]
let lb_inner_ms = n_tap[0]^2 * g_lb_other[0]
let hb_ind_ms = g_hb_ind[2]
let hb_bank_ms = g_hb_bank[2]
let hb_var_ms = g_hb_var[2]
let hb_buffer_ms = g_hb_buf[2]
let hb_outer_bank_ms = g_hb_outer_bank[2] / n_tap[2]^2
let hb_outer_core_ms = g_hb_outer_core[2] / n_tap[2]^2
let lb_total_ms = lb_ind_ms + lb_bank_ms + lb_inner_ms
let hb_total_ms = hb_ind_ms + hb_bank_ms + hb_var_ms + hb_buffer_ms + hb_outer_bank_ms + hb_outer_core_ms
let n_tap_lb = n_tap[0]
print lb_ind_ms lb_bank_ms lb_inner_ms lb_total_ms n_tap_lb
print hb_ind_ms hb_bank_ms hb_var_ms hb_buffer_ms hb_outer_bank_ms hb_outer_core_ms hb_total_ms
.endc
