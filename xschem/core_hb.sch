v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {class-C cross-coupled pair} -20 -160 0 0 0.3 0.3 {}
C {iopin.sym} -600 -200 0 0 {name=p1 lab=dp}
C {iopin.sym} -600 -160 0 0 {name=p2 lab=dn}
C {ipin.sym} -600 -120 0 0 {name=p3 lab=vg}
C {ipin.sym} -600 -80 0 0 {name=p4 lab=vb}
C {iopin.sym} -600 -40 0 0 {name=p5 lab=tail}
C {iopin.sym} -600 0 0 0 {name=p6 lab=vss}

C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1 l=0.13u w=140u ng=70 m=1 model=sg13_lv_nmos spiceprefix=X}
T {gm for loop gain 1.6 at ss_hot, hb 7} -40 50 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=dp}
C {lab_pin.sym} -20 0 0 1 {name=l2 lab=gp}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=tail}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 0 0 0 {name=M2 l=0.13u w=140u ng=70 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -30 0 0 {name=l5 lab=dn}
C {lab_pin.sym} 280 0 0 1 {name=l6 lab=gn}
C {lab_pin.sym} 320 30 0 0 {name=l7 lab=tail}
C {lab_pin.sym} 320 0 0 0 {name=l8 lab=vss}

C {sg13g2_pr/cap_cmim.sym} 600 0 0 0 {name=C1 model=cap_cmim w=36u l=36u m=1 spiceprefix=X}
T {9 x the gate node, coupling 0.9 for loop gain at hb 7, bottom plate on the gate} 560 50 0 0 0.2 0.2 {}
C {lab_pin.sym} 600 -30 0 0 {name=l9 lab=dn}
C {lab_pin.sym} 600 30 0 0 {name=l10 lab=gp}
C {sg13g2_pr/cap_cmim.sym} 700 0 0 0 {name=C2 model=cap_cmim w=36u l=36u m=1 spiceprefix=X}
C {lab_pin.sym} 700 -30 0 0 {name=l11 lab=dp}
C {lab_pin.sym} 700 30 0 0 {name=l12 lab=gn}
C {sg13g2_pr/rppd.sym} 900 0 0 0 {name=R1 w=0.5e-6 l=19e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {10 kohm, far above the tank} 860 50 0 0 0.2 0.2 {}
C {lab_pin.sym} 900 -30 0 0 {name=l13 lab=vg}
C {lab_pin.sym} 900 30 0 0 {name=l14 lab=gp}
C {sg13g2_pr/rppd.sym} 1000 0 0 0 {name=R2 w=0.5e-6 l=19e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 -30 0 0 {name=l15 lab=vg}
C {lab_pin.sym} 1000 30 0 0 {name=l16 lab=gn}

C {sg13g2_pr/sg13_lv_nmos.sym} 0 300 0 0 {name=M3 l=0.5u w=850u ng=170 m=1 model=sg13_lv_nmos spiceprefix=X}
T {170 reference cells, 8.5 mA for swing at hb 7 at the slow corners} -40 350 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 270 0 0 {name=l17 lab=tail}
C {lab_pin.sym} -20 300 0 1 {name=l18 lab=vb}
C {lab_pin.sym} 20 330 0 0 {name=l19 lab=vss}
C {lab_pin.sym} 20 300 0 0 {name=l20 lab=vss}
