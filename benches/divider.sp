* divider: buffer and div2 driven by a tank drive that grows over 20 ns
.param vdd=1.2
.param fin=6.4e9
.param drive=0.5
.param ramp=20n
.include build/netlist/buffer.spice
.include build/netlist/latch.spice
.include build/netlist/bias.spice
.include spice/div2.spice
.include build/noise/kick.spice

* supplies, split to read each block's current
vbuffer vdd_buffer 0 {vdd}
vdivider vdd_divider 0 {vdd}
vload vdd_load 0 {vdd}

* tail lines from the bias cell, enabled, 50 uA reference with 1 Mohm
vbias vdd_bias 0 {vdd}
iref 0 iref 50u
rref iref 0 1meg
ven en_s 0 {vdd}
ren en_s en 1k
xbias vdd_bias 0 iref en en vb_lb vb_hb vbq_hb vb_buffer vb_divider vbp on_lb sl3 sl2 sl1 sl0 on_hb sh2 sh1 sh0
+ 0 0 0 0 0 0 0 bias

* tank drive, 150 ohm per side around vdd, growing linearly from zero over the ramp
* drive is the differential peak of the source once the ramp ends
bsourcep sourcep 0 v={vdd} + {drive/2} * min(time/{ramp}, 1) * sin(2*pi*{fin}*time)
bsourcen sourcen 0 v={vdd} - {drive/2} * min(time/{ramp}, 1) * sin(2*pi*{fin}*time)
rsourcep sourcep inp 150
rsourcen sourcen inn 150

xbuf inp inn ckp ckn vb_buffer vdd_buffer 0 buffer
xdiv ckp ckn div_p div_n vb_divider vdd_divider 0 div2

* next stage held transparent, so its data pair loads div_p and div_n; its tail
* mirrors its own 100 uA reference through a two-unit diode, as the IP's tails do
vloadckp loadckp 0 {vdd-0.2}
vloadckn loadckn 0 {vdd-0.6}
iloadref vdd_load load_bias 100u
rloadref vdd_load load_bias 1meg
xloaddiode load_bias load_bias 0 0 sg13_lv_nmos w=10u l=0.5u ng=2 m=1
xload div_p div_n loadckp loadckn loadp loadn load_bias vdd_load 0 latch

* no initial condition: seeded noise at the outputs breaks the symmetry while the clock is still small
xkick div_p div_n kick

.options method=gear reltol=1e-4
.save v(inp) v(inn) v(ckp) v(ckn) v(div_p) v(div_n) i(vbuffer) i(vdivider)

.control
let next = 26n
stop when time > $&next
tran 1p 40n 0 2p

* settled stop once the drive has grown: the divided output over two windows of 2 ns
dowhile 1
  let vdiv = v(div_p) - v(div_n)
  let now = time[length(time) - 1]
  if now gt 39.9n
    break
  end
  let middle = now - 2n
  let first = now - 4n
  let settle_early = 0
  let settle_late = 0
  let settle_t0 = 0
  let settle_t4 = 0
  let settle_u0 = 0
  let settle_u4 = 0
  meas tran settle_early max vdiv from=$&first to=$&middle
  meas tran settle_late max vdiv from=$&middle to=$&now
  meas tran settle_t0 when vdiv=0 rise=1 td=$&first
  meas tran settle_t4 when vdiv=0 rise=3 td=$&first
  meas tran settle_u0 when vdiv=0 rise=1 td=$&middle
  meas tran settle_u4 when vdiv=0 rise=3 td=$&middle
  let early = settle_t4 - settle_t0
  let late = settle_u4 - settle_u0
  let held = settle_late gt 0.1 and early gt 0 and late gt 0
  let held = held and abs(settle_late - settle_early) le 2m * settle_late
  let held = held and abs(late - early) le 2e-4 * late
  if held
    break
  end
  let next = now + 2n
  delete all
  stop when time > $&next
  resume
end
echo "divider stops at $&now s"
let from = now - 10n
meas tran ibuffer avg i(vbuffer) from=$&from to=$&now
meas tran idivider avg i(vdivider) from=$&from to=$&now
let buffer_ma = -1e3 * ibuffer
let div2_ma = -1e3 * idivider
print buffer_ma div2_ma

set wr_singlescale
set wr_vecnames
let vin = v(inp) - v(inn)
let vclk = v(ckp) - v(ckn)
let vdiv = v(div_p) - v(div_n)
wrdata divider.txt vin vclk vdiv
.endc
