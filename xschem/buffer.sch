v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -300 0 0 {name=p1 lab=inp}
C {ipin.sym} -400 -260 0 0 {name=p2 lab=inn}
C {opin.sym} -300 -300 0 0 {name=p3 lab=outp}
C {opin.sym} -300 -260 0 0 {name=p4 lab=outn}
C {ipin.sym} -400 -220 0 0 {name=p5 lab=vb}
C {iopin.sym} -400 -180 0 0 {name=p6 lab=vdd}
C {iopin.sym} -400 -140 0 0 {name=p7 lab=vss}
T {input coupling} -100 -100 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cpara.sym} -200 0 0 0 {name=C1 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} -200 -30 0 0 {name=l1 lab=inp}
C {lab_pin.sym} -200 30 0 0 {name=l2 lab=vss}
C {sg13g2_pr/cap_cpara.sym} -200 150 0 0 {name=C2 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} -200 120 0 0 {name=l3 lab=inn}
C {lab_pin.sym} -200 180 0 0 {name=l4 lab=vss}
T {wire from p3, p4, estimate} -260 50 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -100 0 0 0 {name=C3 model=cap_cmim w=16u l=16u m=1 spiceprefix=X}
C {lab_pin.sym} -100 -30 0 0 {name=l5 lab=inp}
C {lab_pin.sym} -100 30 0 0 {name=l6 lab=gp}
C {sg13g2_pr/cap_cmim.sym} -100 150 0 0 {name=C4 model=cap_cmim w=16u l=16u m=1 spiceprefix=X}
C {lab_pin.sym} -100 120 0 0 {name=l7 lab=inn}
C {lab_pin.sym} -100 180 0 0 {name=l8 lab=gn}
T {390 fF, keeps 0.85 of the drive at the gate} -120 50 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 0 0 0 {name=C5 model=cparasitic C=15f spiceprefix=X}
C {lab_pin.sym} 0 -30 0 0 {name=l9 lab=gp}
C {lab_pin.sym} 0 30 0 0 {name=l10 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 0 150 0 0 {name=C6 model=cparasitic C=15f spiceprefix=X}
C {lab_pin.sym} 0 120 0 0 {name=l11 lab=gn}
C {lab_pin.sym} 0 180 0 0 {name=l12 lab=vss}
T {bottom plate on the gate side, 4 percent estimate} -20 50 0 0 0.2 0.2 {}
T {gate bias} 100 -100 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 100 0 0 0 {name=R1 w=0.5e-6 l=10e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 100 -30 0 0 {name=l13 lab=bias}
C {lab_pin.sym} 100 30 0 0 {name=l14 lab=gp}
C {sg13g2_pr/rppd.sym} 100 150 0 0 {name=R2 w=0.5e-6 l=10e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 100 120 0 0 {name=l15 lab=bias}
C {lab_pin.sym} 100 180 0 0 {name=l16 lab=gn}
T {5 kohm, corner near 300 MHz} 80 50 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 200 0 0 0 {name=R3 w=0.5e-6 l=8e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 -30 0 0 {name=l17 lab=vdd}
C {lab_pin.sym} 200 30 0 0 {name=l18 lab=bias}
C {sg13g2_pr/rppd.sym} 200 150 0 0 {name=R4 w=0.5e-6 l=40e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 120 0 0 {name=l19 lab=bias}
C {lab_pin.sym} 200 180 0 0 {name=l20 lab=vss}
T {bias at 0.83 vdd, 50 uA} 180 200 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 300 150 0 0 {name=C7 model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
C {lab_pin.sym} 300 120 0 0 {name=l21 lab=bias}
C {lab_pin.sym} 300 180 0 0 {name=l22 lab=vss}
T {bias decoupling} 280 200 0 0 0.2 0.2 {}
T {loads} 400 -500 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 400 -400 0 0 {name=R5 w=2e-6 l=1.2e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 -430 0 0 {name=l23 lab=vdd}
C {lab_pin.sym} 400 -370 0 0 {name=l24 lab=outn}
C {sg13g2_pr/rppd.sym} 600 -400 0 0 {name=R6 w=2e-6 l=1.2e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 -430 0 0 {name=l25 lab=vdd}
C {lab_pin.sym} 600 -370 0 0 {name=l26 lab=outp}
T {190 ohm, clock common mode low enough for the latch tail} 380 -350 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 800 -400 0 0 {name=C8 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 800 -430 0 0 {name=l27 lab=outp}
C {lab_pin.sym} 800 -370 0 0 {name=l28 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 900 -400 0 0 {name=C9 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 900 -430 0 0 {name=l29 lab=outn}
C {lab_pin.sym} 900 -370 0 0 {name=l30 lab=vss}
T {wire to the divider clocks, estimate} 780 -350 0 0 0.2 0.2 {}
T {input pair} 400 -300 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -250 0 0 {name=M1 l=0.13u w=40u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -280 0 0 {name=l31 lab=outn}
C {lab_pin.sym} 380 -250 0 0 {name=l32 lab=gp}
C {lab_pin.sym} 420 -220 0 0 {name=l33 lab=tail}
C {lab_pin.sym} 420 -250 0 0 {name=l34 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -250 0 0 {name=M2 l=0.13u w=40u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -280 0 0 {name=l35 lab=outp}
C {lab_pin.sym} 580 -250 0 0 {name=l36 lab=gn}
C {lab_pin.sym} 620 -220 0 0 {name=l37 lab=tail}
C {lab_pin.sym} 620 -250 0 0 {name=l38 lab=vss}
T {widened for gm, 10 um gave a gain of 0.7} 400 -200 0 0 0.2 0.2 {}
T {tail} 500 -120 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 -50 0 0 {name=M3 l=0.5u w=250u ng=50 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 -80 0 0 {name=l39 lab=tail}
C {lab_pin.sym} 480 -50 0 0 {name=l40 lab=vb}
C {lab_pin.sym} 520 -20 0 0 {name=l41 lab=vss}
C {lab_pin.sym} 520 -50 0 0 {name=l42 lab=vss}
T {50 reference units, 2.5 mA at tt at the tail vds} 500 0 0 0 0.2 0.2 {}
