* equivalent noise current of the tank across the outer ports, both tails off
.include spice/tidetank.spice
.param vdd=1.2

vvdd vdd 0 {vdd}
iref 0 iref 50u
rref iref 0 1meg
xdut vdd 0 0 0 vdd 0 0 0 vdd vdd vdd vtune iref div_p div_n tidetank
vvt vtune 0 0.55
iin xdut.p1 xdut.p2 dc 0 ac 1

.control
noise v(xdut.p1, xdut.p2) iin lin 1 3.7e9 3.7e9
setplot noise1
let kick_density = inoise_spectrum
print kick_density
.endc
