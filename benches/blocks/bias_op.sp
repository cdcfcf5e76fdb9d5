* bias and gate_bias operating point in both modes, at both end codes of each
.param vdd=1.2
.include build/netlist/bias.spice
.include build/netlist/gate_bias.spice
.include build/netlist/core_lb.spice
.include build/netlist/core_hb.spice
.include spice/ind5.spice

vsupply vdd 0 {vdd}
vbias vdd vdd_bias 0
vgate vdd vdd_gate 0
vtank vdd ct 0

* reference and logic drive
iref 0 iref 50u
rref iref 0 1meg
ven en_src 0 {vdd}
vmode mode_src 0 0
vlb lb_src 0 {vdd}
vhb hb_src 0 {vdd}
ren en_src en 1k
rmode mode_src mode 1k
rlb lb_src lb 1k
rhb hb_src hb 1k

xbias vdd_bias 0 iref en mode vb_lb vb_hb vbq_hb vb_buf vb_div vbp on_lb sl3 sl2 sl1 sl0 on_hb sh2 sh1 sh0
+ lb lb lb lb hb hb hb bias
xgate vdd_gate 0 vbp on_hb vg_lb vg_hb tail_lb tail_hb vmid vvar gate_bias
vlb_meter lb_vss 0 0
vhb_meter hb_vss 0 0
xlb p1 p2 vg_lb vb_lb tail_lb on_lb sl3 sl2 sl1 sl0 lb_vss core_lb
xhb p3 p4 vg_hb vb_hb vbq_hb tail_hb on_hb sh2 sh1 sh0 hb_vss core_hb
xind p1 p2 p3 p4 ct 0 ind5

* buffer and divider tails as loads on their lines
xbuf_tail vdd vb_buf 0 0 sg13_lv_nmos w=250u l=0.5u ng=50 m=1
xdiv_tail1 vdd vb_div 0 0 sg13_lv_nmos w=200u l=0.5u ng=40 m=1
xdiv_tail2 vdd vb_div 0 0 sg13_lv_nmos w=200u l=0.5u ng=40 m=1

.control
* mode 0, lb 15 then lb 0, hb bits high
op
set supply = "$&v(vdd)"
let lb_head = v(tail_lb) - v(xlb.source_base) - @n.xlb.xm3.nsg13_lv_nmos[vdss]
let lb_ma = i(vlb_meter)*1e3
let hb_ma = i(vhb_meter)*1e3
let switch_mv = v(xlb.source_base)*1e3
let bias_ua = i(vbias)*1e6
let gate_ua = i(vgate)*1e6
let buf_ma = @n.xbuf_tail.nsg13_lv_nmos[ids]*1e3
let div_ma = 2*@n.xdiv_tail1.nsg13_lv_nmos[ids]*1e3
echo "mode0_vb_lb = $&v(vb_lb)"
echo "mode0_vb_hb = $&v(vb_hb)"
echo "mode0_vbq_hb = $&v(vbq_hb)"
echo "mode0_vg_lb = $&v(vg_lb)"
echo "mode0_vg_hb = $&v(vg_hb)"
echo "mode0_tail_lb = $&v(tail_lb)"
echo "mode0_lb_headroom = $&lb_head"
echo "mode0_lb15_ma = $&lb_ma"
echo "mode0_lb_switch_mv = $&switch_mv"
echo "mode0_hb_ma = $&hb_ma"
echo "mode0_buf_ma = $&buf_ma"
echo "mode0_div_ma = $&div_ma"
echo "mode0_bias_ua = $&bias_ua"
echo "mode0_gate_bias_ua = $&gate_ua"
echo "vmid = $&v(vmid)"
echo "vvar = $&v(vvar)"
set vmid_on = "$&v(vmid)"
set vvar_on = "$&v(vvar)"
set vb_lb_on = "$&v(vb_lb)"
set vb_hb_on = "$&v(vb_hb)"
set vbq_hb_on = "$&v(vbq_hb)"
echo "vbp = $&v(vbp)"

* dc drop across each line filter, the gate leakage of its capacitor and of the tail gates
let vb_lb_filter_mv = (v(xbias.vb_lb_raw) - v(vb_lb)) * 1e3
let vb_hb_filter_mv = (v(xbias.vb_hb_raw) - v(vb_hb)) * 1e3
let vbq_hb_filter_mv = (v(xbias.vbq_hb_raw) - v(vbq_hb)) * 1e3
echo "vb_lb_filter_mv = $&vb_lb_filter_mv"
echo "vb_hb_filter_mv = $&vb_hb_filter_mv"
echo "vbq_hb_filter_mv = $&vbq_hb_filter_mv"
echo "iref_v = $&v(iref)"
alter vlb dc = 0
op
let lb_ma = i(vlb_meter)*1e3
echo "mode0_lb0_ma = $&lb_ma"

* mode 1, hb 7 then hb 0, lb bits low
alter vmode dc = $supply
alter vhb dc = $supply
op
let hb_head = v(tail_hb) - v(xhb.source_base) - @n.xhb.xm3.nsg13_lv_nmos[vdss]
let lb_ma = i(vlb_meter)*1e3
let hb_ma = i(vhb_meter)*1e3
let switch_mv = v(xhb.source_s2)*1e3
let bias_ua = i(vbias)*1e6
let gate_ua = i(vgate)*1e6
echo "mode1_vg_lb = $&v(vg_lb)"
echo "mode1_vg_hb = $&v(vg_hb)"
echo "mode1_tail_hb = $&v(tail_hb)"
echo "mode1_hb_headroom = $&hb_head"
echo "mode1_lb_ma = $&lb_ma"
echo "mode1_hb7_ma = $&hb_ma"
echo "mode1_hb_switch_mv = $&switch_mv"
echo "mode1_bias_ua = $&bias_ua"
echo "mode1_gate_bias_ua = $&gate_ua"
alter vhb dc = 0
op
let hb_ma = i(vhb_meter)*1e3
echo "mode1_hb0_ma = $&hb_ma"

* en low: no line may move, so a transient from this point starts settled
alter vmode dc = 0
alter ven dc = 0
op
let vvar_en_shift_mv = ($&v(vvar) - $vvar_on) * 1000
let vmid_en_shift_mv = ($&v(vmid) - $vmid_on) * 1000
let vb_lb_en_shift_mv = ($&v(vb_lb) - $vb_lb_on) * 1000
let vb_hb_en_shift_mv = ($&v(vb_hb) - $vb_hb_on) * 1000
let vbq_hb_en_shift_mv = ($&v(vbq_hb) - $vbq_hb_on) * 1000
let idle_ua = -i(vsupply)*1e6
echo "en_low_vvar = $&v(vvar)"
echo "en_low_vmid = $&v(vmid)"
echo "vvar_en_shift_mv = $&vvar_en_shift_mv"
echo "vmid_en_shift_mv = $&vmid_en_shift_mv"
echo "vb_lb_en_shift_mv = $&vb_lb_en_shift_mv"
echo "vb_hb_en_shift_mv = $&vb_hb_en_shift_mv"
echo "vbq_hb_en_shift_mv = $&vbq_hb_en_shift_mv"
echo "en_low_supply_ua = $&idle_ua"
.endc
