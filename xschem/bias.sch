v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {reference and gate_bias mirror} -20 -160 0 0 0.3 0.3 {}
T {en and mode decode} -20 200 0 0 0.3 0.3 {}
C {iopin.sym} -600 -200 0 0 {name=p1 lab=vdd}
C {iopin.sym} -600 -160 0 0 {name=p2 lab=vss}
C {iopin.sym} -600 -120 0 0 {name=p3 lab=iref}
C {ipin.sym} -600 -80 0 0 {name=p4 lab=en}
C {ipin.sym} -600 -40 0 0 {name=p5 lab=mode}
C {opin.sym} -500 -200 0 0 {name=p6 lab=vb_lb}
C {opin.sym} -500 -160 0 0 {name=p7 lab=vb_hb}
C {opin.sym} -500 -120 0 0 {name=p8 lab=vbq_hb}
C {opin.sym} -500 -80 0 0 {name=p9 lab=vb_buf}
C {opin.sym} -500 -40 0 0 {name=p10 lab=vb_div}
C {opin.sym} -500 0 0 0 {name=p11 lab=vbp}
C {opin.sym} -400 -200 0 0 {name=p12 lab=on_lb}
C {opin.sym} -400 -160 0 0 {name=p13 lab=sl3}
C {opin.sym} -400 -120 0 0 {name=p14 lab=sl2}
C {opin.sym} -400 -80 0 0 {name=p15 lab=sl1}
C {opin.sym} -400 -40 0 0 {name=p16 lab=sl0}
C {opin.sym} -400 0 0 0 {name=p17 lab=on_hb}
C {opin.sym} -400 40 0 0 {name=p18 lab=sh2}
C {opin.sym} -400 80 0 0 {name=p19 lab=sh1}
C {opin.sym} -400 120 0 0 {name=p20 lab=sh0}
C {ipin.sym} -300 -200 0 0 {name=p21 lab=lb3}
C {ipin.sym} -300 -160 0 0 {name=p22 lab=lb2}
C {ipin.sym} -300 -120 0 0 {name=p23 lab=lb1}
C {ipin.sym} -300 -80 0 0 {name=p24 lab=lb0}
C {ipin.sym} -300 -40 0 0 {name=p25 lab=hb2}
C {ipin.sym} -300 0 0 0 {name=p26 lab=hb1}
C {ipin.sym} -300 40 0 0 {name=p27 lab=hb0}

