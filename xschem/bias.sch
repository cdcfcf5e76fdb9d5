v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {reference and gate_bias mirror} -20 -160 0 0 0.3 0.3 {}
T {en and mode decode} -20 200 0 0 0.3 0.3 {}
T {tail gate lines, each with its own diode so that it settles soon after en} -20 880 0 0 0.3 0.3 {}
C {iopin.sym} -600 -200 0 0 {name=p1 lab=vdd}
C {iopin.sym} -600 -160 0 0 {name=p2 lab=vss}
C {iopin.sym} -600 -120 0 0 {name=p3 lab=iref}
C {ipin.sym} -600 -80 0 0 {name=p4 lab=en}
C {ipin.sym} -600 -40 0 0 {name=p5 lab=mode}
C {opin.sym} -500 -200 0 0 {name=p6 lab=vb_lb}
C {opin.sym} -500 -160 0 0 {name=p7 lab=vb_hb}
C {opin.sym} -500 -120 0 0 {name=p8 lab=vb_buf}
C {opin.sym} -500 -80 0 0 {name=p9 lab=vb_div}
C {opin.sym} -500 -40 0 0 {name=p10 lab=vbp}
C {opin.sym} -500 0 0 0 {name=p11 lab=hb_on}
C {ipin.sym} -400 -200 0 0 {name=p12 lab=lb3}
C {ipin.sym} -400 -160 0 0 {name=p13 lab=lb2}
C {ipin.sym} -400 -120 0 0 {name=p14 lab=lb1}
C {ipin.sym} -400 -80 0 0 {name=p15 lab=lb0}
C {ipin.sym} -400 -40 0 0 {name=p16 lab=hb2}
C {ipin.sym} -400 0 0 0 {name=p17 lab=hb1}
C {ipin.sym} -400 40 0 0 {name=p18 lab=hb0}

C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1 l=0.5u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {unit cell of every tail, 50 uA} -40 50 0 0 0.2 0.2 {}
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
C {lab_pin.sym} 420 30 0 0 {name=l9 lab=vbp}
C {lab_pin.sym} 380 0 0 1 {name=l10 lab=vbp}
C {lab_pin.sym} 420 -30 0 0 {name=l11 lab=vdd}
C {lab_pin.sym} 420 0 0 0 {name=l12 lab=vdd}

