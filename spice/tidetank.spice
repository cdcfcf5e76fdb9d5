* tidetank: dual-mode vco, buffer and divide-by-2
.include spice/ind5.spice
.include spice/tank.spice
.include spice/vco.spice
.include spice/div2.spice
.include build/netlist/bank_lb.spice
.include build/netlist/bank_hb.spice
.include build/netlist/varactor.spice
.include build/netlist/core_lb.spice
.include build/netlist/core_hb.spice
.include build/netlist/gate_bias.spice
.include build/netlist/bias.spice
.include build/netlist/buffer.spice
.include build/netlist/latch.spice

.subckt tidetank vdd vss en mode lb3 lb2 lb1 lb0 hb2 hb1 hb0 vtune iref div_p div_n
xbias vdd vss iref en mode vb_lb vb_hb vbq_hb vb_buf vb_div vbp on_lb sl3 sl2 sl1 sl0 on_hb sh2 sh1 sh0
+ lb3 lb2 lb1 lb0 hb2 hb1 hb0 bias
xvco p1 p2 p3 p4 lb3 lb2 lb1 lb0 hb2 hb1 hb0 vtune vb_lb vb_hb vbq_hb vbp on_lb sl3 sl2 sl1 sl0
+ on_hb sh2 sh1 sh0 vdd vss vco
xbuf p3 p4 ck_p ck_n vb_buf vdd vss buffer
xdiv ck_p ck_n div_p div_n vb_div vdd vss div2
.ends tidetank
