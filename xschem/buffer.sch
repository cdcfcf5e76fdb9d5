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
C {sg13g2_pr/rppd.sym} 400 -400 0 0 {name=R5 w=2e-6 l=2.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 -430 0 0 {name=l23 lab=vdd}
C {lab_pin.sym} 400 -370 0 0 {name=l24 lab=drain_n}
C {sg13g2_pr/rppd.sym} 600 -400 0 0 {name=R6 w=2e-6 l=2.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 -430 0 0 {name=l25 lab=vdd}
C {lab_pin.sym} 600 -370 0 0 {name=l26 lab=drain_p}
T {about 350 ohm, the clocks are AC-coupled so the drop no longer sets the latch tail} 380 -350 0 0 0.2 0.2 {}
T {output coupling} 1000 -500 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 1000 -400 0 0 {name=C10 model=cap_cmim w=16u l=16u m=1 spiceprefix=X}
C {lab_pin.sym} 1000 -430 0 0 {name=l43 lab=outp}
C {lab_pin.sym} 1000 -370 0 0 {name=l44 lab=drain_p}
C {sg13g2_pr/cap_cmim.sym} 1100 -400 0 0 {name=C11 model=cap_cmim w=16u l=16u m=1 spiceprefix=X}
C {lab_pin.sym} 1100 -430 0 0 {name=l45 lab=outn}
C {lab_pin.sym} 1100 -370 0 0 {name=l46 lab=drain_n}
T {390 fF against two 20 um clock gates and their wire} 980 -350 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1200 -400 0 0 {name=C14 model=cparasitic C=15f spiceprefix=X}
C {lab_pin.sym} 1200 -430 0 0 {name=l47 lab=drain_p}
C {lab_pin.sym} 1200 -370 0 0 {name=l48 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1300 -400 0 0 {name=C15 model=cparasitic C=15f spiceprefix=X}
C {lab_pin.sym} 1300 -430 0 0 {name=l49 lab=drain_n}
C {lab_pin.sym} 1300 -370 0 0 {name=l50 lab=vss}
T {bottom plate on the load side, 4 percent estimate} 1180 -350 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1000 -250 0 0 {name=R7 w=0.5e-6 l=20e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 -280 0 0 {name=l51 lab=bias}
C {lab_pin.sym} 1000 -220 0 0 {name=l52 lab=outp}
C {sg13g2_pr/rppd.sym} 1100 -250 0 0 {name=R8 w=0.5e-6 l=20e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1100 -280 0 0 {name=l53 lab=bias}
C {lab_pin.sym} 1100 -220 0 0 {name=l54 lab=outn}
T {10 kohm from the input bias, so the clock pairs sit at 0.83 vdd; corner near 40 MHz} 980 -200 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 800 -400 0 0 {name=C8 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 800 -430 0 0 {name=l27 lab=outp}
C {lab_pin.sym} 800 -370 0 0 {name=l28 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 900 -400 0 0 {name=C9 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 900 -430 0 0 {name=l29 lab=outn}
C {lab_pin.sym} 900 -370 0 0 {name=l30 lab=vss}
T {wire to the divider clocks, estimate} 780 -350 0 0 0.2 0.2 {}
T {input pair} 400 -300 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -250 0 0 {name=M1 l=0.13u w=33u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -280 0 0 {name=l31 lab=drain_n}
C {lab_pin.sym} 380 -250 0 0 {name=l32 lab=gp}
C {lab_pin.sym} 420 -220 0 0 {name=l33 lab=tail}
C {lab_pin.sym} 420 -250 0 0 {name=l34 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -250 0 0 {name=M2 l=0.13u w=33u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -280 0 0 {name=l35 lab=drain_p}
C {lab_pin.sym} 580 -250 0 0 {name=l36 lab=gn}
C {lab_pin.sym} 620 -220 0 0 {name=l37 lab=tail}
C {lab_pin.sym} 620 -250 0 0 {name=l38 lab=vss}
T {33 um, the input capacitance stays below the first cut's at every corner} 400 -200 0 0 0.2 0.2 {}
T {neutralization} 700 -120 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 700 -50 0 0 {name=C12 model=cap_cmim w=2.6u l=2.6u m=1 spiceprefix=X}
C {lab_pin.sym} 700 -80 0 0 {name=l55 lab=gp}
C {lab_pin.sym} 700 -20 0 0 {name=l56 lab=drain_p}
C {sg13g2_pr/cap_cmim.sym} 800 -50 0 0 {name=C13 model=cap_cmim w=2.6u l=2.6u m=1 spiceprefix=X}
C {lab_pin.sym} 800 -80 0 0 {name=l57 lab=gn}
C {lab_pin.sym} 800 -20 0 0 {name=l58 lab=drain_n}
T {10 fF, near the gate-drain capacitance: cancels most of the Miller load on p3, 3.1 kohm input resistance at 6.4 GHz at tt} 680 0 0 0 0.2 0.2 {}
T {tail} 500 -120 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 -50 0 0 {name=M3 l=0.5u w=250u ng=50 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 -80 0 0 {name=l39 lab=tail}
C {lab_pin.sym} 480 -50 0 0 {name=l40 lab=vb}
C {lab_pin.sym} 520 -20 0 0 {name=l41 lab=vss}
C {lab_pin.sym} 520 -50 0 0 {name=l42 lab=vss}
T {50 reference units, 2.5 mA at tt at the tail vds} 500 0 0 0 0.2 0.2 {}
