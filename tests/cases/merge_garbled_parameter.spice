* bad, extracted by Magic
.subckt bad d g s vss
X0 d g s vss sg13_lv_nmos ad=0.4p pd=2.4u as=0.4p ps=2.4u w=2u l=0.13u
X1 d g s vss sg13_lv_nmos ad 0.4p pd=2.4u as=0.4p ps=2.4u w=2u l=0.13u
.ends bad
