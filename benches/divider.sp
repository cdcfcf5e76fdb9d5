* divider: buffer and div2 driven at 6.4 GHz
.param vdd=1.2
.param fin=6.4e9
.include build/netlist/buffer.spice
.include build/netlist/latch.spice
.include build/netlist/bias.spice
.include spice/div2.spice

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
xbias vdd_bias 0 iref en en vb_lb vb_hb vb_buffer vb_divider vbp hb_on 0 0 0 0 0 0 0 bias

* tank drive, 150 ohm per side around vdd
vsourcep sourcep 0 sin({vdd} 0.25 {fin})
vsourcen sourcen 0 sin({vdd} -0.25 {fin})
rsourcep sourcep inp 150
rsourcen sourcen inn 150

xbuf inp inn ckp ckn vb_buffer vdd_buffer 0 buffer
xdiv ckp ckn div_p div_n vb_divider vdd_divider 0 div2

* next stage held transparent, so its data pair loads div_p and div_n
vloadckp loadckp 0 {vdd-0.2}
vloadckn loadckn 0 {vdd-0.6}
xload div_p div_n loadckp loadckn loadp loadn vb_divider vdd_load 0 latch

* the divider is symmetric and would sit metastable without a start
.ic v(div_p)={vdd-0.1} v(div_n)={vdd-0.3}

.options method=gear reltol=1e-4
.save v(inp) v(inn) v(ckp) v(ckn) v(div_p) v(div_n) i(vbuffer) i(vdivider)

.control
tran 1p 12n 0 2p
meas tran ibuffer avg i(vbuffer) from=4n to=12n
meas tran idivider avg i(vdivider) from=4n to=12n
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
