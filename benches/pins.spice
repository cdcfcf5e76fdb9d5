* tidetank with its pins driven as in a transceiver: logic through 1 kohm with
* 50 ps edges, iref 50 uA with 1 Mohm, div_p/div_n loaded by a latch input
.param mode=0 lbcode=8 hbcode=7 vt=0.55 ton=0.1n enable=1
* held=1 has en high already at the operating point, so every bias line starts settled
.param held=0
* logic pins step to the step codes at tstep and back at tback; the defaults lie past every run.
* shift delays both steps, to meet the tank at another phase
.param stepmode=0 steplb=8 stephb=7 tstep=1 tback=2 shift=0
.func bit(code, k) {floor(code/pow(2, k)) - 2*floor(code/pow(2, k+1))}

vvdd vdd 0 {vdd}
iref 0 iref 50u
rref iref 0 1meg

ven en_s 0 pulse({vdd*enable*held} {vdd*enable} {ton} 50p 50p 1 2)
ren en_s en 1k
vmode mode_s 0 pwl(0 {vdd*mode} {tstep+shift} {vdd*mode} {tstep+shift+50p} {vdd*stepmode}
+ {tback+shift} {vdd*stepmode} {tback+shift+50p} {vdd*mode})
rmode mode_s mode 1k
vlb3 lb3_s 0 pwl(0 {vdd*bit(lbcode, 3)} {tstep+shift} {vdd*bit(lbcode, 3)} {tstep+shift+50p} {vdd*bit(steplb, 3)}
+ {tback+shift} {vdd*bit(steplb, 3)} {tback+shift+50p} {vdd*bit(lbcode, 3)})
rlb3 lb3_s lb3 1k
vlb2 lb2_s 0 pwl(0 {vdd*bit(lbcode, 2)} {tstep+shift} {vdd*bit(lbcode, 2)} {tstep+shift+50p} {vdd*bit(steplb, 2)}
+ {tback+shift} {vdd*bit(steplb, 2)} {tback+shift+50p} {vdd*bit(lbcode, 2)})
rlb2 lb2_s lb2 1k
vlb1 lb1_s 0 pwl(0 {vdd*bit(lbcode, 1)} {tstep+shift} {vdd*bit(lbcode, 1)} {tstep+shift+50p} {vdd*bit(steplb, 1)}
+ {tback+shift} {vdd*bit(steplb, 1)} {tback+shift+50p} {vdd*bit(lbcode, 1)})
rlb1 lb1_s lb1 1k
vlb0 lb0_s 0 pwl(0 {vdd*bit(lbcode, 0)} {tstep+shift} {vdd*bit(lbcode, 0)} {tstep+shift+50p} {vdd*bit(steplb, 0)}
+ {tback+shift} {vdd*bit(steplb, 0)} {tback+shift+50p} {vdd*bit(lbcode, 0)})
rlb0 lb0_s lb0 1k
vhb2 hb2_s 0 pwl(0 {vdd*bit(hbcode, 2)} {tstep+shift} {vdd*bit(hbcode, 2)} {tstep+shift+50p} {vdd*bit(stephb, 2)}
+ {tback+shift} {vdd*bit(stephb, 2)} {tback+shift+50p} {vdd*bit(hbcode, 2)})
rhb2 hb2_s hb2 1k
vhb1 hb1_s 0 pwl(0 {vdd*bit(hbcode, 1)} {tstep+shift} {vdd*bit(hbcode, 1)} {tstep+shift+50p} {vdd*bit(stephb, 1)}
+ {tback+shift} {vdd*bit(stephb, 1)} {tback+shift+50p} {vdd*bit(hbcode, 1)})
rhb1 hb1_s hb1 1k
vhb0 hb0_s 0 pwl(0 {vdd*bit(hbcode, 0)} {tstep+shift} {vdd*bit(hbcode, 0)} {tstep+shift+50p} {vdd*bit(stephb, 0)}
+ {tback+shift} {vdd*bit(stephb, 0)} {tback+shift+50p} {vdd*bit(hbcode, 0)})
rhb0 hb0_s hb0 1k
* mirror=1 takes vtune to the other end of its 0.2 to 0.9 V range, so a deck's ends hold over the whole range
.param mirror=0
vvt vtune_s 0 {mirror ? 1.1 - vt : vt}
rvt vtune_s vtune 1k

xdut vdd 0 en mode lb3 lb2 lb1 lb0 hb2 hb1 hb0 vtune iref div_p div_n tidetank

* next stage: a latch held transparent, on its own supply, its tail mirrored from
* its own 100 uA reference through a two-unit diode
vload vdd_load 0 {vdd}
vclock clock_n 0 {vdd-0.4}
iloadref vdd_load load_bias 100u
rloadref vdd_load load_bias 1meg
xloaddiode load_bias load_bias 0 0 sg13_lv_nmos w=10u l=0.5u ng=2 m=1
xload div_p div_n vdd_load clock_n load_p load_n load_bias vdd_load 0 latch

* seeded start-up noise across the outer ports
xkick xdut.p1 xdut.p2 kick

* start current: a bench that judges only the settled tank sets it, so the tank starts near
* its swing from the spiral's current at the operating point instead of from noise
.param start=0
istart_lb xdut.p1 xdut.p2 pwl(0 {start*(1-mode)} 10p 0)
istart_hb xdut.p3 xdut.p4 pwl(0 {start*mode} 10p 0)

* a symmetric divider stays metastable in simulation; start it off balance
.ic v(div_p)={vdd-0.1} v(div_n)={vdd-0.3}
