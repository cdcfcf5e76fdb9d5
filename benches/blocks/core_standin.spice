* stand-in for bank_lb, bank_hb and the varactor, half-circuit ladder values
* ideal parts, for core sizing only until the drawn cells are available
* the ladder is lossless by default, so the tank q is that of ind5 alone
.subckt core_standin p1 p2 p3 p4 vss lb=15 hb=7 cvar=0.68p qbank=1e4 qvar=1e4
.param unit=0.1333p
.param clb={lb*unit + (15-lb)*unit/10}
.param chb={(hb*unit + (7-hb)*unit/10)/0.36}
.param rlb={1/(6.283*3e9*clb*qbank)}
.param rhb={1/(6.283*3e9*chb*qbank)}
.param rvar={1/(6.283*4e9*cvar*qvar)}

* low-band bank, q given at 3 GHz
c_lb_p p1 lb_p {clb}
r_lb_p lb_p vss {rlb}
c_lb_n p2 lb_n {clb}
r_lb_n lb_n vss {rlb}

* high-band bank, q given at 3 GHz
c_hb_p p3 hb_p {chb}
r_hb_p hb_p vss {rhb}
c_hb_n p4 hb_n {chb}
r_hb_n hb_n vss {rhb}

* varactor, q given at 4 GHz
c_var_p p3 var_p {cvar}
r_var_p var_p vss {rvar}
c_var_n p4 var_n {cvar}
r_var_n var_n vss {rvar}

* ports, buffer input and wiring
c_wire_p1 p1 vss 35f
c_wire_p2 p2 vss 35f
c_wire_p3 p3 vss 40f
c_wire_p4 p4 vss 40f
.ends core_standin
