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
C {iopin.sym} -400 40 0 0 {name=p7 lab=vdd}
C {iopin.sym} -400 80 0 0 {name=p8 lab=vss}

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
C {lab_pin.sym} 880 100 0 0 {name=l33 lab=g2}
C {lab_pin.sym} 920 100 0 0 {name=l34 lab=vss}
C {sg13g2_pr/rppd.sym} 700 400 0 0 {name=RP2 w=0.5e-6 l=77e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 700 370 0 0 {name=l39 lab=sp2}
C {lab_pin.sym} 700 430 0 0 {name=l40 lab=hold2}
C {sg13g2_pr/rppd.sym} 800 400 0 0 {name=RN2 w=0.5e-6 l=77e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 370 0 0 {name=l41 lab=sn2}
C {lab_pin.sym} 800 430 0 0 {name=l42 lab=hold2}
C {sg13g2_pr/sg13_lv_pmos.sym} 880 400 0 0 {name=MV2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 400 0 1 {name=lg2 lab=g2}
C {lab_pin.sym} 900 400 0 0 {name=lw2 lab=vmid}
C {lab_pin.sym} 900 370 0 0 {name=l43 lab=vmid}
C {lab_pin.sym} 900 430 0 0 {name=l44 lab=hold2}
C {sg13g2_pr/sg13_lv_nmos.sym} 1050 500 0 0 {name=MH2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1070 470 0 0 {name=l45 lab=hold2}
C {lab_pin.sym} 1070 530 0 0 {name=l46 lab=vss}
C {lab_pin.sym} 1030 500 0 0 {name=l47 lab=g2}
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
C {lab_pin.sym} 1580 100 0 0 {name=l55 lab=g1}
C {lab_pin.sym} 1620 100 0 0 {name=l56 lab=vss}
C {sg13g2_pr/rppd.sym} 1400 400 0 0 {name=RP1 w=0.5e-6 l=77e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1400 370 0 0 {name=l61 lab=sp1}
C {lab_pin.sym} 1400 430 0 0 {name=l62 lab=hold1}
C {sg13g2_pr/rppd.sym} 1500 400 0 0 {name=RN1 w=0.5e-6 l=77e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1500 370 0 0 {name=l63 lab=sn1}
C {lab_pin.sym} 1500 430 0 0 {name=l64 lab=hold1}
C {sg13g2_pr/sg13_lv_pmos.sym} 1580 400 0 0 {name=MV1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1560 400 0 1 {name=lg1 lab=g1}
C {lab_pin.sym} 1600 400 0 0 {name=lw1 lab=vmid}
C {lab_pin.sym} 1600 370 0 0 {name=l65 lab=vmid}
C {lab_pin.sym} 1600 430 0 0 {name=l66 lab=hold1}
C {sg13g2_pr/sg13_lv_nmos.sym} 1750 500 0 0 {name=MH1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1770 470 0 0 {name=l67 lab=hold1}
C {lab_pin.sym} 1770 530 0 0 {name=l68 lab=vss}
C {lab_pin.sym} 1730 500 0 0 {name=l69 lab=g1}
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
C {lab_pin.sym} 2280 100 0 0 {name=l77 lab=g0}
C {lab_pin.sym} 2320 100 0 0 {name=l78 lab=vss}
C {sg13g2_pr/rppd.sym} 2100 400 0 0 {name=RP0 w=0.5e-6 l=77e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2100 370 0 0 {name=l83 lab=sp0}
C {lab_pin.sym} 2100 430 0 0 {name=l84 lab=hold0}
C {sg13g2_pr/rppd.sym} 2200 400 0 0 {name=RN0 w=0.5e-6 l=77e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2200 370 0 0 {name=l85 lab=sn0}
C {lab_pin.sym} 2200 430 0 0 {name=l86 lab=hold0}
C {sg13g2_pr/sg13_lv_pmos.sym} 2280 400 0 0 {name=MV0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2260 400 0 1 {name=lg0 lab=g0}
C {lab_pin.sym} 2300 400 0 0 {name=lw0 lab=vmid}
C {lab_pin.sym} 2300 370 0 0 {name=l87 lab=vmid}
C {lab_pin.sym} 2300 430 0 0 {name=l88 lab=hold0}
C {sg13g2_pr/sg13_lv_nmos.sym} 2450 500 0 0 {name=MH0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2470 470 0 0 {name=l89 lab=hold0}
C {lab_pin.sym} 2470 530 0 0 {name=l90 lab=vss}
C {lab_pin.sym} 2430 500 0 0 {name=l91 lab=g0}
C {lab_pin.sym} 2470 500 0 0 {name=l92 lab=vss}

T {pull-downs of 4.5 um a unit take the switch nodes to vss when the bit is set; wider ones shorten the dip at a code step but add capacitance at p3} 660 640 0 0 0.2 0.2 {}
T {driver for each bit, the second inverter 4 um nmos a unit, so the switch gates get edges of tens of ps whatever the pin's source} 660 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 700 0 0 {name=MDP2 l=0.13u w=18u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 670 0 0 {name=lMDP2_t lab=sp2}
C {lab_pin.sym} 720 730 0 0 {name=lMDP2_b lab=vss}
C {lab_pin.sym} 680 700 0 1 {name=lMDP2_g lab=g2}
C {lab_pin.sym} 720 700 0 0 {name=lMDP2_w lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 850 700 0 0 {name=MDN2 l=0.13u w=18u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 870 670 0 0 {name=lMDN2_t lab=sn2}
C {lab_pin.sym} 870 730 0 0 {name=lMDN2_b lab=vss}
C {lab_pin.sym} 830 700 0 1 {name=lMDN2_g lab=g2}
C {lab_pin.sym} 870 700 0 0 {name=lMDN2_w lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 900 0 0 {name=MAP2 l=0.13u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 870 0 0 {name=lMAP2_t lab=vdd}
C {lab_pin.sym} 720 930 0 0 {name=lMAP2_b lab=nb2}
C {lab_pin.sym} 680 900 0 1 {name=lMAP2_g lab=b2}
C {lab_pin.sym} 720 900 0 0 {name=lMAP2_w lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 1050 0 0 {name=MAN2 l=0.13u w=4u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 1020 0 0 {name=lMAN2_t lab=nb2}
C {lab_pin.sym} 720 1080 0 0 {name=lMAN2_b lab=vss}
C {lab_pin.sym} 680 1050 0 1 {name=lMAN2_g lab=b2}
C {lab_pin.sym} 720 1050 0 0 {name=lMAN2_w lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 900 0 0 {name=MBP2 l=0.13u w=32u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 870 0 0 {name=lMBP2_t lab=vdd}
C {lab_pin.sym} 920 930 0 0 {name=lMBP2_b lab=g2}
C {lab_pin.sym} 880 900 0 1 {name=lMBP2_g lab=nb2}
C {lab_pin.sym} 920 900 0 0 {name=lMBP2_w lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1050 0 0 {name=MBN2 l=0.13u w=16u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 1020 0 0 {name=lMBN2_t lab=g2}
C {lab_pin.sym} 920 1080 0 0 {name=lMBN2_b lab=vss}
C {lab_pin.sym} 880 1050 0 1 {name=lMBN2_g lab=nb2}
C {lab_pin.sym} 920 1050 0 0 {name=lMBN2_w lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 700 0 0 {name=MDP1 l=0.13u w=9u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 670 0 0 {name=lMDP1_t lab=sp1}
C {lab_pin.sym} 1420 730 0 0 {name=lMDP1_b lab=vss}
C {lab_pin.sym} 1380 700 0 1 {name=lMDP1_g lab=g1}
C {lab_pin.sym} 1420 700 0 0 {name=lMDP1_w lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1550 700 0 0 {name=MDN1 l=0.13u w=9u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1570 670 0 0 {name=lMDN1_t lab=sn1}
C {lab_pin.sym} 1570 730 0 0 {name=lMDN1_b lab=vss}
C {lab_pin.sym} 1530 700 0 1 {name=lMDN1_g lab=g1}
C {lab_pin.sym} 1570 700 0 0 {name=lMDN1_w lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 900 0 0 {name=MAP1 l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 870 0 0 {name=lMAP1_t lab=vdd}
C {lab_pin.sym} 1420 930 0 0 {name=lMAP1_b lab=nb1}
C {lab_pin.sym} 1380 900 0 1 {name=lMAP1_g lab=b1}
C {lab_pin.sym} 1420 900 0 0 {name=lMAP1_w lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 1050 0 0 {name=MAN1 l=0.13u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 1020 0 0 {name=lMAN1_t lab=nb1}
C {lab_pin.sym} 1420 1080 0 0 {name=lMAN1_b lab=vss}
C {lab_pin.sym} 1380 1050 0 1 {name=lMAN1_g lab=b1}
C {lab_pin.sym} 1420 1050 0 0 {name=lMAN1_w lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 900 0 0 {name=MBP1 l=0.13u w=16u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 870 0 0 {name=lMBP1_t lab=vdd}
C {lab_pin.sym} 1620 930 0 0 {name=lMBP1_b lab=g1}
C {lab_pin.sym} 1580 900 0 1 {name=lMBP1_g lab=nb1}
C {lab_pin.sym} 1620 900 0 0 {name=lMBP1_w lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1050 0 0 {name=MBN1 l=0.13u w=8u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 1020 0 0 {name=lMBN1_t lab=g1}
C {lab_pin.sym} 1620 1080 0 0 {name=lMBN1_b lab=vss}
C {lab_pin.sym} 1580 1050 0 1 {name=lMBN1_g lab=nb1}
C {lab_pin.sym} 1620 1050 0 0 {name=lMBN1_w lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 700 0 0 {name=MDP0 l=0.13u w=4.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 670 0 0 {name=lMDP0_t lab=sp0}
C {lab_pin.sym} 2120 730 0 0 {name=lMDP0_b lab=vss}
C {lab_pin.sym} 2080 700 0 1 {name=lMDP0_g lab=g0}
C {lab_pin.sym} 2120 700 0 0 {name=lMDP0_w lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2250 700 0 0 {name=MDN0 l=0.13u w=4.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2270 670 0 0 {name=lMDN0_t lab=sn0}
C {lab_pin.sym} 2270 730 0 0 {name=lMDN0_b lab=vss}
C {lab_pin.sym} 2230 700 0 1 {name=lMDN0_g lab=g0}
C {lab_pin.sym} 2270 700 0 0 {name=lMDN0_w lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 900 0 0 {name=MAP0 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 870 0 0 {name=lMAP0_t lab=vdd}
C {lab_pin.sym} 2120 930 0 0 {name=lMAP0_b lab=nb0}
C {lab_pin.sym} 2080 900 0 1 {name=lMAP0_g lab=b0}
C {lab_pin.sym} 2120 900 0 0 {name=lMAP0_w lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 1050 0 0 {name=MAN0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 1020 0 0 {name=lMAN0_t lab=nb0}
C {lab_pin.sym} 2120 1080 0 0 {name=lMAN0_b lab=vss}
C {lab_pin.sym} 2080 1050 0 1 {name=lMAN0_g lab=b0}
C {lab_pin.sym} 2120 1050 0 0 {name=lMAN0_w lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 900 0 0 {name=MBP0 l=0.13u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2320 870 0 0 {name=lMBP0_t lab=vdd}
C {lab_pin.sym} 2320 930 0 0 {name=lMBP0_b lab=g0}
C {lab_pin.sym} 2280 900 0 1 {name=lMBP0_g lab=nb0}
C {lab_pin.sym} 2320 900 0 0 {name=lMBP0_w lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 1050 0 0 {name=MBN0 l=0.13u w=4u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2320 1020 0 0 {name=lMBN0_t lab=g0}
C {lab_pin.sym} 2320 1080 0 0 {name=lMBN0_b lab=vss}
C {lab_pin.sym} 2280 1050 0 1 {name=lMBN0_g lab=nb0}
C {lab_pin.sym} 2320 1050 0 0 {name=lMBN0_w lab=vss}
