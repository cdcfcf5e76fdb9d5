* pair, extracted by Magic
.subckt pair d s g vb vss
X0 d g s vss sg13_lv_nmos ad=0.4p pd=2.4u as=0.6p ps=4.6u w=2u l=0.13u pre_layout=0
X1 s g d vss sg13_lv_nmos ad=0.5p pd=3u as=0.3p ps=1.8u w=2u l=0.13u pre_layout=0
X2 d vb s vss sg13_lv_nmos ad=0.4p pd=2.4u as=0.4p ps=2.4u w=2u l=0.13u pre_layout=0
X3 d g vss vss sg13_lv_nmos ad=0.4p pd=2.4u as=0.4p ps=2.4u w=2u l=0.13u pre_layout=0
X4 d g s vss sg13_lv_nmos ad=0.4p pd=2.4u
+ as=0.4p ps=2.4u w=2u l=0.13u pre_layout=0
X5 d s sn cap_cmim l=10u w=10u
* wiring
C0 d s 1.5e-15
C1 g vss 2.25e-16
Rfloat0 floating 0 1e15
.ends pair
