v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -200 0 0 {name=p1 lab=p}
C {iopin.sym} -400 -160 0 0 {name=p2 lab=n}
C {ipin.sym} -400 -120 0 0 {name=p3 lab=b2}
C {ipin.sym} -400 -80 0 0 {name=p4 lab=b1}
C {ipin.sym} -400 -40 0 0 {name=p5 lab=b0}
C {ipin.sym} -400 0 0 0 {name=p6 lab=vmid}
C {iopin.sym} -400 40 0 0 {name=p7 lab=vss}

T {bit 2, four units} 700 -120 0 0 0.3 0.3 {}
T {unit of 0.33 pF at p3, one step referred to p1} 660 60 0 0 0.2 0.2 {}
T {q at hb 7 for core_hb loop gain, on/off ratio about 9} 860 160 0 0 0.2 0.2 {}
T {40 kohm hold, so the off units cost little tank q; a pmos from vmid sets the off level and draws no current from vmid} 660 460 0 0 0.2 0.2 {}
T {pulls the hold node to vss when on} 1000 560 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 700 0 0 0 {name=CP2[3:0] model=cap_cmim w=14.8u l=14.8u m=1 spiceprefix=X}
C {lab_pin.sym} 700 -30 0 0 {name=l27 lab=p}
C {lab_pin.sym} 700 30 0 0 {name=l28 lab=sp2}
C {sg13g2_pr/cap_cmim.sym} 700 200 0 0 {name=CN2[3:0] model=cap_cmim w=14.8u l=14.8u m=1 spiceprefix=X}
C {lab_pin.sym} 700 170 0 0 {name=l29 lab=n}
C {lab_pin.sym} 700 230 0 0 {name=l30 lab=sn2}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 100 0 0 {name=M2[3:0] l=0.13u w=64u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 70 0 0 {name=l31 lab=sp2}
C {lab_pin.sym} 920 130 0 0 {name=l32 lab=sn2}
C {lab_pin.sym} 880 100 0 0 {name=l33 lab=b2}
C {lab_pin.sym} 920 100 0 0 {name=l34 lab=vss}
C {sg13g2_pr/rppd.sym} 700 400 0 0 {name=RP2 w=0.5e-6 l=77e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 700 370 0 0 {name=l39 lab=sp2}
C {lab_pin.sym} 700 430 0 0 {name=l40 lab=hold2}
C {sg13g2_pr/rppd.sym} 800 400 0 0 {name=RN2 w=0.5e-6 l=77e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 370 0 0 {name=l41 lab=sn2}
C {lab_pin.sym} 800 430 0 0 {name=l42 lab=hold2}
C {sg13g2_pr/sg13_lv_pmos.sym} 880 400 0 0 {name=MV2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 400 0 1 {name=lg2 lab=b2}
C {lab_pin.sym} 900 400 0 0 {name=lw2 lab=vmid}
C {lab_pin.sym} 900 370 0 0 {name=l43 lab=vmid}
C {lab_pin.sym} 900 430 0 0 {name=l44 lab=hold2}
C {sg13g2_pr/sg13_lv_nmos.sym} 1050 500 0 0 {name=MH2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1070 470 0 0 {name=l45 lab=hold2}
C {lab_pin.sym} 1070 530 0 0 {name=l46 lab=vss}
C {lab_pin.sym} 1030 500 0 0 {name=l47 lab=b2}
C {lab_pin.sym} 1070 500 0 0 {name=l48 lab=vss}

T {units, hold network and pull-down as in bit 2} 1360 -80 0 0 0.2 0.2 {}
T {bit 1, two units} 1400 -120 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 1400 0 0 0 {name=CP1[1:0] model=cap_cmim w=14.8u l=14.8u m=1 spiceprefix=X}
C {lab_pin.sym} 1400 -30 0 0 {name=l49 lab=p}
C {lab_pin.sym} 1400 30 0 0 {name=l50 lab=sp1}
C {sg13g2_pr/cap_cmim.sym} 1400 200 0 0 {name=CN1[1:0] model=cap_cmim w=14.8u l=14.8u m=1 spiceprefix=X}
C {lab_pin.sym} 1400 170 0 0 {name=l51 lab=n}
C {lab_pin.sym} 1400 230 0 0 {name=l52 lab=sn1}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 100 0 0 {name=M1[1:0] l=0.13u w=64u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 70 0 0 {name=l53 lab=sp1}
C {lab_pin.sym} 1620 130 0 0 {name=l54 lab=sn1}
C {lab_pin.sym} 1580 100 0 0 {name=l55 lab=b1}
C {lab_pin.sym} 1620 100 0 0 {name=l56 lab=vss}
C {sg13g2_pr/rppd.sym} 1400 400 0 0 {name=RP1 w=0.5e-6 l=77e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1400 370 0 0 {name=l61 lab=sp1}
C {lab_pin.sym} 1400 430 0 0 {name=l62 lab=hold1}
C {sg13g2_pr/rppd.sym} 1500 400 0 0 {name=RN1 w=0.5e-6 l=77e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1500 370 0 0 {name=l63 lab=sn1}
C {lab_pin.sym} 1500 430 0 0 {name=l64 lab=hold1}
C {sg13g2_pr/sg13_lv_pmos.sym} 1580 400 0 0 {name=MV1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1560 400 0 1 {name=lg1 lab=b1}
C {lab_pin.sym} 1600 400 0 0 {name=lw1 lab=vmid}
C {lab_pin.sym} 1600 370 0 0 {name=l65 lab=vmid}
C {lab_pin.sym} 1600 430 0 0 {name=l66 lab=hold1}
C {sg13g2_pr/sg13_lv_nmos.sym} 1750 500 0 0 {name=MH1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1770 470 0 0 {name=l67 lab=hold1}
C {lab_pin.sym} 1770 530 0 0 {name=l68 lab=vss}
C {lab_pin.sym} 1730 500 0 0 {name=l69 lab=b1}
C {lab_pin.sym} 1770 500 0 0 {name=l70 lab=vss}

T {units, hold network and pull-down as in bit 2} 2060 -80 0 0 0.2 0.2 {}
T {bit 0, one unit} 2100 -120 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 2100 0 0 0 {name=CP0 model=cap_cmim w=14.8u l=14.8u m=1 spiceprefix=X}
C {lab_pin.sym} 2100 -30 0 0 {name=l71 lab=p}
C {lab_pin.sym} 2100 30 0 0 {name=l72 lab=sp0}
C {sg13g2_pr/cap_cmim.sym} 2100 200 0 0 {name=CN0 model=cap_cmim w=14.8u l=14.8u m=1 spiceprefix=X}
C {lab_pin.sym} 2100 170 0 0 {name=l73 lab=n}
C {lab_pin.sym} 2100 230 0 0 {name=l74 lab=sn0}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 100 0 0 {name=M0 l=0.13u w=64u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2320 70 0 0 {name=l75 lab=sp0}
C {lab_pin.sym} 2320 130 0 0 {name=l76 lab=sn0}
C {lab_pin.sym} 2280 100 0 0 {name=l77 lab=b0}
C {lab_pin.sym} 2320 100 0 0 {name=l78 lab=vss}
C {sg13g2_pr/rppd.sym} 2100 400 0 0 {name=RP0 w=0.5e-6 l=77e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2100 370 0 0 {name=l83 lab=sp0}
C {lab_pin.sym} 2100 430 0 0 {name=l84 lab=hold0}
C {sg13g2_pr/rppd.sym} 2200 400 0 0 {name=RN0 w=0.5e-6 l=77e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2200 370 0 0 {name=l85 lab=sn0}
C {lab_pin.sym} 2200 430 0 0 {name=l86 lab=hold0}
C {sg13g2_pr/sg13_lv_pmos.sym} 2280 400 0 0 {name=MV0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2260 400 0 1 {name=lg0 lab=b0}
C {lab_pin.sym} 2300 400 0 0 {name=lw0 lab=vmid}
C {lab_pin.sym} 2300 370 0 0 {name=l87 lab=vmid}
C {lab_pin.sym} 2300 430 0 0 {name=l88 lab=hold0}
C {sg13g2_pr/sg13_lv_nmos.sym} 2450 500 0 0 {name=MH0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2470 470 0 0 {name=l89 lab=hold0}
C {lab_pin.sym} 2470 530 0 0 {name=l90 lab=vss}
C {lab_pin.sym} 2430 500 0 0 {name=l91 lab=b0}
C {lab_pin.sym} 2470 500 0 0 {name=l92 lab=vss}
