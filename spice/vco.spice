* vco: tank, both class-C cores and their gate bias
.subckt vco p1 p2 p3 p4 lb3 lb2 lb1 lb0 hb2 hb1 hb0 vtune vb_lb vb_hb vbq_hb vbp on_lb sl3 sl2 sl1 sl0
+ on_hb sh2 sh1 sh0 vdd vss
xtank p1 p2 p3 p4 lb3 lb2 lb1 lb0 hb2 hb1 hb0 vtune vmid vvar vdd vss tank
xcore_lb p1 p2 vg_lb vb_lb tail_lb on_lb sl3 sl2 sl1 sl0 vss core_lb
xcore_hb p3 p4 vg_hb vb_hb vbq_hb tail_hb on_hb sh2 sh1 sh0 vss core_hb
xgate vdd vss vbp on_hb vg_lb vg_hb tail_lb tail_hb vmid vvar gate_bias
.ends vco
