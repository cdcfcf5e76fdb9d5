* varactor small-signal capacitance against vtune
.include build/netlist/varactor.spice
.param vdd=1.2

* reference picked for the varactor window
vref vref 0 1.0
vtune vtune 0 0.2
x_var p n vtune vref 0 varactor
i_drive n p dc 0 ac 1

.control
save v(p) v(n)
let omega = 2 * pi * 5e9

* half-circuit capacitance at 5 GHz, twice the differential value
foreach mv 200 300 400 500 600 700 800 900
  let tune = $mv / 1000
  alter vtune dc = $&tune
  ac lin 1 5e9 5e9
  let y_half = 2 / (v(p) - v(n))
  let c_half = imag(y_half) / omega * 1e15
  let q_half = imag(y_half) / real(y_half)
  echo c_var_ff_at_mv$mv = $&c_half
  echo q_var_at_mv$mv = $&q_half
  if $mv = 200
    set c_high = "$&c_half"
  end
  if $mv = 900
    set c_low = "$&c_half"
  end
end

let c_var_max_ff = $c_high
let c_var_min_ff = $c_low
let c_var_range_ff = c_var_max_ff - c_var_min_ff
print c_var_max_ff c_var_min_ff c_var_range_ff
.endc