C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1 l=0.5u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {unit cell of every mirror, 50 uA} -40 50 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=iref}
C {lab_pin.sym} -20 0 0 1 {name=l2 lab=iref}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=vss}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 0 {name=M2 l=0.5u w=3.9u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {39 uA, 25 uA into vbp at tt after the trim} 160 50 0 0 0.2 0.2 {}
C {lab_pin.sym} 220 -30 0 0 {name=l5 lab=vbp}
C {lab_pin.sym} 180 0 0 1 {name=l6 lab=iref}
C {lab_pin.sym} 220 30 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 220 0 0 0 {name=l8 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 0 0 0 {name=M3 l=0.5u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
T {wide for a small drop, gate_bias legs copy it} 360 50 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 -30 0 0 {name=l9 lab=vdd}
C {lab_pin.sym} 380 0 0 1 {name=l10 lab=vbp}
C {lab_pin.sym} 420 30 0 0 {name=l11 lab=vbp}
C {lab_pin.sym} 420 0 0 0 {name=l12 lab=vdd}

T {reference trim, subtracts (vdd - vgs)/rppd, so each tail current falls at fast, cold, high supply and rises at slow and hot} 560 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=M4 l=0.5u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {28 uA at tt} 560 50 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 -30 0 0 {name=l13 lab=vdd}
C {lab_pin.sym} 580 0 0 1 {name=l14 lab=trim}
C {lab_pin.sym} 620 30 0 0 {name=l15 lab=trim}
C {lab_pin.sym} 620 0 0 0 {name=l16 lab=vdd}
C {sg13g2_pr/rppd.sym} 800 0 0 0 {name=R1 w=0.5e-6 l=40e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {20.6 kohm, on whatever en is, so that vbp and every line copied from it sit at the same point with en low} 820 0 0 0 0.2 0.2 {}
C {lab_pin.sym} 800 -30 0 0 {name=l17 lab=trim}
C {lab_pin.sym} 800 30 0 0 {name=l18 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=M5 l=0.5u w=2.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {14 uA into vbp at tt, 0.36 of the 39 uA} 1160 50 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 -30 0 0 {name=l19 lab=vdd}
C {lab_pin.sym} 1180 0 0 1 {name=l20 lab=trim}
C {lab_pin.sym} 1220 30 0 0 {name=l21 lab=vbp}
C {lab_pin.sym} 1220 0 0 0 {name=l22 lab=vdd}

T {steeper trim for the hb code segments, so that hb 7 holds its swing from ss_hot to fast and hot} 1360 -160 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 0 0 0 {name=M6 l=0.5u w=5.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 -30 0 0 {name=l23 lab=vbq}
C {lab_pin.sym} 1380 0 0 1 {name=l24 lab=iref}
C {lab_pin.sym} 1420 30 0 0 {name=l25 lab=vss}
C {lab_pin.sym} 1420 0 0 0 {name=l26 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 0 0 0 {name=M7 l=0.5u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 0 {name=l27 lab=vdd}
C {lab_pin.sym} 1580 0 0 1 {name=l28 lab=vbq}
C {lab_pin.sym} 1620 30 0 0 {name=l29 lab=vbq}
C {lab_pin.sym} 1620 0 0 0 {name=l30 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 0 0 0 {name=M8 l=0.5u w=6.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 -30 0 0 {name=l31 lab=vdd}
C {lab_pin.sym} 1780 0 0 1 {name=l32 lab=trim}
C {lab_pin.sym} 1820 30 0 0 {name=l33 lab=vbq}
C {lab_pin.sym} 1820 0 0 0 {name=l34 lab=vdd}

C {sg13g2_pr/sg13_lv_pmos.sym} 0 300 0 0 {name=M9 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 270 0 0 {name=l35 lab=vdd}
C {lab_pin.sym} -20 300 0 1 {name=l36 lab=en}
C {lab_pin.sym} 20 330 0 0 {name=l37 lab=en_b}
C {lab_pin.sym} 20 300 0 0 {name=l38 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 500 0 0 {name=M10 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {minimum inverters} -40 550 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 470 0 0 {name=l39 lab=en_b}
C {lab_pin.sym} -20 500 0 1 {name=l40 lab=en}
C {lab_pin.sym} 20 530 0 0 {name=l41 lab=vss}
C {lab_pin.sym} 20 500 0 0 {name=l42 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 300 0 0 {name=M11 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 270 0 0 {name=l43 lab=vdd}
C {lab_pin.sym} 180 300 0 1 {name=l44 lab=mode}
C {lab_pin.sym} 220 330 0 0 {name=l45 lab=mode_b}
C {lab_pin.sym} 220 300 0 0 {name=l46 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 500 0 0 {name=M12 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 470 0 0 {name=l47 lab=mode_b}
C {lab_pin.sym} 180 500 0 1 {name=l48 lab=mode}
C {lab_pin.sym} 220 530 0 0 {name=l49 lab=vss}
C {lab_pin.sym} 220 500 0 0 {name=l50 lab=vss}

T {segment switch drivers, full swing, each sized to its switch gate} 400 200 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 300 0 0 {name=M13 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 270 0 0 {name=l51 lab=vdd}
C {lab_pin.sym} 380 300 0 1 {name=l52 lab=en}
C {lab_pin.sym} 420 330 0 0 {name=l53 lab=on_lb_b}
C {lab_pin.sym} 420 300 0 0 {name=l54 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 300 0 0 {name=M14 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 270 0 0 {name=l55 lab=vdd}
C {lab_pin.sym} 580 300 0 1 {name=l56 lab=mode_b}
C {lab_pin.sym} 620 330 0 0 {name=l57 lab=on_lb_b}
C {lab_pin.sym} 620 300 0 0 {name=l58 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 500 0 0 {name=M15 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 470 0 0 {name=l59 lab=on_lb_b}
C {lab_pin.sym} 380 500 0 1 {name=l60 lab=en}
C {lab_pin.sym} 420 530 0 0 {name=l61 lab=on_lb_stack}
C {lab_pin.sym} 420 500 0 0 {name=l62 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 700 0 0 {name=M16 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 670 0 0 {name=l63 lab=on_lb_stack}
C {lab_pin.sym} 380 700 0 1 {name=l64 lab=mode_b}
C {lab_pin.sym} 420 730 0 0 {name=l65 lab=vss}
C {lab_pin.sym} 420 700 0 0 {name=l66 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 300 0 0 {name=M17 l=0.13u w=32u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 270 0 0 {name=l67 lab=vdd}
C {lab_pin.sym} 780 300 0 1 {name=l68 lab=on_lb_b}
C {lab_pin.sym} 820 330 0 0 {name=l69 lab=on_lb}
C {lab_pin.sym} 820 300 0 0 {name=l70 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 500 0 0 {name=M18 l=0.13u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
T {base switch, 410 um of gate} 760 550 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 470 0 0 {name=l71 lab=on_lb}
C {lab_pin.sym} 780 500 0 1 {name=l72 lab=on_lb_b}
C {lab_pin.sym} 820 530 0 0 {name=l73 lab=vss}
C {lab_pin.sym} 820 500 0 0 {name=l74 lab=vss}

C {sg13g2_pr/sg13_lv_pmos.sym} 1000 300 0 0 {name=M19 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 270 0 0 {name=l75 lab=vdd}
C {lab_pin.sym} 980 300 0 1 {name=l76 lab=en}
C {lab_pin.sym} 1020 330 0 0 {name=l77 lab=on_hb_b}
C {lab_pin.sym} 1020 300 0 0 {name=l78 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 300 0 0 {name=M20 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 270 0 0 {name=l79 lab=vdd}
C {lab_pin.sym} 1180 300 0 1 {name=l80 lab=mode}
C {lab_pin.sym} 1220 330 0 0 {name=l81 lab=on_hb_b}
C {lab_pin.sym} 1220 300 0 0 {name=l82 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 500 0 0 {name=M21 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 470 0 0 {name=l83 lab=on_hb_b}
C {lab_pin.sym} 980 500 0 1 {name=l84 lab=en}
C {lab_pin.sym} 1020 530 0 0 {name=l85 lab=on_hb_stack}
C {lab_pin.sym} 1020 500 0 0 {name=l86 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 700 0 0 {name=M22 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 670 0 0 {name=l87 lab=on_hb_stack}
C {lab_pin.sym} 980 700 0 1 {name=l88 lab=mode}
C {lab_pin.sym} 1020 730 0 0 {name=l89 lab=vss}
C {lab_pin.sym} 1020 700 0 0 {name=l90 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 300 0 0 {name=M23 l=0.13u w=32u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 270 0 0 {name=l91 lab=vdd}
C {lab_pin.sym} 1380 300 0 1 {name=l92 lab=on_hb_b}
C {lab_pin.sym} 1420 330 0 0 {name=l93 lab=on_hb}
C {lab_pin.sym} 1420 300 0 0 {name=l94 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 500 0 0 {name=M24 l=0.13u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
T {base switch, 400 um of gate} 1360 550 0 0 0.2 0.2 {}
C {lab_pin.sym} 1420 470 0 0 {name=l95 lab=on_hb}
C {lab_pin.sym} 1380 500 0 1 {name=l96 lab=on_hb_b}
C {lab_pin.sym} 1420 530 0 0 {name=l97 lab=vss}
C {lab_pin.sym} 1420 500 0 0 {name=l98 lab=vss}

C {sg13g2_pr/sg13_lv_pmos.sym} 1600 300 0 0 {name=M25 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 270 0 0 {name=l99 lab=vdd}
C {lab_pin.sym} 1580 300 0 1 {name=l100 lab=on_lb}
C {lab_pin.sym} 1620 330 0 0 {name=l101 lab=sl3_b}
C {lab_pin.sym} 1620 300 0 0 {name=l102 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 300 0 0 {name=M26 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 270 0 0 {name=l103 lab=vdd}
C {lab_pin.sym} 1780 300 0 1 {name=l104 lab=lb3}
C {lab_pin.sym} 1820 330 0 0 {name=l105 lab=sl3_b}
C {lab_pin.sym} 1820 300 0 0 {name=l106 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 500 0 0 {name=M27 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 470 0 0 {name=l107 lab=sl3_b}
C {lab_pin.sym} 1580 500 0 1 {name=l108 lab=on_lb}
C {lab_pin.sym} 1620 530 0 0 {name=l109 lab=sl3_stack}
C {lab_pin.sym} 1620 500 0 0 {name=l110 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 700 0 0 {name=M28 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 670 0 0 {name=l111 lab=sl3_stack}
C {lab_pin.sym} 1580 700 0 1 {name=l112 lab=lb3}
C {lab_pin.sym} 1620 730 0 0 {name=l113 lab=vss}
C {lab_pin.sym} 1620 700 0 0 {name=l114 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 300 0 0 {name=M29 l=0.13u w=9.6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 270 0 0 {name=l115 lab=vdd}
C {lab_pin.sym} 1980 300 0 1 {name=l116 lab=sl3_b}
C {lab_pin.sym} 2020 330 0 0 {name=l117 lab=sl3}
C {lab_pin.sym} 2020 300 0 0 {name=l118 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 500 0 0 {name=M30 l=0.13u w=4.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {0.04 of the 120 um switch} 1960 550 0 0 0.2 0.2 {}
C {lab_pin.sym} 2020 470 0 0 {name=l119 lab=sl3}
C {lab_pin.sym} 1980 500 0 1 {name=l120 lab=sl3_b}
C {lab_pin.sym} 2020 530 0 0 {name=l121 lab=vss}
C {lab_pin.sym} 2020 500 0 0 {name=l122 lab=vss}

C {sg13g2_pr/sg13_lv_pmos.sym} 2200 300 0 0 {name=M31 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 270 0 0 {name=l123 lab=vdd}
C {lab_pin.sym} 2180 300 0 1 {name=l124 lab=on_lb}
C {lab_pin.sym} 2220 330 0 0 {name=l125 lab=sl2_b}
C {lab_pin.sym} 2220 300 0 0 {name=l126 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 300 0 0 {name=M32 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 270 0 0 {name=l127 lab=vdd}
C {lab_pin.sym} 2380 300 0 1 {name=l128 lab=lb2}
C {lab_pin.sym} 2420 330 0 0 {name=l129 lab=sl2_b}
C {lab_pin.sym} 2420 300 0 0 {name=l130 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 500 0 0 {name=M33 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 470 0 0 {name=l131 lab=sl2_b}
C {lab_pin.sym} 2180 500 0 1 {name=l132 lab=on_lb}
C {lab_pin.sym} 2220 530 0 0 {name=l133 lab=sl2_stack}
C {lab_pin.sym} 2220 500 0 0 {name=l134 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 700 0 0 {name=M34 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 670 0 0 {name=l135 lab=sl2_stack}
C {lab_pin.sym} 2180 700 0 1 {name=l136 lab=lb2}
C {lab_pin.sym} 2220 730 0 0 {name=l137 lab=vss}
C {lab_pin.sym} 2220 700 0 0 {name=l138 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 300 0 0 {name=M35 l=0.13u w=4.8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2620 270 0 0 {name=l139 lab=vdd}
C {lab_pin.sym} 2580 300 0 1 {name=l140 lab=sl2_b}
C {lab_pin.sym} 2620 330 0 0 {name=l141 lab=sl2}
C {lab_pin.sym} 2620 300 0 0 {name=l142 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 500 0 0 {name=M36 l=0.13u w=2.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2620 470 0 0 {name=l143 lab=sl2}
C {lab_pin.sym} 2580 500 0 1 {name=l144 lab=sl2_b}
C {lab_pin.sym} 2620 530 0 0 {name=l145 lab=vss}
C {lab_pin.sym} 2620 500 0 0 {name=l146 lab=vss}

C {sg13g2_pr/sg13_lv_pmos.sym} 2800 300 0 0 {name=M37 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 270 0 0 {name=l147 lab=vdd}
C {lab_pin.sym} 2780 300 0 1 {name=l148 lab=on_lb}
C {lab_pin.sym} 2820 330 0 0 {name=l149 lab=sl1_b}
C {lab_pin.sym} 2820 300 0 0 {name=l150 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 300 0 0 {name=M38 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3020 270 0 0 {name=l151 lab=vdd}
C {lab_pin.sym} 2980 300 0 1 {name=l152 lab=lb1}
C {lab_pin.sym} 3020 330 0 0 {name=l153 lab=sl1_b}
C {lab_pin.sym} 3020 300 0 0 {name=l154 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 500 0 0 {name=M39 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 470 0 0 {name=l155 lab=sl1_b}
C {lab_pin.sym} 2780 500 0 1 {name=l156 lab=on_lb}
C {lab_pin.sym} 2820 530 0 0 {name=l157 lab=sl1_stack}
C {lab_pin.sym} 2820 500 0 0 {name=l158 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 700 0 0 {name=M40 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 670 0 0 {name=l159 lab=sl1_stack}
C {lab_pin.sym} 2780 700 0 1 {name=l160 lab=lb1}
C {lab_pin.sym} 2820 730 0 0 {name=l161 lab=vss}
C {lab_pin.sym} 2820 700 0 0 {name=l162 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 3200 300 0 0 {name=M41 l=0.13u w=2.4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3220 270 0 0 {name=l163 lab=vdd}
C {lab_pin.sym} 3180 300 0 1 {name=l164 lab=sl1_b}
C {lab_pin.sym} 3220 330 0 0 {name=l165 lab=sl1}
C {lab_pin.sym} 3220 300 0 0 {name=l166 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 3200 500 0 0 {name=M42 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3220 470 0 0 {name=l167 lab=sl1}
C {lab_pin.sym} 3180 500 0 1 {name=l168 lab=sl1_b}
C {lab_pin.sym} 3220 530 0 0 {name=l169 lab=vss}
C {lab_pin.sym} 3220 500 0 0 {name=l170 lab=vss}

C {sg13g2_pr/sg13_lv_pmos.sym} 3400 300 0 0 {name=M43 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3420 270 0 0 {name=l171 lab=vdd}
C {lab_pin.sym} 3380 300 0 1 {name=l172 lab=on_lb}
C {lab_pin.sym} 3420 330 0 0 {name=l173 lab=sl0_b}
C {lab_pin.sym} 3420 300 0 0 {name=l174 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 3600 300 0 0 {name=M44 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3620 270 0 0 {name=l175 lab=vdd}
C {lab_pin.sym} 3580 300 0 1 {name=l176 lab=lb0}
C {lab_pin.sym} 3620 330 0 0 {name=l177 lab=sl0_b}
C {lab_pin.sym} 3620 300 0 0 {name=l178 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 3400 500 0 0 {name=M45 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3420 470 0 0 {name=l179 lab=sl0_b}
C {lab_pin.sym} 3380 500 0 1 {name=l180 lab=on_lb}
C {lab_pin.sym} 3420 530 0 0 {name=l181 lab=sl0_stack}
C {lab_pin.sym} 3420 500 0 0 {name=l182 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3400 700 0 0 {name=M46 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3420 670 0 0 {name=l183 lab=sl0_stack}
C {lab_pin.sym} 3380 700 0 1 {name=l184 lab=lb0}
C {lab_pin.sym} 3420 730 0 0 {name=l185 lab=vss}
C {lab_pin.sym} 3420 700 0 0 {name=l186 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 3800 300 0 0 {name=M47 l=0.13u w=1.2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3820 270 0 0 {name=l187 lab=vdd}
C {lab_pin.sym} 3780 300 0 1 {name=l188 lab=sl0_b}
C {lab_pin.sym} 3820 330 0 0 {name=l189 lab=sl0}
C {lab_pin.sym} 3820 300 0 0 {name=l190 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 3800 500 0 0 {name=M48 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3820 470 0 0 {name=l191 lab=sl0}
C {lab_pin.sym} 3780 500 0 1 {name=l192 lab=sl0_b}
C {lab_pin.sym} 3820 530 0 0 {name=l193 lab=vss}
C {lab_pin.sym} 3820 500 0 0 {name=l194 lab=vss}

C {sg13g2_pr/sg13_lv_pmos.sym} 4000 300 0 0 {name=M49 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4020 270 0 0 {name=l195 lab=vdd}
C {lab_pin.sym} 3980 300 0 1 {name=l196 lab=on_hb}
C {lab_pin.sym} 4020 330 0 0 {name=l197 lab=sh2_b}
C {lab_pin.sym} 4020 300 0 0 {name=l198 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 4200 300 0 0 {name=M50 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4220 270 0 0 {name=l199 lab=vdd}
C {lab_pin.sym} 4180 300 0 1 {name=l200 lab=hb2}
C {lab_pin.sym} 4220 330 0 0 {name=l201 lab=sh2_b}
C {lab_pin.sym} 4220 300 0 0 {name=l202 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 4000 500 0 0 {name=M51 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4020 470 0 0 {name=l203 lab=sh2_b}
C {lab_pin.sym} 3980 500 0 1 {name=l204 lab=on_hb}
C {lab_pin.sym} 4020 530 0 0 {name=l205 lab=sh2_stack}
C {lab_pin.sym} 4020 500 0 0 {name=l206 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 4000 700 0 0 {name=M52 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4020 670 0 0 {name=l207 lab=sh2_stack}
C {lab_pin.sym} 3980 700 0 1 {name=l208 lab=hb2}
C {lab_pin.sym} 4020 730 0 0 {name=l209 lab=vss}
C {lab_pin.sym} 4020 700 0 0 {name=l210 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 4400 300 0 0 {name=M53 l=0.13u w=24u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4420 270 0 0 {name=l211 lab=vdd}
C {lab_pin.sym} 4380 300 0 1 {name=l212 lab=sh2_b}
C {lab_pin.sym} 4420 330 0 0 {name=l213 lab=sh2}
C {lab_pin.sym} 4420 300 0 0 {name=l214 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 4400 500 0 0 {name=M54 l=0.13u w=12u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4420 470 0 0 {name=l215 lab=sh2}
C {lab_pin.sym} 4380 500 0 1 {name=l216 lab=sh2_b}
C {lab_pin.sym} 4420 530 0 0 {name=l217 lab=vss}
C {lab_pin.sym} 4420 500 0 0 {name=l218 lab=vss}

C {sg13g2_pr/sg13_lv_pmos.sym} 4600 300 0 0 {name=M55 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4620 270 0 0 {name=l219 lab=vdd}
C {lab_pin.sym} 4580 300 0 1 {name=l220 lab=on_hb}
C {lab_pin.sym} 4620 330 0 0 {name=l221 lab=sh1_b}
C {lab_pin.sym} 4620 300 0 0 {name=l222 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 4800 300 0 0 {name=M56 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4820 270 0 0 {name=l223 lab=vdd}
C {lab_pin.sym} 4780 300 0 1 {name=l224 lab=hb1}
C {lab_pin.sym} 4820 330 0 0 {name=l225 lab=sh1_b}
C {lab_pin.sym} 4820 300 0 0 {name=l226 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 4600 500 0 0 {name=M57 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4620 470 0 0 {name=l227 lab=sh1_b}
C {lab_pin.sym} 4580 500 0 1 {name=l228 lab=on_hb}
C {lab_pin.sym} 4620 530 0 0 {name=l229 lab=sh1_stack}
C {lab_pin.sym} 4620 500 0 0 {name=l230 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 4600 700 0 0 {name=M58 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4620 670 0 0 {name=l231 lab=sh1_stack}
C {lab_pin.sym} 4580 700 0 1 {name=l232 lab=hb1}
C {lab_pin.sym} 4620 730 0 0 {name=l233 lab=vss}
C {lab_pin.sym} 4620 700 0 0 {name=l234 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 5000 300 0 0 {name=M59 l=0.13u w=12u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 5020 270 0 0 {name=l235 lab=vdd}
C {lab_pin.sym} 4980 300 0 1 {name=l236 lab=sh1_b}
C {lab_pin.sym} 5020 330 0 0 {name=l237 lab=sh1}
C {lab_pin.sym} 5020 300 0 0 {name=l238 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 5000 500 0 0 {name=M60 l=0.13u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5020 470 0 0 {name=l239 lab=sh1}
C {lab_pin.sym} 4980 500 0 1 {name=l240 lab=sh1_b}
C {lab_pin.sym} 5020 530 0 0 {name=l241 lab=vss}
C {lab_pin.sym} 5020 500 0 0 {name=l242 lab=vss}

C {sg13g2_pr/sg13_lv_pmos.sym} 5200 300 0 0 {name=M61 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 5220 270 0 0 {name=l243 lab=vdd}
C {lab_pin.sym} 5180 300 0 1 {name=l244 lab=on_hb}
C {lab_pin.sym} 5220 330 0 0 {name=l245 lab=sh0_b}
C {lab_pin.sym} 5220 300 0 0 {name=l246 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 5400 300 0 0 {name=M62 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 5420 270 0 0 {name=l247 lab=vdd}
C {lab_pin.sym} 5380 300 0 1 {name=l248 lab=hb0}
C {lab_pin.sym} 5420 330 0 0 {name=l249 lab=sh0_b}
C {lab_pin.sym} 5420 300 0 0 {name=l250 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 5200 500 0 0 {name=M63 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5220 470 0 0 {name=l251 lab=sh0_b}
C {lab_pin.sym} 5180 500 0 1 {name=l252 lab=on_hb}
C {lab_pin.sym} 5220 530 0 0 {name=l253 lab=sh0_stack}
C {lab_pin.sym} 5220 500 0 0 {name=l254 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 5200 700 0 0 {name=M64 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5220 670 0 0 {name=l255 lab=sh0_stack}
C {lab_pin.sym} 5180 700 0 1 {name=l256 lab=hb0}
C {lab_pin.sym} 5220 730 0 0 {name=l257 lab=vss}
C {lab_pin.sym} 5220 700 0 0 {name=l258 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 5600 300 0 0 {name=M65 l=0.13u w=6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 5620 270 0 0 {name=l259 lab=vdd}
C {lab_pin.sym} 5580 300 0 1 {name=l260 lab=sh0_b}
C {lab_pin.sym} 5620 330 0 0 {name=l261 lab=sh0}
C {lab_pin.sym} 5620 300 0 0 {name=l262 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 5600 500 0 0 {name=M66 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5620 470 0 0 {name=l263 lab=sh0}
C {lab_pin.sym} 5580 500 0 1 {name=l264 lab=sh0_b}
C {lab_pin.sym} 5620 530 0 0 {name=l265 lab=vss}
C {lab_pin.sym} 5620 500 0 0 {name=l266 lab=vss}

T {tail gate lines, biased whatever en, mode and the bits are, each filtered at the tail gates} -20 1100 0 0 0.3 0.3 {}
T {quiet mirror gates for the tail lines} -20 800 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 0 900 0 0 {name=R2 w=0.5e-6 l=385e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {200 kohm, the mirrors carry the line noise of vbp at a gain near 1.3} 20 900 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 870 0 0 {name=l267 lab=vbp}
C {lab_pin.sym} 0 930 0 0 {name=l268 lab=vbp_line}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 900 0 0 {name=M67 l=4u w=425u ng=50 m=1 model=sg13_lv_pmos spiceprefix=X}
T {20 pF to vdd, corner 40 kHz, so a supply step reaches the gates as it reaches the sources} 160 950 0 0 0.2 0.2 {}
C {lab_pin.sym} 220 870 0 0 {name=l269 lab=vdd}
C {lab_pin.sym} 180 900 0 1 {name=l270 lab=vbp_line}
C {lab_pin.sym} 220 930 0 0 {name=l271 lab=vdd}
C {lab_pin.sym} 220 900 0 0 {name=l272 lab=vdd}
C {sg13g2_pr/rppd.sym} 600 900 0 0 {name=R3 w=0.5e-6 l=385e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {200 kohm, the mirrors carry the line noise of vbp at a gain near 1.3} 620 900 0 0 0.2 0.2 {}
C {lab_pin.sym} 600 870 0 0 {name=l273 lab=vbq}
C {lab_pin.sym} 600 930 0 0 {name=l274 lab=vbq_line}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 900 0 0 {name=M68 l=4u w=425u ng=50 m=1 model=sg13_lv_pmos spiceprefix=X}
T {20 pF to vdd, corner 40 kHz, so a supply step reaches the gates as it reaches the sources} 760 950 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 870 0 0 {name=l275 lab=vdd}
C {lab_pin.sym} 780 900 0 1 {name=l276 lab=vbq_line}
C {lab_pin.sym} 820 930 0 0 {name=l277 lab=vdd}
C {lab_pin.sym} 820 900 0 0 {name=l278 lab=vdd}

C {sg13g2_pr/sg13_lv_pmos.sym} 0 1200 0 0 {name=M69 l=0.5u w=93u ng=20 m=1 model=sg13_lv_pmos spiceprefix=X}
T {116 uA, 58 uA a tail finger at tt, lb currents within 5% of the summed lines} -40 1250 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 1170 0 0 {name=l279 lab=vdd}
C {lab_pin.sym} -20 1200 0 1 {name=l280 lab=vbp_line}
C {lab_pin.sym} 20 1230 0 0 {name=l281 lab=vb_lb_raw}
C {lab_pin.sym} 20 1200 0 0 {name=l282 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1400 0 0 {name=M70 l=0.5u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {two tail fingers} -40 1450 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 1370 0 0 {name=l283 lab=vb_lb_raw}
C {lab_pin.sym} -20 1400 0 1 {name=l284 lab=vb_lb_raw}
C {lab_pin.sym} 20 1430 0 0 {name=l285 lab=vb_lb_replica}
C {lab_pin.sym} 20 1400 0 0 {name=l286 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1600 0 0 {name=M71 l=0.13u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {two switch fingers held on, so the diode sees the drop of the tail switches} -40 1650 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 1570 0 0 {name=l287 lab=vb_lb_replica}
C {lab_pin.sym} -20 1600 0 1 {name=l288 lab=vdd}
C {lab_pin.sym} 20 1630 0 0 {name=l289 lab=vss}
C {lab_pin.sym} 20 1600 0 0 {name=l290 lab=vss}
C {sg13g2_pr/rppd.sym} 300 1300 0 0 {name=R4 w=0.5e-6 l=225e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {117 kohm, 0.6 nV/rtHz of its own at 1 MHz on 115 pF} 320 1300 0 0 0.2 0.2 {}
C {lab_pin.sym} 300 1270 0 0 {name=l291 lab=vb_lb_raw}
C {lab_pin.sym} 300 1330 0 0 {name=l292 lab=vb_lb}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1500 0 0 {name=M72 l=4u w=2500u ng=250 m=1 model=sg13_lv_nmos spiceprefix=X}
T {115 pF, 5 mV of droop when all 127 lb fingers turn on at en; 2 to 4 mV of gate leakage drop in the resistor} 260 1550 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 1470 0 0 {name=l293 lab=vss}
C {lab_pin.sym} 280 1500 0 1 {name=l294 lab=vb_lb}
C {lab_pin.sym} 320 1530 0 0 {name=l295 lab=vss}
C {lab_pin.sym} 320 1500 0 0 {name=l296 lab=vss}

C {sg13g2_pr/sg13_lv_pmos.sym} 800 1200 0 0 {name=M73 l=0.5u w=55u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
T {69 uA at tt} 760 1250 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 1170 0 0 {name=l297 lab=vdd}
C {lab_pin.sym} 780 1200 0 1 {name=l298 lab=vbp_line}
C {lab_pin.sym} 820 1230 0 0 {name=l299 lab=vb_hb_raw}
C {lab_pin.sym} 820 1200 0 0 {name=l300 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1200 0 0 {name=M89 l=0.5u w=2.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {19 uA at tt, gives the base line back part of its trim, so hb 0 holds its swing at fast devices and high supply} 560 1250 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 1170 0 0 {name=l365 lab=vdd}
C {lab_pin.sym} 580 1200 0 1 {name=l366 lab=trim}
C {lab_pin.sym} 620 1230 0 0 {name=l367 lab=vb_hb_raw}
C {lab_pin.sym} 620 1200 0 0 {name=l368 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1400 0 0 {name=M74 l=0.5u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {two tail fingers} 760 1450 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 1370 0 0 {name=l301 lab=vb_hb_raw}
C {lab_pin.sym} 780 1400 0 1 {name=l302 lab=vb_hb_raw}
C {lab_pin.sym} 820 1430 0 0 {name=l303 lab=vb_hb_replica}
C {lab_pin.sym} 820 1400 0 0 {name=l304 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1600 0 0 {name=M75 l=0.13u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {two switch fingers held on, so the diode sees the drop of the tail switches} 760 1650 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 1570 0 0 {name=l305 lab=vb_hb_replica}
C {lab_pin.sym} 780 1600 0 1 {name=l306 lab=vdd}
C {lab_pin.sym} 820 1630 0 0 {name=l307 lab=vss}
C {lab_pin.sym} 820 1600 0 0 {name=l308 lab=vss}
C {sg13g2_pr/rppd.sym} 1100 1300 0 0 {name=R5 w=0.5e-6 l=352e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {183 kohm, 0.6 nV/rtHz of its own at 1 MHz on 92 pF} 1120 1300 0 0 0.2 0.2 {}
C {lab_pin.sym} 1100 1270 0 0 {name=l309 lab=vb_hb_raw}
C {lab_pin.sym} 1100 1330 0 0 {name=l310 lab=vb_hb}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 1500 0 0 {name=M76 l=4u w=2000u ng=200 m=1 model=sg13_lv_nmos spiceprefix=X}
T {92 pF, 3 mV of droop when the 80 base fingers turn on} 1060 1550 0 0 0.2 0.2 {}
C {lab_pin.sym} 1120 1470 0 0 {name=l311 lab=vss}
C {lab_pin.sym} 1080 1500 0 1 {name=l312 lab=vb_hb}
C {lab_pin.sym} 1120 1530 0 0 {name=l313 lab=vss}
C {lab_pin.sym} 1120 1500 0 0 {name=l314 lab=vss}

C {sg13g2_pr/sg13_lv_pmos.sym} 1600 1200 0 0 {name=M77 l=0.5u w=70u ng=14 m=1 model=sg13_lv_pmos spiceprefix=X}
T {64 uA, 32 uA a tail finger at tt, the legs' share of vbq} 1560 1250 0 0 0.2 0.2 {}
C {lab_pin.sym} 1620 1170 0 0 {name=l315 lab=vdd}
C {lab_pin.sym} 1580 1200 0 1 {name=l316 lab=vbq_line}
C {lab_pin.sym} 1620 1230 0 0 {name=l317 lab=vbq_hb_raw}
C {lab_pin.sym} 1620 1200 0 0 {name=l318 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1400 0 0 {name=M78 l=0.5u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {two tail fingers} 1560 1450 0 0 0.2 0.2 {}
C {lab_pin.sym} 1620 1370 0 0 {name=l319 lab=vbq_hb_raw}
C {lab_pin.sym} 1580 1400 0 1 {name=l320 lab=vbq_hb_raw}
C {lab_pin.sym} 1620 1430 0 0 {name=l321 lab=vbq_hb_replica}
C {lab_pin.sym} 1620 1400 0 0 {name=l322 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1600 0 0 {name=M79 l=0.13u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {two switch fingers held on, so the diode sees the drop of the tail switches} 1560 1650 0 0 0.2 0.2 {}
C {lab_pin.sym} 1620 1570 0 0 {name=l323 lab=vbq_hb_replica}
C {lab_pin.sym} 1580 1600 0 1 {name=l324 lab=vdd}
C {lab_pin.sym} 1620 1630 0 0 {name=l325 lab=vss}
C {lab_pin.sym} 1620 1600 0 0 {name=l326 lab=vss}
C {sg13g2_pr/rppd.sym} 1900 1300 0 0 {name=R6 w=0.5e-6 l=352e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {183 kohm, as vb_hb} 1920 1300 0 0 0.2 0.2 {}
C {lab_pin.sym} 1900 1270 0 0 {name=l327 lab=vbq_hb_raw}
C {lab_pin.sym} 1900 1330 0 0 {name=l328 lab=vbq_hb}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 1500 0 0 {name=M80 l=4u w=2000u ng=200 m=1 model=sg13_lv_nmos spiceprefix=X}
T {92 pF, 4 mV of droop when the 105 code fingers turn on at hb 7} 1860 1550 0 0 0.2 0.2 {}
C {lab_pin.sym} 1920 1470 0 0 {name=l329 lab=vss}
C {lab_pin.sym} 1880 1500 0 1 {name=l330 lab=vbq_hb}
C {lab_pin.sym} 1920 1530 0 0 {name=l331 lab=vss}
C {lab_pin.sym} 1920 1500 0 0 {name=l332 lab=vss}

T {buffer and divider lines, switched by en} 2400 1100 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 1200 0 0 {name=M81 l=0.5u w=80u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 1170 0 0 {name=l333 lab=vdd}
C {lab_pin.sym} 2380 1200 0 1 {name=l334 lab=vbp}
C {lab_pin.sym} 2420 1230 0 0 {name=l335 lab=src_buf}
C {lab_pin.sym} 2420 1200 0 0 {name=l336 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 1200 0 0 {name=M82 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2620 1170 0 0 {name=l337 lab=src_buf}
C {lab_pin.sym} 2580 1200 0 1 {name=l338 lab=en_b}
C {lab_pin.sym} 2620 1230 0 0 {name=l339 lab=vb_buf}
C {lab_pin.sym} 2620 1200 0 0 {name=l340 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 1400 0 0 {name=M83 l=0.5u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {buffer line} 2360 1450 0 0 0.2 0.2 {}
C {lab_pin.sym} 2420 1370 0 0 {name=l341 lab=vb_buf}
C {lab_pin.sym} 2380 1400 0 1 {name=l342 lab=vb_buf}
C {lab_pin.sym} 2420 1430 0 0 {name=l343 lab=vss}
C {lab_pin.sym} 2420 1400 0 0 {name=l344 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 1400 0 0 {name=M84 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2620 1370 0 0 {name=l345 lab=vb_buf}
C {lab_pin.sym} 2580 1400 0 1 {name=l346 lab=en_b}
C {lab_pin.sym} 2620 1430 0 0 {name=l347 lab=vss}
C {lab_pin.sym} 2620 1400 0 0 {name=l348 lab=vss}

C {sg13g2_pr/sg13_lv_pmos.sym} 3200 1200 0 0 {name=M85 l=0.5u w=80u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3220 1170 0 0 {name=l349 lab=vdd}
C {lab_pin.sym} 3180 1200 0 1 {name=l350 lab=vbp}
C {lab_pin.sym} 3220 1230 0 0 {name=l351 lab=src_div}
C {lab_pin.sym} 3220 1200 0 0 {name=l352 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 3400 1200 0 0 {name=M86 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3420 1170 0 0 {name=l353 lab=src_div}
C {lab_pin.sym} 3380 1200 0 1 {name=l354 lab=en_b}
C {lab_pin.sym} 3420 1230 0 0 {name=l355 lab=vb_div}
C {lab_pin.sym} 3420 1200 0 0 {name=l356 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 3200 1400 0 0 {name=M87 l=0.5u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {divider line} 3160 1450 0 0 0.2 0.2 {}
C {lab_pin.sym} 3220 1370 0 0 {name=l357 lab=vb_div}
C {lab_pin.sym} 3180 1400 0 1 {name=l358 lab=vb_div}
C {lab_pin.sym} 3220 1430 0 0 {name=l359 lab=vss}
C {lab_pin.sym} 3220 1400 0 0 {name=l360 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3400 1400 0 0 {name=M88 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3420 1370 0 0 {name=l361 lab=vb_div}
C {lab_pin.sym} 3380 1400 0 1 {name=l362 lab=en_b}
C {lab_pin.sym} 3420 1430 0 0 {name=l363 lab=vss}
C {lab_pin.sym} 3420 1400 0 0 {name=l364 lab=vss}

