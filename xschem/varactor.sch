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
T {10 pF in two devices (the largest MIM is 75 um square), so the gate node holds the bias chain's noise under the tank's own at 1 MHz} -60 60 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=CCP1 model=cap_cmim w=57.75u l=57.75u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 100 0 0 0 {name=CCP2 model=cap_cmim w=57.75u l=57.75u m=1 spiceprefix=X}
C {lab_pin.sym} 100 -30 0 0 {name=lP3 lab=p}
C {lab_pin.sym} 100 30 0 0 {name=lP4 lab=gp}
C {lab_pin.sym} 0 -30 0 0 {name=lP1 lab=p}
C {lab_pin.sym} 0 30 0 0 {name=lP2 lab=gp}
T {0.4 um channel keeps its series resistance within the loss allowance, 50 short fingers, interleaved with the other side so that the channel current returns locally} 160 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 0 {name=MP l=0.4u w=160u ng=50 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -30 0 0 {name=lP5 lab=vtune}
C {lab_pin.sym} 180 0 0 0 {name=lP6 lab=gp}
C {lab_pin.sym} 220 30 0 0 {name=lP7 lab=vtune}
C {lab_pin.sym} 220 0 0 0 {name=lP8 lab=vss}
T {bias chain, 32 x 50 kohm: split so that each segment's own capacitance stays small at the gate} 0 360 0 0 0.2 0.2 {}

C {sg13g2_pr/rppd.sym} 0 300 0 0 {name=RP1 w=0.5e-6 l=95e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 270 0 0 {name=lPr0a lab=gp}
C {lab_pin.sym} 0 330 0 0 {name=lPr0b lab=bp1}
C {sg13g2_pr/rppd.sym} 60 300 0 0 {name=RP2 w=0.5e-6 l=95e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 60 270 0 0 {name=lPr1a lab=bp1}
C {lab_pin.sym} 60 330 0 0 {name=lPr1b lab=bp2}
C {sg13g2_pr/rppd.sym} 120 300 0 0 {name=RP3 w=0.5e-6 l=95e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 120 270 0 0 {name=lPr2a lab=bp2}
C {lab_pin.sym} 120 330 0 0 {name=lPr2b lab=bp3}
C {sg13g2_pr/rppd.sym} 180 300 0 0 {name=RP4 w=0.5e-6 l=95e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 180 270 0 0 {name=lPr3a lab=bp3}
C {lab_pin.sym} 180 330 0 0 {name=lPr3b lab=bp4}
C {sg13g2_pr/rppd.sym} 240 300 0 0 {name=RP5 w=0.5e-6 l=95e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 240 270 0 0 {name=lPr4a lab=bp4}
C {lab_pin.sym} 240 330 0 0 {name=lPr4b lab=bp5}
C {sg13g2_pr/rppd.sym} 300 300 0 0 {name=RP6 w=0.5e-6 l=95e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 270 0 0 {name=lPr5a lab=bp5}
C {lab_pin.sym} 300 330 0 0 {name=lPr5b lab=bp6}
C {sg13g2_pr/rppd.sym} 360 300 0 0 {name=RP7 w=0.5e-6 l=95e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 360 270 0 0 {name=lPr6a lab=bp6}
C {lab_pin.sym} 360 330 0 0 {name=lPr6b lab=bp7}
C {sg13g2_pr/rppd.sym} 420 300 0 0 {name=RP8 w=0.5e-6 l=95e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 420 270 0 0 {name=lPr7a lab=bp7}
C {lab_pin.sym} 420 330 0 0 {name=lPr7b lab=bp8}
C {sg13g2_pr/rppd.sym} 480 300 0 0 {name=RP9 w=0.5e-6 l=95e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 480 270 0 0 {name=lPr8a lab=bp8}
C {lab_pin.sym} 480 330 0 0 {name=lPr8b lab=bp9}
C {sg13g2_pr/rppd.sym} 540 300 0 0 {name=RP10 w=0.5e-6 l=95e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 540 270 0 0 {name=lPr9a lab=bp9}
C {lab_pin.sym} 540 330 0 0 {name=lPr9b lab=bp10}
C {sg13g2_pr/rppd.sym} 600 300 0 0 {name=RP11 w=0.5e-6 l=95e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 270 0 0 {name=lPr10a lab=bp10}
C {lab_pin.sym} 600 330 0 0 {name=lPr10b lab=bp11}
C {sg13g2_pr/rppd.sym} 660 300 0 0 {name=RP12 w=0.5e-6 l=95e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 660 270 0 0 {name=lPr11a lab=bp11}
C {lab_pin.sym} 660 330 0 0 {name=lPr11b lab=bp12}
C {sg13g2_pr/rppd.sym} 720 300 0 0 {name=RP13 w=0.5e-6 l=95e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 720 270 0 0 {name=lPr12a lab=bp12}
C {lab_pin.sym} 720 330 0 0 {name=lPr12b lab=bp13}
C {sg13g2_pr/rppd.sym} 780 300 0 0 {name=RP14 w=0.5e-6 l=95e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 780 270 0 0 {name=lPr13a lab=bp13}
C {lab_pin.sym} 780 330 0 0 {name=lPr13b lab=bp14}
C {sg13g2_pr/rppd.sym} 840 300 0 0 {name=RP15 w=0.5e-6 l=95e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 840 270 0 0 {name=lPr14a lab=bp14}
C {lab_pin.sym} 840 330 0 0 {name=lPr14b lab=bp15}
C {sg13g2_pr/rppd.sym} 900 300 0 0 {name=RP16 w=0.5e-6 l=95e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 270 0 0 {name=lPr15a lab=bp15}
C {lab_pin.sym} 900 330 0 0 {name=lPr15b lab=bp16}
C {sg13g2_pr/rppd.sym} 960 300 0 0 {name=RP17 w=0.5e-6 l=95e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 960 270 0 0 {name=lPr16a lab=bp16}
C {lab_pin.sym} 960 330 0 0 {name=lPr16b lab=bp17}
C {sg13g2_pr/rppd.sym} 1020 300 0 0 {name=RP18 w=0.5e-6 l=95e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1020 270 0 0 {name=lPr17a lab=bp17}
C {lab_pin.sym} 1020 330 0 0 {name=lPr17b lab=bp18}
C {sg13g2_pr/rppd.sym} 1080 300 0 0 {name=RP19 w=0.5e-6 l=95e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1080 270 0 0 {name=lPr18a lab=bp18}
C {lab_pin.sym} 1080 330 0 0 {name=lPr18b lab=bp19}
C {sg13g2_pr/rppd.sym} 1140 300 0 0 {name=RP20 w=0.5e-6 l=95e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1140 270 0 0 {name=lPr19a lab=bp19}
C {lab_pin.sym} 1140 330 0 0 {name=lPr19b lab=bp20}
C {sg13g2_pr/rppd.sym} 1200 300 0 0 {name=RP21 w=0.5e-6 l=95e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 270 0 0 {name=lPr20a lab=bp20}
C {lab_pin.sym} 1200 330 0 0 {name=lPr20b lab=bp21}
C {sg13g2_pr/rppd.sym} 1260 300 0 0 {name=RP22 w=0.5e-6 l=95e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1260 270 0 0 {name=lPr21a lab=bp21}
C {lab_pin.sym} 1260 330 0 0 {name=lPr21b lab=bp22}
C {sg13g2_pr/rppd.sym} 1320 300 0 0 {name=RP23 w=0.5e-6 l=95e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1320 270 0 0 {name=lPr22a lab=bp22}
C {lab_pin.sym} 1320 330 0 0 {name=lPr22b lab=bp23}
C {sg13g2_pr/rppd.sym} 1380 300 0 0 {name=RP24 w=0.5e-6 l=95e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1380 270 0 0 {name=lPr23a lab=bp23}
C {lab_pin.sym} 1380 330 0 0 {name=lPr23b lab=bp24}
C {sg13g2_pr/rppd.sym} 1440 300 0 0 {name=RP25 w=0.5e-6 l=95e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1440 270 0 0 {name=lPr24a lab=bp24}
C {lab_pin.sym} 1440 330 0 0 {name=lPr24b lab=bp25}
C {sg13g2_pr/rppd.sym} 1500 300 0 0 {name=RP26 w=0.5e-6 l=95e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1500 270 0 0 {name=lPr25a lab=bp25}
C {lab_pin.sym} 1500 330 0 0 {name=lPr25b lab=bp26}
C {sg13g2_pr/rppd.sym} 1560 300 0 0 {name=RP27 w=0.5e-6 l=95e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1560 270 0 0 {name=lPr26a lab=bp26}
C {lab_pin.sym} 1560 330 0 0 {name=lPr26b lab=bp27}
C {sg13g2_pr/rppd.sym} 1620 300 0 0 {name=RP28 w=0.5e-6 l=95e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1620 270 0 0 {name=lPr27a lab=bp27}
C {lab_pin.sym} 1620 330 0 0 {name=lPr27b lab=bp28}
C {sg13g2_pr/rppd.sym} 1680 300 0 0 {name=RP29 w=0.5e-6 l=95e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1680 270 0 0 {name=lPr28a lab=bp28}
C {lab_pin.sym} 1680 330 0 0 {name=lPr28b lab=bp29}
C {sg13g2_pr/rppd.sym} 1740 300 0 0 {name=RP30 w=0.5e-6 l=95e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1740 270 0 0 {name=lPr29a lab=bp29}
C {lab_pin.sym} 1740 330 0 0 {name=lPr29b lab=bp30}
C {sg13g2_pr/rppd.sym} 1800 300 0 0 {name=RP31 w=0.5e-6 l=95e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 270 0 0 {name=lPr30a lab=bp30}
C {lab_pin.sym} 1800 330 0 0 {name=lPr30b lab=bp31}
C {sg13g2_pr/rppd.sym} 1860 300 0 0 {name=RP32 w=0.5e-6 l=95e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1860 270 0 0 {name=lPr31a lab=bp31}
C {lab_pin.sym} 1860 330 0 0 {name=lPr31b lab=vref}
T {negative side} 1200 -120 0 0 0.3 0.3 {}
T {sizes as on the positive side} 1160 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 0 0 0 {name=CCN1 model=cap_cmim w=57.75u l=57.75u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1300 0 0 0 {name=CCN2 model=cap_cmim w=57.75u l=57.75u m=1 spiceprefix=X}
C {lab_pin.sym} 1300 -30 0 0 {name=lN3 lab=n}
C {lab_pin.sym} 1300 30 0 0 {name=lN4 lab=gn}
C {lab_pin.sym} 1200 -30 0 0 {name=lN1 lab=n}
C {lab_pin.sym} 1200 30 0 0 {name=lN2 lab=gn}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 0 0 0 {name=MN l=0.4u w=160u ng=50 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 -30 0 0 {name=lN5 lab=vtune}
C {lab_pin.sym} 1380 0 0 0 {name=lN6 lab=gn}
C {lab_pin.sym} 1420 30 0 0 {name=lN7 lab=vtune}
C {lab_pin.sym} 1420 0 0 0 {name=lN8 lab=vss}
C {sg13g2_pr/rppd.sym} 2400 300 0 0 {name=RN1 w=0.5e-6 l=95e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2400 270 0 0 {name=lNr0a lab=gn}
C {lab_pin.sym} 2400 330 0 0 {name=lNr0b lab=bn1}
C {sg13g2_pr/rppd.sym} 2460 300 0 0 {name=RN2 w=0.5e-6 l=95e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2460 270 0 0 {name=lNr1a lab=bn1}
C {lab_pin.sym} 2460 330 0 0 {name=lNr1b lab=bn2}
C {sg13g2_pr/rppd.sym} 2520 300 0 0 {name=RN3 w=0.5e-6 l=95e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2520 270 0 0 {name=lNr2a lab=bn2}
C {lab_pin.sym} 2520 330 0 0 {name=lNr2b lab=bn3}
C {sg13g2_pr/rppd.sym} 2580 300 0 0 {name=RN4 w=0.5e-6 l=95e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2580 270 0 0 {name=lNr3a lab=bn3}
C {lab_pin.sym} 2580 330 0 0 {name=lNr3b lab=bn4}
C {sg13g2_pr/rppd.sym} 2640 300 0 0 {name=RN5 w=0.5e-6 l=95e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2640 270 0 0 {name=lNr4a lab=bn4}
C {lab_pin.sym} 2640 330 0 0 {name=lNr4b lab=bn5}
C {sg13g2_pr/rppd.sym} 2700 300 0 0 {name=RN6 w=0.5e-6 l=95e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2700 270 0 0 {name=lNr5a lab=bn5}
C {lab_pin.sym} 2700 330 0 0 {name=lNr5b lab=bn6}
C {sg13g2_pr/rppd.sym} 2760 300 0 0 {name=RN7 w=0.5e-6 l=95e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2760 270 0 0 {name=lNr6a lab=bn6}
C {lab_pin.sym} 2760 330 0 0 {name=lNr6b lab=bn7}
C {sg13g2_pr/rppd.sym} 2820 300 0 0 {name=RN8 w=0.5e-6 l=95e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2820 270 0 0 {name=lNr7a lab=bn7}
C {lab_pin.sym} 2820 330 0 0 {name=lNr7b lab=bn8}
C {sg13g2_pr/rppd.sym} 2880 300 0 0 {name=RN9 w=0.5e-6 l=95e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2880 270 0 0 {name=lNr8a lab=bn8}
C {lab_pin.sym} 2880 330 0 0 {name=lNr8b lab=bn9}
C {sg13g2_pr/rppd.sym} 2940 300 0 0 {name=RN10 w=0.5e-6 l=95e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2940 270 0 0 {name=lNr9a lab=bn9}
C {lab_pin.sym} 2940 330 0 0 {name=lNr9b lab=bn10}
C {sg13g2_pr/rppd.sym} 3000 300 0 0 {name=RN11 w=0.5e-6 l=95e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3000 270 0 0 {name=lNr10a lab=bn10}
C {lab_pin.sym} 3000 330 0 0 {name=lNr10b lab=bn11}
C {sg13g2_pr/rppd.sym} 3060 300 0 0 {name=RN12 w=0.5e-6 l=95e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3060 270 0 0 {name=lNr11a lab=bn11}
C {lab_pin.sym} 3060 330 0 0 {name=lNr11b lab=bn12}
C {sg13g2_pr/rppd.sym} 3120 300 0 0 {name=RN13 w=0.5e-6 l=95e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3120 270 0 0 {name=lNr12a lab=bn12}
C {lab_pin.sym} 3120 330 0 0 {name=lNr12b lab=bn13}
C {sg13g2_pr/rppd.sym} 3180 300 0 0 {name=RN14 w=0.5e-6 l=95e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3180 270 0 0 {name=lNr13a lab=bn13}
C {lab_pin.sym} 3180 330 0 0 {name=lNr13b lab=bn14}
C {sg13g2_pr/rppd.sym} 3240 300 0 0 {name=RN15 w=0.5e-6 l=95e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3240 270 0 0 {name=lNr14a lab=bn14}
C {lab_pin.sym} 3240 330 0 0 {name=lNr14b lab=bn15}
C {sg13g2_pr/rppd.sym} 3300 300 0 0 {name=RN16 w=0.5e-6 l=95e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3300 270 0 0 {name=lNr15a lab=bn15}
C {lab_pin.sym} 3300 330 0 0 {name=lNr15b lab=bn16}
C {sg13g2_pr/rppd.sym} 3360 300 0 0 {name=RN17 w=0.5e-6 l=95e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3360 270 0 0 {name=lNr16a lab=bn16}
C {lab_pin.sym} 3360 330 0 0 {name=lNr16b lab=bn17}
C {sg13g2_pr/rppd.sym} 3420 300 0 0 {name=RN18 w=0.5e-6 l=95e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3420 270 0 0 {name=lNr17a lab=bn17}
C {lab_pin.sym} 3420 330 0 0 {name=lNr17b lab=bn18}
C {sg13g2_pr/rppd.sym} 3480 300 0 0 {name=RN19 w=0.5e-6 l=95e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3480 270 0 0 {name=lNr18a lab=bn18}
C {lab_pin.sym} 3480 330 0 0 {name=lNr18b lab=bn19}
C {sg13g2_pr/rppd.sym} 3540 300 0 0 {name=RN20 w=0.5e-6 l=95e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3540 270 0 0 {name=lNr19a lab=bn19}
C {lab_pin.sym} 3540 330 0 0 {name=lNr19b lab=bn20}
C {sg13g2_pr/rppd.sym} 3600 300 0 0 {name=RN21 w=0.5e-6 l=95e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3600 270 0 0 {name=lNr20a lab=bn20}
C {lab_pin.sym} 3600 330 0 0 {name=lNr20b lab=bn21}
C {sg13g2_pr/rppd.sym} 3660 300 0 0 {name=RN22 w=0.5e-6 l=95e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3660 270 0 0 {name=lNr21a lab=bn21}
C {lab_pin.sym} 3660 330 0 0 {name=lNr21b lab=bn22}
C {sg13g2_pr/rppd.sym} 3720 300 0 0 {name=RN23 w=0.5e-6 l=95e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3720 270 0 0 {name=lNr22a lab=bn22}
C {lab_pin.sym} 3720 330 0 0 {name=lNr22b lab=bn23}
C {sg13g2_pr/rppd.sym} 3780 300 0 0 {name=RN24 w=0.5e-6 l=95e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3780 270 0 0 {name=lNr23a lab=bn23}
C {lab_pin.sym} 3780 330 0 0 {name=lNr23b lab=bn24}
C {sg13g2_pr/rppd.sym} 3840 300 0 0 {name=RN25 w=0.5e-6 l=95e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3840 270 0 0 {name=lNr24a lab=bn24}
C {lab_pin.sym} 3840 330 0 0 {name=lNr24b lab=bn25}
C {sg13g2_pr/rppd.sym} 3900 300 0 0 {name=RN26 w=0.5e-6 l=95e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3900 270 0 0 {name=lNr25a lab=bn25}
C {lab_pin.sym} 3900 330 0 0 {name=lNr25b lab=bn26}
C {sg13g2_pr/rppd.sym} 3960 300 0 0 {name=RN27 w=0.5e-6 l=95e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3960 270 0 0 {name=lNr26a lab=bn26}
C {lab_pin.sym} 3960 330 0 0 {name=lNr26b lab=bn27}
C {sg13g2_pr/rppd.sym} 4020 300 0 0 {name=RN28 w=0.5e-6 l=95e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 4020 270 0 0 {name=lNr27a lab=bn27}
C {lab_pin.sym} 4020 330 0 0 {name=lNr27b lab=bn28}
C {sg13g2_pr/rppd.sym} 4080 300 0 0 {name=RN29 w=0.5e-6 l=95e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 4080 270 0 0 {name=lNr28a lab=bn28}
C {lab_pin.sym} 4080 330 0 0 {name=lNr28b lab=bn29}
C {sg13g2_pr/rppd.sym} 4140 300 0 0 {name=RN30 w=0.5e-6 l=95e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 4140 270 0 0 {name=lNr29a lab=bn29}
C {lab_pin.sym} 4140 330 0 0 {name=lNr29b lab=bn30}
C {sg13g2_pr/rppd.sym} 4200 300 0 0 {name=RN31 w=0.5e-6 l=95e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 4200 270 0 0 {name=lNr30a lab=bn30}
C {lab_pin.sym} 4200 330 0 0 {name=lNr30b lab=bn31}
C {sg13g2_pr/rppd.sym} 4260 300 0 0 {name=RN32 w=0.5e-6 l=95e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 4260 270 0 0 {name=lNr31a lab=bn31}
C {lab_pin.sym} 4260 330 0 0 {name=lNr31b lab=vref}
