* ind5 quality factor, inductance and tap ratio
.include spice/ind5.spice
.param vdd=1.2

vdd vdd 0 {vdd}

* outer path driven, p3 and p4 open
x_outer p1 p2 outer_p3 outer_p4 vdd 0 ind5
i_outer p2 p1 dc 0 ac 1

* inner path driven, p1 and p2 open
x_inner inner_p1 inner_p2 p3 p4 vdd 0 ind5
i_inner p4 p3 dc 0 ac 1

.control
save v(p1) v(p2) v(outer_p3) v(outer_p4) v(p3) v(p4)
ac lin 621 1e9 7.2e9

let z_outer = v(p1) - v(p2)
let z_inner = v(p3) - v(p4)
let q_outer = imag(z_outer) / real(z_outer)
let q_inner = imag(z_inner) / real(z_inner)
let l_outer = imag(z_outer) / (2 * pi * frequency)
let l_inner = imag(z_inner) / (2 * pi * frequency)
let tap = mag(v(outer_p3) - v(outer_p4)) / mag(z_outer)

* 10 MHz steps from 1 GHz: points 190 to 400 span 2.9 to 5.0 GHz, 320 to 620 span 4.2 to 7.2 GHz
let q_outer_min = vecmin(real(q_outer[190,400]))
let q_outer_max = vecmax(real(q_outer[190,400]))
let q_inner_min = vecmin(real(q_inner[320,620]))
let q_inner_max = vecmax(real(q_inner[320,620]))

* first point of the sweep is 1 GHz
let l_outer_nh = real(l_outer[0]) * 1e9
let l_inner_nh = real(l_inner[0]) * 1e9
let n_tap = real(tap[0])

print q_outer_min q_outer_max q_inner_min q_inner_max
print l_outer_nh l_inner_nh n_tap
.endc
