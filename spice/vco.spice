* vco: tank, both class-C cores and their gate bias
.subckt vco p1 p2 p3 p4 lb3 lb2 lb1 lb0 hb2 hb1 hb0 vtune vb_lb vb_hb vbp hb_on vdd vss
xtank p1 p2 p3 p4 lb3 lb2 lb1 lb0 hb2 hb1 hb0 vtune vmid vvar vdd vss tank
xcore_lb p1 p2 vg_lb vb_lb tail_lb vss core_lb
xcore_hb p3 p4 vg_hb vb_hb tail_hb vss core_hb
xgate vdd vss vbp hb_on vg_lb vg_hb tail_lb tail_hb vmid vvar gate_bias
.ends vco
