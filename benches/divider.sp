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
tran 1p 40n 0 2p
meas tran ibuffer avg i(vbuffer) from=30n to=40n
meas tran idivider avg i(vdivider) from=30n to=40n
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
