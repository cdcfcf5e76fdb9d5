* varactor capacitance and loss at 4.4 and 6.4 GHz, quasi-static against non-quasi-static
.include build/netlist/varactor.spice
.include build/netlist/bias.spice
.include build/netlist/gate_bias.spice
.param vdd=1.2

* gate resistance that layout/varactor.tcl prints for its drawing, each side
.param gate_ohm=0.83
.csparam gate_ohm={gate_ohm}

* vvar from its own reference in mode 1, en high
vvdd vdd 0 {vdd}
iref 0 iref 50u
rref iref 0 1meg
xbias vdd 0 iref vdd vdd vb_lb vb_hb vbq_hb vb_buf vb_div vbp on_lb sl3 sl2 sl1 sl0 on_hb sh2 sh1 sh0
+ vdd vdd vdd vdd vdd vdd vdd bias
xgate vdd 0 vbp on_hb vg_lb vg_hb tail_lb tail_hb vmid vvar gate_bias
rtail_lb tail_lb 0 1g
rtail_hb tail_hb 0 1g
vtune vtune 0 0.2

* the cell as netlisted, quasi-static
x_var p n vtune vvar 0 varactor
i_drive n p dc 0 ac 1

* The same sizes with the kit's non-quasi-static channel (rfmode=1). Its fixed gate
* terms (rgo, rshg) belong to the kit's RF cell, so they are zeroed below and the
* drawing's own gate resistance goes in series instead. The bias chain is one
* segment and the rest of its resistance, which is all that the gate sees at 4 GHz.
.subckt varactor_ref p n vtune vref vss rf=0 rg=1m
xcp1 p gp cap_cmim w=57.75u l=57.75u m=1
xcp2 p gp cap_cmim w=57.75u l=57.75u m=1
rgp gp gpi {rg}
xmp vtune gpi vtune vss sg13_lv_nmos w=160u l=0.4u ng=50 rfmode={rf}
xrp gp bp vss rppd w=0.5e-6 l=95e-6 m=1 b=0
rbp bp vref 1.54meg
xcn1 n gn cap_cmim w=57.75u l=57.75u m=1
xcn2 n gn cap_cmim w=57.75u l=57.75u m=1
rgn gn gni {rg}
xmn vtune gni vtune vss sg13_lv_nmos w=160u l=0.4u ng=50 rfmode={rf}
xrn gn bn vss rppd w=0.5e-6 l=95e-6 m=1 b=0
rbn bn vref 1.54meg
.ends

* the ports sit at vdd through the spiral; 1 Gohm gives them that dc point alone
rdc_p p vdd 1g
rdc_n n vdd 1g
rdc_p_qs p_qs vdd 1g
rdc_n_qs n_qs vdd 1g
rdc_p_nqs p_nqs vdd 1g
rdc_n_nqs n_nqs vdd 1g

x_qs p_qs n_qs vtune vvar 0 varactor_ref rf=0
i_qs n_qs p_qs dc 0 ac 1
x_nqs p_nqs n_nqs vtune vvar 0 varactor_ref rf=1 rg={gate_ohm}
i_nqs n_nqs p_nqs dc 0 ac 1

.control
altermod x_nqs.xmp:sg13g2_lv_nmos_psp_rf rgo=0 rshg=0
altermod x_nqs.xmn:sg13g2_lv_nmos_psp_rf rgo=0 rshg=0
op
echo "vvar = $&v(vvar)"

* half-circuit admittance at each port: c in fF, g in mS, tagged by vtune in mV
* and frequency in tenths of a GHz
foreach mv 200 550 900
  let tune = $mv / 1000
  alter vtune dc = $&tune
  foreach tenths 44 64
    let hz = $tenths * 1e8
    ac lin 1 $&hz $&hz
    let omega = 2 * pi * frequency
    let y_cell = 2 / (v(p) - v(n))
    let y_qs = 2 / (v(p_qs) - v(n_qs))
    let y_nqs = 2 / (v(p_nqs) - v(n_nqs))
    let c_cell = imag(y_cell) / omega * 1e15
    let g_cell = real(y_cell) * 1e3
    let c_qs = imag(y_qs) / omega * 1e15
    let g_qs = real(y_qs) * 1e3
    let c_nqs = imag(y_nqs) / omega * 1e15
    let g_nqs = real(y_nqs) * 1e3
    set tag = mv{$mv}_{$tenths}
    echo "c_var_ff_$tag = $&c_cell"
    echo "g_var_ms_$tag = $&g_cell"
    echo "c_qs_ff_$tag = $&c_qs"
    echo "g_qs_ms_$tag = $&g_qs"
    echo "c_nqs_ff_$tag = $&c_nqs"
    echo "g_nqs_ms_$tag = $&g_nqs"
  end
end

* the tuning curve at 5 GHz for the model, with the range at the vtune ends
foreach mv 200 300 400 500 600 700 800 900
  let tune = $mv / 1000
  alter vtune dc = $&tune
  ac lin 1 5e9 5e9
  let c_half = imag(2 / (v(p) - v(n))) / (2 * pi * 5e9) * 1e15
  echo "c_var_ff_at_mv$mv = $&c_half"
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
echo "c_var_max_ff = $&c_var_max_ff"
echo "c_var_min_ff = $&c_var_min_ff"
echo "c_var_range_ff = $&c_var_range_ff"
echo "var_gate_ohm = $&gate_ohm"
.endc
