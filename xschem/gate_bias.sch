v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {class-C gate bias, replica source at the tail voltage} -20 -160 0 0 0.3 0.3 {}
T {mid-rail and varactor references} 780 -160 0 0 0.3 0.3 {}
T {tail and bias decoupling} -20 680 0 0 0.3 0.3 {}
C {iopin.sym} -600 -200 0 0 {name=p1 lab=vdd}
C {iopin.sym} -600 -160 0 0 {name=p2 lab=vss}
C {ipin.sym} -600 -120 0 0 {name=p3 lab=vbp}
C {ipin.sym} -600 -80 0 0 {name=p4 lab=hb_on}
C {opin.sym} -500 -200 0 0 {name=p5 lab=vg_lb}
C {opin.sym} -500 -160 0 0 {name=p6 lab=vg_hb}
C {iopin.sym} -500 -120 0 0 {name=p7 lab=tail_lb}
C {iopin.sym} -500 -80 0 0 {name=p8 lab=tail_hb}
C {opin.sym} -500 -40 0 0 {name=p9 lab=vmid}
C {opin.sym} -500 0 0 0 {name=p10 lab=vvar}

C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M1 l=1u w=27.5u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
T {21.5 uA from the quiet vbp, 1 um long for a quarter of the flicker noise of a 0.5 um leg} -40 50 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 30 0 0 {name=l1 lab=vg_lb}
C {lab_pin.sym} -20 0 0 1 {name=l2 lab=vbp_quiet}
C {lab_pin.sym} 20 -30 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 0 0 0 {name=M2 l=0.5u w=2.9u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {3.6 uA in mode 0 only, so vg_lb drops about 70 mV in mode 1 to the centre of the off core's stress window} 160 50 0 0 0.2 0.2 {}
C {lab_pin.sym} 220 30 0 0 {name=l5 lab=leg}
C {lab_pin.sym} 180 0 0 1 {name=l6 lab=vbp_quiet}
C {lab_pin.sym} 220 -30 0 0 {name=l7 lab=vdd}
C {lab_pin.sym} 220 0 0 0 {name=l8 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 0 0 0 {name=M3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 30 0 0 {name=l9 lab=vg_lb}
C {lab_pin.sym} 380 0 0 1 {name=l10 lab=hb_on}
C {lab_pin.sym} 420 -30 0 0 {name=l11 lab=leg}
C {lab_pin.sym} 420 0 0 0 {name=l12 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=M4 l=1u w=32u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
T {25 uA, long as M1} 560 50 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 30 0 0 {name=l13 lab=vg_hb}
C {lab_pin.sym} 580 0 0 1 {name=l14 lab=vbp_quiet}
C {lab_pin.sym} 620 -30 0 0 {name=l15 lab=vdd}
C {lab_pin.sym} 620 0 0 0 {name=l16 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 0 0 0 {name=M5 l=0.5u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
T {20 uA} 760 50 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 30 0 0 {name=l17 lab=vvar_set}
C {lab_pin.sym} 780 0 0 1 {name=l18 lab=vbp_quiet}
C {lab_pin.sym} 820 -30 0 0 {name=l19 lab=vdd}
C {lab_pin.sym} 820 0 0 0 {name=l20 lab=vdd}

C {sg13g2_pr/sg13_lv_nmos.sym} 0 300 0 0 {name=M6 l=0.13u w=0.92u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {core_lb pair density at 25 uA} -40 350 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 270 0 0 {name=l21 lab=vg_lb}
C {lab_pin.sym} -20 300 0 1 {name=l22 lab=vg_lb}
C {lab_pin.sym} 20 330 0 0 {name=l23 lab=rep_lb}
C {lab_pin.sym} 20 300 0 0 {name=l24 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 300 0 0 {name=M7 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {core_hb pair density at 25 uA} 560 350 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 270 0 0 {name=l25 lab=vg_hb}
C {lab_pin.sym} 580 300 0 1 {name=l26 lab=vg_hb}
C {lab_pin.sym} 620 330 0 0 {name=l27 lab=rep_hb}
C {lab_pin.sym} 620 300 0 0 {name=l28 lab=vss}

C {sg13g2_pr/rppd.sym} 20 500 0 0 {name=R1 w=0.5e-6 l=31e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {sets the start-up tail voltage} 40 500 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 470 0 0 {name=l29 lab=rep_lb}
C {lab_pin.sym} 20 530 0 0 {name=l30 lab=vss}
C {sg13g2_pr/rppd.sym} 620 500 0 0 {name=R2 w=0.5e-6 l=31e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 620 470 0 0 {name=l31 lab=rep_hb}
C {lab_pin.sym} 620 530 0 0 {name=l32 lab=vss}
C {sg13g2_pr/rppd.sym} 820 500 0 0 {name=R3 w=0.5e-6 l=92e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {0.9 V at 20 uA, change l to move vvar} 840 500 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 470 0 0 {name=l33 lab=vvar_set}
C {lab_pin.sym} 820 530 0 0 {name=l34 lab=vss}
C {sg13g2_pr/rppd.sym} 1000 300 0 0 {name=R4 w=0.5e-6 l=38e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 270 0 0 {name=l35 lab=vdd}
C {lab_pin.sym} 1000 330 0 0 {name=l36 lab=vmid_set}
C {sg13g2_pr/rppd.sym} 1000 500 0 0 {name=R5 w=0.5e-6 l=38e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {30 uA divider} 1020 500 0 0 0.2 0.2 {}
C {lab_pin.sym} 1000 470 0 0 {name=l37 lab=vmid_set}
C {lab_pin.sym} 1000 530 0 0 {name=l38 lab=vss}

C {sg13g2_pr/cap_cmim.sym} 0 800 0 0 {name=C1 model=cap_cmim w=45u l=45u m=1 spiceprefix=X}
T {3 pF each, holds the tail over a cycle} -40 850 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 770 0 0 {name=l47 lab=tail_lb}
C {lab_pin.sym} 0 830 0 0 {name=l48 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 100 800 0 0 {name=C2 model=cap_cmim w=45u l=45u m=1 spiceprefix=X}
C {lab_pin.sym} 100 770 0 0 {name=l49 lab=tail_lb}
C {lab_pin.sym} 100 830 0 0 {name=l50 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 300 800 0 0 {name=C3 model=cap_cmim w=45u l=45u m=1 spiceprefix=X}
C {lab_pin.sym} 300 770 0 0 {name=l51 lab=tail_hb}
C {lab_pin.sym} 300 830 0 0 {name=l52 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 400 800 0 0 {name=C4 model=cap_cmim w=45u l=45u m=1 spiceprefix=X}
C {lab_pin.sym} 400 770 0 0 {name=l53 lab=tail_hb}
C {lab_pin.sym} 400 830 0 0 {name=l54 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 600 800 0 0 {name=C5 model=cap_cmim w=20u l=20u m=1 spiceprefix=X}
T {0.6 pF} 560 850 0 0 0.2 0.2 {}
C {lab_pin.sym} 600 770 0 0 {name=l55 lab=vg_lb}
C {lab_pin.sym} 600 830 0 0 {name=l56 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 700 800 0 0 {name=C6 model=cap_cmim w=20u l=20u m=1 spiceprefix=X}
C {lab_pin.sym} 700 770 0 0 {name=l57 lab=vg_hb}
C {lab_pin.sym} 700 830 0 0 {name=l58 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 800 800 0 0 {name=C7 model=cap_cmim w=20u l=20u m=1 spiceprefix=X}
C {lab_pin.sym} 800 770 0 0 {name=l59 lab=vvar_set}
C {lab_pin.sym} 800 830 0 0 {name=l60 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 900 800 0 0 {name=C8 model=cap_cmim w=20u l=20u m=1 spiceprefix=X}
C {lab_pin.sym} 900 770 0 0 {name=l61 lab=vmid_set}
C {lab_pin.sym} 900 830 0 0 {name=l62 lab=vss}

T {quiet copy of vbp for the gate and varactor lines: vbp carries the reference mirror's noise and the legs' gain of about 5 onto every line, and nothing moves it during a run} 1200 -160 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 1300 0 0 0 {name=R6 w=0.5e-6 l=385e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {200 kohm} 1320 0 0 0 0.2 0.2 {}
C {lab_pin.sym} 1300 -30 0 0 {name=l70 lab=vbp}
C {lab_pin.sym} 1300 30 0 0 {name=l71 lab=vbp_quiet}
C {sg13g2_pr/cap_cmim.sym} 1500 0 0 0 {name=C9 model=cap_cmim w=57.75u l=57.75u m=1 spiceprefix=X}
T {4 x 5 pF to vdd, corner 40 kHz, so supply steps reach the pmos gates as they reach their sources} 1460 50 0 0 0.2 0.2 {}
C {lab_pin.sym} 1500 -30 0 0 {name=l72 lab=vdd}
C {lab_pin.sym} 1500 30 0 0 {name=l73 lab=vbp_quiet}
C {sg13g2_pr/cap_cmim.sym} 1600 0 0 0 {name=C10 model=cap_cmim w=57.75u l=57.75u m=1 spiceprefix=X}
C {lab_pin.sym} 1600 -30 0 0 {name=l74 lab=vdd}
C {lab_pin.sym} 1600 30 0 0 {name=l75 lab=vbp_quiet}
C {sg13g2_pr/cap_cmim.sym} 1700 0 0 0 {name=C11 model=cap_cmim w=57.75u l=57.75u m=1 spiceprefix=X}
C {lab_pin.sym} 1700 -30 0 0 {name=l76 lab=vdd}
C {lab_pin.sym} 1700 30 0 0 {name=l77 lab=vbp_quiet}
C {sg13g2_pr/cap_cmim.sym} 1800 0 0 0 {name=C12 model=cap_cmim w=57.75u l=57.75u m=1 spiceprefix=X}
C {lab_pin.sym} 1800 -30 0 0 {name=l78 lab=vdd}
C {lab_pin.sym} 1800 30 0 0 {name=l79 lab=vbp_quiet}

T {vvar filter, corner 300 kHz: vvar carries no current, and nothing moves it during a run} 1200 300 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 1300 500 0 0 {name=R7 w=0.5e-6 l=96e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {50 kohm} 1320 500 0 0 0.2 0.2 {}
C {lab_pin.sym} 1300 470 0 0 {name=l80 lab=vvar_set}
C {lab_pin.sym} 1300 530 0 0 {name=l81 lab=vvar}
C {sg13g2_pr/cap_cmim.sym} 1500 500 0 0 {name=C13 model=cap_cmim w=57.75u l=57.75u m=1 spiceprefix=X}
T {2 x 5 pF} 1460 550 0 0 0.2 0.2 {}
C {lab_pin.sym} 1500 470 0 0 {name=l82 lab=vvar}
C {lab_pin.sym} 1500 530 0 0 {name=l83 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1600 500 0 0 {name=C14 model=cap_cmim w=57.75u l=57.75u m=1 spiceprefix=X}
C {lab_pin.sym} 1600 470 0 0 {name=l84 lab=vvar}
C {lab_pin.sym} 1600 530 0 0 {name=l85 lab=vss}

T {vmid filter, as the vvar one: the banks draw only leakage, and the 10 pF also feeds a code step's charge} 1200 700 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 1300 900 0 0 {name=R8 w=0.5e-6 l=96e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1300 870 0 0 {name=l86 lab=vmid_set}
C {lab_pin.sym} 1300 930 0 0 {name=l87 lab=vmid}
C {sg13g2_pr/cap_cmim.sym} 1500 900 0 0 {name=C15 model=cap_cmim w=57.75u l=57.75u m=1 spiceprefix=X}
C {lab_pin.sym} 1500 870 0 0 {name=l88 lab=vmid}
C {lab_pin.sym} 1500 930 0 0 {name=l89 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1600 900 0 0 {name=C16 model=cap_cmim w=57.75u l=57.75u m=1 spiceprefix=X}
C {lab_pin.sym} 1600 870 0 0 {name=l90 lab=vmid}
C {lab_pin.sym} 1600 930 0 0 {name=l91 lab=vss}

T {replica source of vg_hb held at 1 MHz: only vbp sets it, so nothing moves it during a run} 1200 1100 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 1300 1300 0 0 {name=C17 model=cap_cmim w=57.75u l=57.75u m=1 spiceprefix=X}
T {2 x 5 pF, 160 ns with R2} 1260 1350 0 0 0.2 0.2 {}
C {lab_pin.sym} 1300 1270 0 0 {name=l92 lab=rep_hb}
C {lab_pin.sym} 1300 1330 0 0 {name=l93 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1400 1300 0 0 {name=C18 model=cap_cmim w=57.75u l=57.75u m=1 spiceprefix=X}
C {lab_pin.sym} 1400 1270 0 0 {name=l94 lab=rep_hb}
C {lab_pin.sym} 1400 1330 0 0 {name=l95 lab=vss}
