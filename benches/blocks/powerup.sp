* power-up of the filtered tail lines: supply rise to each line within 1 mV of its operating point, en low
.param vdd=1.2
.include build/netlist/bias.spice
.include build/netlist/gate_bias.spice
.include build/netlist/core_lb.spice
.include build/netlist/core_hb.spice
.include spice/ind5.spice
.options method=gear reltol=1e-4

* supply and reference rise over 1 us from zero in the transient, en low; the dc values give the operating point
vsupply vdd 0 dc {vdd} pwl(0 0 1u {vdd})
iref 0 iref dc 50u pwl(0 0 1u 50u)
rref iref 0 1meg
ren vss_pins en 1k
rmode vss_pins mode 1k
vpins vss_pins 0 0

xbias vdd 0 iref en mode vb_lb vb_hb vbq_hb vb_buf vb_div vbp on_lb sl3 sl2 sl1 sl0 on_hb sh2 sh1 sh0
+ 0 0 0 0 0 0 0 bias
xgate vdd 0 vbp on_hb vg_lb vg_hb tail_lb tail_hb vmid vvar gate_bias
xlb p1 p2 vg_lb vb_lb tail_lb on_lb sl3 sl2 sl1 sl0 0 core_lb
xhb p3 p4 vg_hb vb_hb vbq_hb tail_hb on_hb sh2 sh1 sh0 0 core_hb
xind p1 p2 p3 p4 vdd 0 ind5
.save v(vb_lb) v(vb_hb) v(vbq_hb) i(vsupply)

.control
let lb_us = -1
let hb_us = -1
let q_us = -1

op
set lb_final = "$&v(vb_lb)"
set hb_final = "$&v(vb_hb)"
set q_final = "$&v(vbq_hb)"
echo "vb_lb_final = $lb_final"
echo "vb_hb_final = $hb_final"
echo "vbq_hb_final = $q_final"

* last time each line is 1 mV or more from its operating point
tran 20n 400u 0 100n
let lb_error = abs(v(vb_lb) - $lb_final)
let hb_error = abs(v(vb_hb) - $hb_final)
let q_error = abs(v(vbq_hb) - $q_final)
meas tran lb_settle when lb_error=1m fall=last
meas tran hb_settle when hb_error=1m fall=last
meas tran q_settle when q_error=1m fall=last
meas tran lb_end find lb_error at=400u
meas tran hb_end find hb_error at=400u
meas tran q_end find q_error at=400u
if lb_end < 1m
  let lb_us = lb_settle * 1e6
end
if hb_end < 1m
  let hb_us = hb_settle * 1e6
end
if q_end < 1m
  let q_us = q_settle * 1e6
end
echo "vb_lb_us = $&lb_us"
echo "vb_hb_us = $&hb_us"
echo "vbq_hb_us = $&q_us"

* slowest line, or a failing value when one never settled
let lines_us = 999
if lb_us > 0 and hb_us > 0 and q_us > 0
  let lines_us = max(lb_us, max(hb_us, q_us))
end
echo "lines_us = $&lines_us"

* supply current with en low once every line has settled
meas tran idle avg i(vsupply) from=390u to=400u
let idle_ua = -idle * 1e6
echo "idle_ua = $&idle_ua"
.endc
