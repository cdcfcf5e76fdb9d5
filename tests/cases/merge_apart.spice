* apart, extracted by Magic
.subckt apart d s g h vss vdd
X0 d g s vss sg13_lv_nmos ad=0.4p pd=2.4u as=0.4p ps=2.4u w=2u l=0.13u pre_layout=0
X1 d g s vss sg13_lv_nmos ad=0.4p pd=2.4u as=0.4p ps=2.4u w=2u l=0.5u pre_layout=0
X2 d h s vss sg13_lv_nmos ad=0.4p pd=2.4u as=0.4p ps=2.4u w=2u l=0.13u pre_layout=0
X3 d g s vss sg13_lv_nmos ad=0.4p pd=2.4u as=0.4p ps=2.4u w=5u l=0.13u pre_layout=0
X4 d g s vdd sg13_lv_nmos ad=0.4p pd=2.4u as=0.4p ps=2.4u w=2u l=0.13u pre_layout=0
X5 d g s vss sg13_lv_pmos ad=0.4p pd=2.4u as=0.4p ps=2.4u w=2u l=0.13u pre_layout=0
X6 d g s vss sg13_lv_nmos ad=0.4p pd=2.4u as=0.4p ps=2.4u w=2u l=0.13u pre_layout=1
X7 d g s vss sg13_lv_nmos ad=0.4p pd=2.4u as=0.4p ps=2.4u w=2u l=0.13u ng=2 pre_layout=0
C0 d s 1e-15
.ends apart
