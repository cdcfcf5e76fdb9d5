* dummies, extracted by Magic
.subckt dummies a b g vss
X0 a g b vss sg13_lv_nmos ad=0.95p pd=5.38u as=0 ps=0 w=5u l=1.5u pre_layout=0
X1 a g b vss sg13_lv_nmos ad=1.7p pd=10.68u as=0 ps=0 w=5u l=1.5u pre_layout=0
X2 b g a vss sg13_lv_nmos ad=0.95p pd=5.38u as=0 ps=0 w=5u l=1.5u pre_layout=0
X3 a g b vss sg13_lv_nmos ad=0.95p pd=5.38u as=32p ps=227u w=5u l=1.5u pre_layout=0
X4 vss vss vss vss sg13_lv_nmos ad=0.38p pd=2.38u as=0.2p ps=1.2u w=2u l=0.13u pre_layout=0
X5 vss vss vss vss sg13_lv_nmos ad=0.68p pd=4.68u as=0.1p ps=0.8u w=2u l=0.13u pre_layout=0
.ends dummies