T {reference trim, subtracts (vdd - vgs)/rppd, so each tail current falls at fast, cold, high supply and rises at slow and hot} 560 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=M66 l=0.5u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {28 uA at tt} 560 50 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 -30 0 0 {name=l400 lab=vdd}
C {lab_pin.sym} 580 0 0 1 {name=l401 lab=trim}
C {lab_pin.sym} 620 30 0 0 {name=l402 lab=trim}
C {lab_pin.sym} 620 0 0 0 {name=l403 lab=vdd}
C {sg13g2_pr/rppd.sym} 800 0 0 0 {name=R1 w=0.5e-6 l=40e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {20.6 kohm, on whatever en is, so that vbp and the lines copied from it sit at the same point with en low} 820 0 0 0 0.2 0.2 {}
C {lab_pin.sym} 800 -30 0 0 {name=l404 lab=trim}
C {lab_pin.sym} 800 30 0 0 {name=l405 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=M68 l=0.5u w=2.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {14 uA into vbp at tt, 0.36 of the 39 uA} 1160 50 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 -30 0 0 {name=l410 lab=vdd}
C {lab_pin.sym} 1180 0 0 1 {name=l411 lab=trim}
C {lab_pin.sym} 1220 30 0 0 {name=l412 lab=vbp}
C {lab_pin.sym} 1220 0 0 0 {name=l413 lab=vdd}

C {sg13g2_pr/sg13_lv_pmos.sym} 0 300 0 0 {name=M4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 330 0 0 {name=l13 lab=en_b}
C {lab_pin.sym} -20 300 0 1 {name=l14 lab=en}
C {lab_pin.sym} 20 270 0 0 {name=l15 lab=vdd}
C {lab_pin.sym} 20 300 0 0 {name=l16 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 500 0 0 {name=M5 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {minimum inverters} -40 550 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 470 0 0 {name=l17 lab=en_b}
C {lab_pin.sym} -20 500 0 1 {name=l18 lab=en}
C {lab_pin.sym} 20 530 0 0 {name=l19 lab=vss}
C {lab_pin.sym} 20 500 0 0 {name=l20 lab=vss}

C {sg13g2_pr/sg13_lv_pmos.sym} 200 300 0 0 {name=M6 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 330 0 0 {name=l21 lab=mode_b}
C {lab_pin.sym} 180 300 0 1 {name=l22 lab=mode}
C {lab_pin.sym} 220 270 0 0 {name=l23 lab=vdd}
C {lab_pin.sym} 220 300 0 0 {name=l24 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 500 0 0 {name=M7 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 470 0 0 {name=l25 lab=mode_b}
C {lab_pin.sym} 180 500 0 1 {name=l26 lab=mode}
C {lab_pin.sym} 220 530 0 0 {name=l27 lab=vss}
C {lab_pin.sym} 220 500 0 0 {name=l28 lab=vss}

C {sg13g2_pr/sg13_lv_pmos.sym} 400 300 0 0 {name=M8 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 330 0 0 {name=l29 lab=hb_on_b}
C {lab_pin.sym} 380 300 0 1 {name=l30 lab=en}
C {lab_pin.sym} 420 270 0 0 {name=l31 lab=vdd}
C {lab_pin.sym} 420 300 0 0 {name=l32 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 300 0 0 {name=M9 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 330 0 0 {name=l33 lab=hb_on_b}
C {lab_pin.sym} 580 300 0 1 {name=l34 lab=mode}
C {lab_pin.sym} 620 270 0 0 {name=l35 lab=vdd}
C {lab_pin.sym} 620 300 0 0 {name=l36 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 500 0 0 {name=M10 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {stacked pair at twice the width} 360 750 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 470 0 0 {name=l37 lab=hb_on_b}
C {lab_pin.sym} 380 500 0 1 {name=l38 lab=en}
C {lab_pin.sym} 420 530 0 0 {name=l39 lab=hb_stack}
C {lab_pin.sym} 420 500 0 0 {name=l40 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 700 0 0 {name=M11 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 670 0 0 {name=l41 lab=hb_stack}
C {lab_pin.sym} 380 700 0 1 {name=l42 lab=mode}
C {lab_pin.sym} 420 730 0 0 {name=l43 lab=vss}
C {lab_pin.sym} 420 700 0 0 {name=l44 lab=vss}

C {sg13g2_pr/sg13_lv_pmos.sym} 800 300 0 0 {name=M12 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 330 0 0 {name=l45 lab=hb_on}
C {lab_pin.sym} 780 300 0 1 {name=l46 lab=hb_on_b}
C {lab_pin.sym} 820 270 0 0 {name=l47 lab=vdd}
C {lab_pin.sym} 820 300 0 0 {name=l48 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 500 0 0 {name=M13 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 470 0 0 {name=l49 lab=hb_on}
C {lab_pin.sym} 780 500 0 1 {name=l50 lab=hb_on_b}
C {lab_pin.sym} 820 530 0 0 {name=l51 lab=vss}
C {lab_pin.sym} 820 500 0 0 {name=l52 lab=vss}

C {sg13g2_pr/sg13_lv_pmos.sym} 1000 300 0 0 {name=M14 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 330 0 0 {name=l53 lab=lb_on_b}
C {lab_pin.sym} 980 300 0 1 {name=l54 lab=en}
C {lab_pin.sym} 1020 270 0 0 {name=l55 lab=vdd}
C {lab_pin.sym} 1020 300 0 0 {name=l56 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 300 0 0 {name=M15 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 330 0 0 {name=l57 lab=lb_on_b}
C {lab_pin.sym} 1180 300 0 1 {name=l58 lab=mode_b}
C {lab_pin.sym} 1220 270 0 0 {name=l59 lab=vdd}
C {lab_pin.sym} 1220 300 0 0 {name=l60 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 500 0 0 {name=M16 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 470 0 0 {name=l61 lab=lb_on_b}
C {lab_pin.sym} 980 500 0 1 {name=l62 lab=en}
C {lab_pin.sym} 1020 530 0 0 {name=l63 lab=lb_stack}
C {lab_pin.sym} 1020 500 0 0 {name=l64 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 700 0 0 {name=M17 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 670 0 0 {name=l65 lab=lb_stack}
C {lab_pin.sym} 980 700 0 1 {name=l66 lab=mode_b}
C {lab_pin.sym} 1020 730 0 0 {name=l67 lab=vss}
C {lab_pin.sym} 1020 700 0 0 {name=l68 lab=vss}


C {sg13g2_pr/sg13_lv_pmos.sym} 0 1000 0 0 {name=M22 l=0.5u w=68u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
T {core_lb line base, 85 uA at lb 0 (1.25 uA/um of the vbp diode)} -40 1050 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 970 0 0 {name=l85 lab=vdd}
C {lab_pin.sym} -20 1000 0 1 {name=l86 lab=vbp}
C {lab_pin.sym} 20 1030 0 0 {name=l87 lab=src_lb}
C {lab_pin.sym} 20 1000 0 0 {name=l88 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1000 0 0 {name=M23 l=0.13u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
T {cuts the line current when off, wide so the legs stay saturated at 1.08 V} 160 1050 0 0 0.2 0.2 {}
C {lab_pin.sym} 220 970 0 0 {name=l89 lab=src_lb}
C {lab_pin.sym} 180 1000 0 1 {name=l90 lab=lb_on_b}
C {lab_pin.sym} 220 1030 0 0 {name=l91 lab=vb_lb}
C {lab_pin.sym} 220 1000 0 0 {name=l92 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1200 0 0 {name=M24 l=0.5u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {core_lb line into a two-unit diode, tail 55 times} -40 1250 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 1170 0 0 {name=l93 lab=vb_lb}
C {lab_pin.sym} -20 1200 0 1 {name=l94 lab=vb_lb}
C {lab_pin.sym} 20 1230 0 0 {name=l95 lab=vss}
C {lab_pin.sym} 20 1200 0 0 {name=l96 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1200 0 0 {name=M25 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {pulls the line to vss when off} 160 1250 0 0 0.2 0.2 {}
C {lab_pin.sym} 220 1170 0 0 {name=l97 lab=vb_lb}
C {lab_pin.sym} 180 1200 0 1 {name=l98 lab=lb_on_b}
C {lab_pin.sym} 220 1230 0 0 {name=l99 lab=vss}
C {lab_pin.sym} 220 1200 0 0 {name=l100 lab=vss}
T {core_hb line base, 34 uA at hb 0 at tt, holds p3 under 0.65 V at hb 0 at every corner} 760 1050 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1000 0 0 {name=M26 l=0.5u w=27u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 970 0 0 {name=l101 lab=vdd}
C {lab_pin.sym} 780 1000 0 1 {name=l102 lab=vbp}
C {lab_pin.sym} 820 1030 0 0 {name=l103 lab=src_hb}
C {lab_pin.sym} 820 1000 0 0 {name=l104 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 1000 0 0 {name=M27 l=0.13u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 970 0 0 {name=l105 lab=src_hb}
C {lab_pin.sym} 980 1000 0 1 {name=l106 lab=hb_on_b}
C {lab_pin.sym} 1020 1030 0 0 {name=l107 lab=vb_hb}
C {lab_pin.sym} 1020 1000 0 0 {name=l108 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1200 0 0 {name=M28 l=0.5u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {core_hb line} 760 1250 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 1170 0 0 {name=l109 lab=vb_hb}
C {lab_pin.sym} 780 1200 0 1 {name=l110 lab=vb_hb}
C {lab_pin.sym} 820 1230 0 0 {name=l111 lab=vss}
C {lab_pin.sym} 820 1200 0 0 {name=l112 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 1200 0 0 {name=M29 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 1170 0 0 {name=l113 lab=vb_hb}
C {lab_pin.sym} 980 1200 0 1 {name=l114 lab=hb_on_b}
C {lab_pin.sym} 1020 1230 0 0 {name=l115 lab=vss}
C {lab_pin.sym} 1020 1200 0 0 {name=l116 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 1000 0 0 {name=M30 l=0.5u w=80u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 970 0 0 {name=l117 lab=vdd}
C {lab_pin.sym} 1580 1000 0 1 {name=l118 lab=vbp}
C {lab_pin.sym} 1620 1030 0 0 {name=l119 lab=src_buf}
C {lab_pin.sym} 1620 1000 0 0 {name=l120 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 1000 0 0 {name=M31 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 970 0 0 {name=l121 lab=src_buf}
C {lab_pin.sym} 1780 1000 0 1 {name=l122 lab=en_b}
C {lab_pin.sym} 1820 1030 0 0 {name=l123 lab=vb_buf}
C {lab_pin.sym} 1820 1000 0 0 {name=l124 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1200 0 0 {name=M32 l=0.5u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {buffer line} 1560 1250 0 0 0.2 0.2 {}
C {lab_pin.sym} 1620 1170 0 0 {name=l125 lab=vb_buf}
C {lab_pin.sym} 1580 1200 0 1 {name=l126 lab=vb_buf}
C {lab_pin.sym} 1620 1230 0 0 {name=l127 lab=vss}
C {lab_pin.sym} 1620 1200 0 0 {name=l128 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 1200 0 0 {name=M33 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 1170 0 0 {name=l129 lab=vb_buf}
C {lab_pin.sym} 1780 1200 0 1 {name=l130 lab=en_b}
C {lab_pin.sym} 1820 1230 0 0 {name=l131 lab=vss}
C {lab_pin.sym} 1820 1200 0 0 {name=l132 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 1000 0 0 {name=M34 l=0.5u w=80u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 970 0 0 {name=l133 lab=vdd}
C {lab_pin.sym} 2380 1000 0 1 {name=l134 lab=vbp}
C {lab_pin.sym} 2420 1030 0 0 {name=l135 lab=src_div}
C {lab_pin.sym} 2420 1000 0 0 {name=l136 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 1000 0 0 {name=M35 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2620 970 0 0 {name=l137 lab=src_div}
C {lab_pin.sym} 2580 1000 0 1 {name=l138 lab=en_b}
C {lab_pin.sym} 2620 1030 0 0 {name=l139 lab=vb_div}
C {lab_pin.sym} 2620 1000 0 0 {name=l140 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 1200 0 0 {name=M36 l=0.5u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {divider line} 2360 1250 0 0 0.2 0.2 {}
C {lab_pin.sym} 2420 1170 0 0 {name=l141 lab=vb_div}
C {lab_pin.sym} 2380 1200 0 1 {name=l142 lab=vb_div}
C {lab_pin.sym} 2420 1230 0 0 {name=l143 lab=vss}
C {lab_pin.sym} 2420 1200 0 0 {name=l144 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 1200 0 0 {name=M37 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2620 1170 0 0 {name=l145 lab=vb_div}
C {lab_pin.sym} 2580 1200 0 1 {name=l146 lab=en_b}
C {lab_pin.sym} 2620 1230 0 0 {name=l147 lab=vss}
C {lab_pin.sym} 2620 1200 0 0 {name=l148 lab=vss}

T {tail legs stepped by the bank bits, so the swing stays near 0.6 to 0.9 V over the codes (R1)} -20 1380 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1500 0 0 {name=M38 l=0.5u w=19.6u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1470 0 0 {name=l149 lab=vdd}
C {lab_pin.sym} -20 1500 0 1 {name=l150 lab=vbp}
C {lab_pin.sym} 20 1530 0 0 {name=l151 lab=leg_lb3}
C {lab_pin.sym} 20 1500 0 0 {name=l152 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1500 0 0 {name=M39 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 1470 0 0 {name=l153 lab=leg_lb3}
C {lab_pin.sym} 180 1500 0 1 {name=l154 lab=lb3_b}
C {lab_pin.sym} 220 1530 0 0 {name=l155 lab=src_lb}
C {lab_pin.sym} 220 1500 0 0 {name=l156 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1800 0 0 {name=M40 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {bit inverter} -40 1850 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 1770 0 0 {name=l157 lab=vdd}
C {lab_pin.sym} -20 1800 0 1 {name=l158 lab=lb3}
C {lab_pin.sym} 20 1830 0 0 {name=l159 lab=lb3_b}
C {lab_pin.sym} 20 1800 0 0 {name=l160 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1800 0 0 {name=M41 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 1770 0 0 {name=l161 lab=lb3_b}
C {lab_pin.sym} 180 1800 0 1 {name=l162 lab=lb3}
C {lab_pin.sym} 220 1830 0 0 {name=l163 lab=vss}
C {lab_pin.sym} 220 1800 0 0 {name=l164 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1500 0 0 {name=M42 l=0.5u w=9.8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 1470 0 0 {name=l165 lab=vdd}
C {lab_pin.sym} 580 1500 0 1 {name=l166 lab=vbp}
C {lab_pin.sym} 620 1530 0 0 {name=l167 lab=leg_lb2}
C {lab_pin.sym} 620 1500 0 0 {name=l168 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1500 0 0 {name=M43 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 1470 0 0 {name=l169 lab=leg_lb2}
C {lab_pin.sym} 780 1500 0 1 {name=l170 lab=lb2_b}
C {lab_pin.sym} 820 1530 0 0 {name=l171 lab=src_lb}
C {lab_pin.sym} 820 1500 0 0 {name=l172 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1800 0 0 {name=M44 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 1770 0 0 {name=l173 lab=vdd}
C {lab_pin.sym} 580 1800 0 1 {name=l174 lab=lb2}
C {lab_pin.sym} 620 1830 0 0 {name=l175 lab=lb2_b}
C {lab_pin.sym} 620 1800 0 0 {name=l176 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1800 0 0 {name=M45 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 1770 0 0 {name=l177 lab=lb2_b}
C {lab_pin.sym} 780 1800 0 1 {name=l178 lab=lb2}
C {lab_pin.sym} 820 1830 0 0 {name=l179 lab=vss}
C {lab_pin.sym} 820 1800 0 0 {name=l180 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1500 0 0 {name=M46 l=0.5u w=4.9u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 1470 0 0 {name=l181 lab=vdd}
C {lab_pin.sym} 1180 1500 0 1 {name=l182 lab=vbp}
C {lab_pin.sym} 1220 1530 0 0 {name=l183 lab=leg_lb1}
C {lab_pin.sym} 1220 1500 0 0 {name=l184 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 1500 0 0 {name=M47 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 1470 0 0 {name=l185 lab=leg_lb1}
C {lab_pin.sym} 1380 1500 0 1 {name=l186 lab=lb1_b}
C {lab_pin.sym} 1420 1530 0 0 {name=l187 lab=src_lb}
C {lab_pin.sym} 1420 1500 0 0 {name=l188 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1800 0 0 {name=M48 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 1770 0 0 {name=l189 lab=vdd}
C {lab_pin.sym} 1180 1800 0 1 {name=l190 lab=lb1}
C {lab_pin.sym} 1220 1830 0 0 {name=l191 lab=lb1_b}
C {lab_pin.sym} 1220 1800 0 0 {name=l192 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 1800 0 0 {name=M49 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 1770 0 0 {name=l193 lab=lb1_b}
C {lab_pin.sym} 1380 1800 0 1 {name=l194 lab=lb1}
C {lab_pin.sym} 1420 1830 0 0 {name=l195 lab=vss}
C {lab_pin.sym} 1420 1800 0 0 {name=l196 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 1500 0 0 {name=M50 l=0.5u w=2.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {3.1 uA a code step, 131 uA at lb 15: core_lb 4.7 to 7.2 mA at tt} 1760 1550 0 0 0.2 0.2 {}
C {lab_pin.sym} 1820 1470 0 0 {name=l197 lab=vdd}
C {lab_pin.sym} 1780 1500 0 1 {name=l198 lab=vbp}
C {lab_pin.sym} 1820 1530 0 0 {name=l199 lab=leg_lb0}
C {lab_pin.sym} 1820 1500 0 0 {name=l200 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 1500 0 0 {name=M51 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 1470 0 0 {name=l201 lab=leg_lb0}
C {lab_pin.sym} 1980 1500 0 1 {name=l202 lab=lb0_b}
C {lab_pin.sym} 2020 1530 0 0 {name=l203 lab=src_lb}
C {lab_pin.sym} 2020 1500 0 0 {name=l204 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 1800 0 0 {name=M52 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 1770 0 0 {name=l205 lab=vdd}
C {lab_pin.sym} 1780 1800 0 1 {name=l206 lab=lb0}
C {lab_pin.sym} 1820 1830 0 0 {name=l207 lab=lb0_b}
C {lab_pin.sym} 1820 1800 0 0 {name=l208 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 1800 0 0 {name=M53 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 1770 0 0 {name=l209 lab=lb0_b}
C {lab_pin.sym} 1980 1800 0 1 {name=l210 lab=lb0}
C {lab_pin.sym} 2020 1830 0 0 {name=l211 lab=vss}
C {lab_pin.sym} 2020 1800 0 0 {name=l212 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 1500 0 0 {name=M54 l=0.5u w=20.6u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 1470 0 0 {name=l213 lab=vdd}
C {lab_pin.sym} 2380 1500 0 1 {name=l214 lab=vbq}
C {lab_pin.sym} 2420 1530 0 0 {name=l215 lab=leg_hb2}
C {lab_pin.sym} 2420 1500 0 0 {name=l216 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 1500 0 0 {name=M55 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2620 1470 0 0 {name=l217 lab=leg_hb2}
C {lab_pin.sym} 2580 1500 0 1 {name=l218 lab=hb2_b}
C {lab_pin.sym} 2620 1530 0 0 {name=l219 lab=src_hb}
C {lab_pin.sym} 2620 1500 0 0 {name=l220 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 1800 0 0 {name=M56 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 1770 0 0 {name=l221 lab=vdd}
C {lab_pin.sym} 2380 1800 0 1 {name=l222 lab=hb2}
C {lab_pin.sym} 2420 1830 0 0 {name=l223 lab=hb2_b}
C {lab_pin.sym} 2420 1800 0 0 {name=l224 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 1800 0 0 {name=M57 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2620 1770 0 0 {name=l225 lab=hb2_b}
C {lab_pin.sym} 2580 1800 0 1 {name=l226 lab=hb2}
C {lab_pin.sym} 2620 1830 0 0 {name=l227 lab=vss}
C {lab_pin.sym} 2620 1800 0 0 {name=l228 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 1500 0 0 {name=M58 l=0.5u w=10.3u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3020 1470 0 0 {name=l229 lab=vdd}
C {lab_pin.sym} 2980 1500 0 1 {name=l230 lab=vbq}
C {lab_pin.sym} 3020 1530 0 0 {name=l231 lab=leg_hb1}
C {lab_pin.sym} 3020 1500 0 0 {name=l232 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 3200 1500 0 0 {name=M59 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3220 1470 0 0 {name=l233 lab=leg_hb1}
C {lab_pin.sym} 3180 1500 0 1 {name=l234 lab=hb1_b}
C {lab_pin.sym} 3220 1530 0 0 {name=l235 lab=src_hb}
C {lab_pin.sym} 3220 1500 0 0 {name=l236 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 1800 0 0 {name=M60 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3020 1770 0 0 {name=l237 lab=vdd}
C {lab_pin.sym} 2980 1800 0 1 {name=l238 lab=hb1}
C {lab_pin.sym} 3020 1830 0 0 {name=l239 lab=hb1_b}
C {lab_pin.sym} 3020 1800 0 0 {name=l240 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 3200 1800 0 0 {name=M61 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3220 1770 0 0 {name=l241 lab=hb1_b}
C {lab_pin.sym} 3180 1800 0 1 {name=l242 lab=hb1}
C {lab_pin.sym} 3220 1830 0 0 {name=l243 lab=vss}
C {lab_pin.sym} 3220 1800 0 0 {name=l244 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 3600 1500 0 0 {name=M62 l=0.5u w=5.1u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
T {6.3 uA a code step at tt, 78 uA at hb 7 at tt, 54 uA at ff_cold, 95 uA at ss_hot} 3560 1550 0 0 0.2 0.2 {}
C {lab_pin.sym} 3620 1470 0 0 {name=l245 lab=vdd}
C {lab_pin.sym} 3580 1500 0 1 {name=l246 lab=vbq}
C {lab_pin.sym} 3620 1530 0 0 {name=l247 lab=leg_hb0}
C {lab_pin.sym} 3620 1500 0 0 {name=l248 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 3800 1500 0 0 {name=M63 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3820 1470 0 0 {name=l249 lab=leg_hb0}
C {lab_pin.sym} 3780 1500 0 1 {name=l250 lab=hb0_b}
C {lab_pin.sym} 3820 1530 0 0 {name=l251 lab=src_hb}
C {lab_pin.sym} 3820 1500 0 0 {name=l252 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 3600 1800 0 0 {name=M64 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3620 1770 0 0 {name=l253 lab=vdd}
C {lab_pin.sym} 3580 1800 0 1 {name=l254 lab=hb0}
C {lab_pin.sym} 3620 1830 0 0 {name=l255 lab=hb0_b}
C {lab_pin.sym} 3620 1800 0 0 {name=l256 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 3800 1800 0 0 {name=M65 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3820 1770 0 0 {name=l257 lab=hb0_b}
C {lab_pin.sym} 3780 1800 0 1 {name=l258 lab=hb0}
C {lab_pin.sym} 3820 1830 0 0 {name=l259 lab=vss}
C {lab_pin.sym} 3820 1800 0 0 {name=l260 lab=vss}
T {hb code legs, from a steeper trim so that the swing at hb 7 holds from ss_hot to ff_cold} 1360 -160 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 0 0 0 {name=M69 l=0.5u w=6.75u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 -30 0 0 {name=l420 lab=vbq}
C {lab_pin.sym} 1380 0 0 1 {name=l421 lab=iref}
C {lab_pin.sym} 1420 30 0 0 {name=l422 lab=vss}
C {lab_pin.sym} 1420 0 0 0 {name=l423 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 0 0 0 {name=M70 l=0.5u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 30 0 0 {name=l424 lab=vbq}
C {lab_pin.sym} 1580 0 0 1 {name=l425 lab=vbq}
C {lab_pin.sym} 1620 -30 0 0 {name=l426 lab=vdd}
C {lab_pin.sym} 1620 0 0 0 {name=l427 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 0 0 0 {name=M71 l=0.5u w=8.75u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 -30 0 0 {name=l428 lab=vdd}
C {lab_pin.sym} 1780 0 0 1 {name=l429 lab=trim}
C {lab_pin.sym} 1820 30 0 0 {name=l430 lab=vbq}
C {lab_pin.sym} 1820 0 0 0 {name=l431 lab=vdd}
