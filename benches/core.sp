* tidetank core: the whole IP at the high-band top (hb 0, lb 0, vtune 0.9 V), as the hb_high end of ends
.include spice/tidetank.spice
.include build/noise/kick.spice
.include benches/pins.spice
.param vdd=1.2
.options method=gear reltol=1e-4
.save v(xdut.p3) v(xdut.p4) v(xdut.xvco.vvar) v(xdut.xvco.vmid) v(xdut.xvco.vg_hb) v(xdut.vb_hb)

.control
set wr_singlescale
set wr_vecnames
alterparam held=1
alterparam mode=1
alterparam lbcode=0
alterparam hbcode=0
alterparam vt=0.9
alterparam start=24m
set pos = xdut.p3
set neg = xdut.p4
set core = hb
reset
let next = 12n
stop when time > $&next
tran 1p 35n 0 2p

* settled stop: tank and lines over two windows of 4 ns, which hold the last 20 cycles that post judges again
dowhile 1
  let vtank = v($pos) - v($neg)
  let now = time[length(time) - 1]
  if now gt 34.9n
    break
  end
  let middle = now - 4n
  let first = now - 8n
  let settle_early = 0
  let settle_late = 0
  let settle_t0 = 0
  let settle_t4 = 0
  let settle_u0 = 0
  let settle_u4 = 0
  let settle_gate0 = 0
  let settle_gate1 = 0
  let settle_bias0 = 0
  let settle_bias1 = 0
  let settle_var0 = 0
  let settle_var1 = 0
  meas tran settle_early max vtank from=$&first to=$&middle
  meas tran settle_late max vtank from=$&middle to=$&now
  meas tran settle_t0 when vtank=0 rise=1 td=$&first
  meas tran settle_t4 when vtank=0 rise=5 td=$&first
  meas tran settle_u0 when vtank=0 rise=1 td=$&middle
  meas tran settle_u4 when vtank=0 rise=5 td=$&middle
  meas tran settle_gate0 avg v(xdut.xvco.vg_$core) from=$&first to=$&middle
  meas tran settle_gate1 avg v(xdut.xvco.vg_$core) from=$&middle to=$&now
  meas tran settle_bias0 avg v(xdut.vb_$core) from=$&first to=$&middle
  meas tran settle_bias1 avg v(xdut.vb_$core) from=$&middle to=$&now
  meas tran settle_var0 avg v(xdut.xvco.vvar) from=$&first to=$&middle
  meas tran settle_var1 avg v(xdut.xvco.vvar) from=$&middle to=$&now
  let early = settle_t4 - settle_t0
  let late = settle_u4 - settle_u0
  let held = settle_late gt 0.1 and early gt 0 and late gt 0
  let held = held and abs(settle_late - settle_early) le 2m * settle_late
  let held = held and abs(late - early) le 2e-4 * late
  let held = held and abs(settle_gate1 - settle_gate0) le 0.5m and abs(settle_bias1 - settle_bias0) le 0.5m
  let held = held and abs(settle_var1 - settle_var0) le 0.5m
  * a tank still dead at 20 ns prints failing figures without running on
  if held or (now ge 20n and settle_late lt 20m)
    break
  end
  let next = now + 2n
  delete all
  stop when time > $&next
  resume
end
echo "core stops at $&now s"

let vtank = v(xdut.p3) - v(xdut.p4)
let vvar = v(xdut.xvco.vvar)
let vmid = v(xdut.xvco.vmid)
let vgate = v(xdut.xvco.vg_hb)
let vbias = v(xdut.vb_hb)
wrdata core_hb_high.txt vtank vvar vmid vgate vbias
.endc
