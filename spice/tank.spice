* tank: tapped inductor, both banks and the varactor
.subckt tank p1 p2 p3 p4 lb3 lb2 lb1 lb0 hb2 hb1 hb0 vtune vmid vvar vdd vss
xind p1 p2 p3 p4 vdd vss ind5
xbank_lb p1 p2 lb3 lb2 lb1 lb0 vmid vdd vss bank_lb
xbank_hb p3 p4 hb2 hb1 hb0 vmid vdd vss bank_hb
xvar p3 p4 vtune vvar vss varactor

* routing from the spiral ports to the blocks, estimated
xwire1 p1 vss cparasitic c=8f
xwire2 p2 vss cparasitic c=8f
xwire3 p3 vss cparasitic c=8f
xwire4 p4 vss cparasitic c=8f
.ends tank
