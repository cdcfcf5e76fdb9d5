v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -300 0 0 {name=p1 lab=dp}
C {ipin.sym} -400 -260 0 0 {name=p2 lab=dn}
C {ipin.sym} -400 -220 0 0 {name=p3 lab=ckp}
C {ipin.sym} -400 -180 0 0 {name=p4 lab=ckn}
C {opin.sym} -300 -300 0 0 {name=p5 lab=qp}
C {opin.sym} -300 -260 0 0 {name=p6 lab=qn}
C {ipin.sym} -400 -140 0 0 {name=p7 lab=vb}
C {iopin.sym} -400 -100 0 0 {name=p8 lab=vdd}
C {iopin.sym} -400 -60 0 0 {name=p9 lab=vss}
T {loads} 80 -500 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 100 -400 0 0 {name=R1 w=2e-6 l=2.2e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 100 -430 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} 100 -370 0 0 {name=l2 lab=qp}
C {sg13g2_pr/rppd.sym} 300 -400 0 0 {name=R2 w=2e-6 l=2.2e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 -430 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 300 -370 0 0 {name=l4 lab=qn}
T {about 320 ohm, 0.3 V diff peak at ss_hot with margin} 80 -350 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 500 -400 0 0 {name=C1 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 500 -430 0 0 {name=l5 lab=qp}
C {lab_pin.sym} 500 -370 0 0 {name=l6 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 600 -400 0 0 {name=C2 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 600 -430 0 0 {name=l7 lab=qn}
C {lab_pin.sym} 600 -370 0 0 {name=l8 lab=vss}
T {wire to next latch, estimate} 480 -350 0 0 0.2 0.2 {}
T {tracking pair} 0 -320 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -250 0 0 {name=M1 l=0.13u w=24u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -280 0 0 {name=l9 lab=qn}
C {lab_pin.sym} -20 -250 0 0 {name=l10 lab=dp}
C {lab_pin.sym} 20 -220 0 0 {name=l11 lab=sa}
C {lab_pin.sym} 20 -250 0 0 {name=l12 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -250 0 0 {name=M2 l=0.13u w=24u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -280 0 0 {name=l13 lab=qp}
C {lab_pin.sym} 180 -250 0 0 {name=l14 lab=dn}
C {lab_pin.sym} 220 -220 0 0 {name=l15 lab=sa}
C {lab_pin.sym} 220 -250 0 0 {name=l16 lab=vss}
T {24 um, two thirds of the holding pair, light load on the previous latch} 0 -200 0 0 0.2 0.2 {}
T {holding pair} 400 -320 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -250 0 0 {name=M3 l=0.13u w=36u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -280 0 0 {name=l17 lab=qn}
C {lab_pin.sym} 380 -250 0 0 {name=l18 lab=qp}
C {lab_pin.sym} 420 -220 0 0 {name=l19 lab=sb}
C {lab_pin.sym} 420 -250 0 0 {name=l20 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -250 0 0 {name=M4 l=0.13u w=36u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -280 0 0 {name=l21 lab=qp}
C {lab_pin.sym} 580 -250 0 0 {name=l22 lab=qn}
C {lab_pin.sym} 620 -220 0 0 {name=l23 lab=sb}
C {lab_pin.sym} 620 -250 0 0 {name=l24 lab=vss}
T {half again the tracking pair: lowers the free-running rate so a 2.9 GHz clock pulls the loop into division, 42 um stops it at 6.7 GHz} 400 -200 0 0 0.2 0.2 {}
T {clock pair} 100 -160 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 -100 0 0 {name=M5 l=0.13u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 -130 0 0 {name=l25 lab=sa}
C {lab_pin.sym} 80 -100 0 0 {name=l26 lab=ckp}
C {lab_pin.sym} 120 -70 0 0 {name=l27 lab=tail}
C {lab_pin.sym} 120 -100 0 0 {name=l28 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 -100 0 0 {name=M6 l=0.13u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 -130 0 0 {name=l29 lab=sb}
C {lab_pin.sym} 480 -100 0 0 {name=l30 lab=ckn}
C {lab_pin.sym} 520 -70 0 0 {name=l31 lab=tail}
C {lab_pin.sym} 520 -100 0 0 {name=l32 lab=vss}
T {narrow for a light buffer load, gates AC-coupled at 0.83 vdd} 100 -50 0 0 0.2 0.2 {}
T {tail} 300 0 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 50 0 0 {name=M7 l=0.5u w=210u ng=42 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 20 0 0 {name=l33 lab=tail}
C {lab_pin.sym} 280 50 0 0 {name=l34 lab=vb}
C {lab_pin.sym} 320 80 0 0 {name=l35 lab=vss}
C {lab_pin.sym} 320 50 0 0 {name=l36 lab=vss}
T {42 reference units, 2 mA at tt at the tail vds} 300 100 0 0 0.2 0.2 {}
