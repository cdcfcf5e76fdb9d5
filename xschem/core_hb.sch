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
C {ipin.sym} -600 -40 0 0 {name=p5 lab=vbq}
C {iopin.sym} -600 0 0 0 {name=p6 lab=tail}
C {ipin.sym} -600 40 0 0 {name=p7 lab=on}
C {ipin.sym} -600 80 0 0 {name=p8 lab=s2}
C {ipin.sym} -600 120 0 0 {name=p9 lab=s1}
C {ipin.sym} -600 160 0 0 {name=p10 lab=s0}
C {iopin.sym} -600 200 0 0 {name=p11 lab=vss}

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
C {lab_pin.sym} 900 -30 0 0 {name=l13 lab=vg}
C {lab_pin.sym} 900 30 0 0 {name=l14 lab=gp}
T {10 kohm, far above the tank} 860 50 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1000 0 0 0 {name=R2 w=0.5e-6 l=19e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 -30 0 0 {name=l15 lab=vg}
C {lab_pin.sym} 1000 30 0 0 {name=l16 lab=gn}

T {tail segments on one drain, each with its own source switch} -20 180 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 300 0 0 {name=M3 l=0.5u w=400u ng=80 m=1 model=sg13_lv_nmos spiceprefix=X}
T {base, 80 fingers of 5 um on the vb_hb line, 3.4 mA at tt at hb 0} -40 350 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 270 0 0 {name=l17 lab=tail}
C {lab_pin.sym} -20 300 0 1 {name=l18 lab=vb}
C {lab_pin.sym} 20 330 0 0 {name=l19 lab=source_base}
C {lab_pin.sym} 20 300 0 0 {name=l20 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 500 0 0 {name=M4 l=0.13u w=400u ng=80 m=1 model=sg13_lv_nmos spiceprefix=X}
T {source switch, finger for finger, 8 mV at hb 7 at ss_hot} -40 550 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 470 0 0 {name=l21 lab=source_base}
C {lab_pin.sym} -20 500 0 1 {name=l22 lab=on}
C {lab_pin.sym} 20 530 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 20 500 0 0 {name=l24 lab=vss}

C {sg13g2_pr/sg13_lv_nmos.sym} 300 300 0 0 {name=M5 l=0.5u w=300u ng=60 m=1 model=sg13_lv_nmos spiceprefix=X}
T {hb2, on the steeper vbq line} 260 350 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 270 0 0 {name=l25 lab=tail}
C {lab_pin.sym} 280 300 0 1 {name=l26 lab=vbq}
C {lab_pin.sym} 320 330 0 0 {name=l27 lab=source_s2}
C {lab_pin.sym} 320 300 0 0 {name=l28 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 500 0 0 {name=M6 l=0.13u w=300u ng=60 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 470 0 0 {name=l29 lab=source_s2}
C {lab_pin.sym} 280 500 0 1 {name=l30 lab=s2}
C {lab_pin.sym} 320 530 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 320 500 0 0 {name=l32 lab=vss}

C {sg13g2_pr/sg13_lv_nmos.sym} 600 300 0 0 {name=M7 l=0.5u w=150u ng=30 m=1 model=sg13_lv_nmos spiceprefix=X}
T {hb1} 560 350 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 270 0 0 {name=l33 lab=tail}
C {lab_pin.sym} 580 300 0 1 {name=l34 lab=vbq}
C {lab_pin.sym} 620 330 0 0 {name=l35 lab=source_s1}
C {lab_pin.sym} 620 300 0 0 {name=l36 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 500 0 0 {name=M8 l=0.13u w=150u ng=30 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 470 0 0 {name=l37 lab=source_s1}
C {lab_pin.sym} 580 500 0 1 {name=l38 lab=s1}
C {lab_pin.sym} 620 530 0 0 {name=l39 lab=vss}
C {lab_pin.sym} 620 500 0 0 {name=l40 lab=vss}

C {sg13g2_pr/sg13_lv_nmos.sym} 900 300 0 0 {name=M9 l=0.5u w=75u ng=15 m=1 model=sg13_lv_nmos spiceprefix=X}
T {hb0, 0.44 mA a code step at tt} 860 350 0 0 0.2 0.2 {}
C {lab_pin.sym} 920 270 0 0 {name=l41 lab=tail}
C {lab_pin.sym} 880 300 0 1 {name=l42 lab=vbq}
C {lab_pin.sym} 920 330 0 0 {name=l43 lab=source_s0}
C {lab_pin.sym} 920 300 0 0 {name=l44 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 500 0 0 {name=M10 l=0.13u w=75u ng=15 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 470 0 0 {name=l45 lab=source_s0}
C {lab_pin.sym} 880 500 0 1 {name=l46 lab=s0}
C {lab_pin.sym} 920 530 0 0 {name=l47 lab=vss}
C {lab_pin.sym} 920 500 0 0 {name=l48 lab=vss}

