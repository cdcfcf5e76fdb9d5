v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -200 0 0 {name=p1 lab=p}
C {iopin.sym} -400 -160 0 0 {name=p2 lab=n}
C {ipin.sym} -400 -120 0 0 {name=p3 lab=vtune}
C {ipin.sym} -400 -80 0 0 {name=p4 lab=vref}
C {iopin.sym} -400 -40 0 0 {name=p5 lab=vss}

T {positive side} 0 -120 0 0 0.3 0.3 {}
T {coupling cap, 3x the device at full inversion} -60 60 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=CCP model=cap_cmim w=36.5u l=36.5u m=1 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=p}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=gp}
T {long channel for a high cmax/cmin} 160 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 0 {name=MP l=1.5u w=50u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -30 0 0 {name=l5 lab=vtune}
C {lab_pin.sym} 180 0 0 0 {name=l6 lab=gp}
C {lab_pin.sym} 220 30 0 0 {name=l7 lab=vtune}
C {lab_pin.sym} 220 0 0 0 {name=l8 lab=vss}
T {10 kohm, far above the gate reactance} 360 260 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 400 200 0 0 {name=RP w=0.5e-6 l=20e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 170 0 0 {name=l9 lab=vref}
C {lab_pin.sym} 400 230 0 0 {name=l10 lab=gp}

T {negative side} 700 -120 0 0 0.3 0.3 {}
T {sizes as on the positive side} 660 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 700 0 0 0 {name=CCN model=cap_cmim w=36.5u l=36.5u m=1 spiceprefix=X}
C {lab_pin.sym} 700 -30 0 0 {name=l11 lab=n}
C {lab_pin.sym} 700 30 0 0 {name=l12 lab=gn}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 0 0 0 {name=MN l=1.5u w=50u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -30 0 0 {name=l15 lab=vtune}
C {lab_pin.sym} 880 0 0 0 {name=l16 lab=gn}
C {lab_pin.sym} 920 30 0 0 {name=l17 lab=vtune}
C {lab_pin.sym} 920 0 0 0 {name=l18 lab=vss}
C {sg13g2_pr/rppd.sym} 1100 200 0 0 {name=RN w=0.5e-6 l=20e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1100 170 0 0 {name=l19 lab=vref}
C {lab_pin.sym} 1100 230 0 0 {name=l20 lab=gn}
