* buffer_cin: buffer input capacitance at 6.4 GHz
.param vdd=1.2
.include build/netlist/buffer.spice
.include build/netlist/latch.spice
.include spice/div2.spice

vsupply vdd 0 {vdd}
ibuffer vdd vb_buffer dc 50u
rbuffer vdd vb_buffer 1meg
xdiode_buffer vb_buffer vb_buffer 0 0 sg13_lv_nmos w=5u l=0.5u ng=1 m=1
idivider vdd vb_divider dc 50u
rdivider vdd vb_divider 1meg
xdiode_divider vb_divider vb_divider 0 0 sg13_lv_nmos w=5u l=0.5u ng=1 m=1

* differential drive with no source impedance, so the inp current is the half-circuit admittance
vinp inp 0 dc {vdd} ac 1
vinn inn 0 dc {vdd} ac -1

xbuf inp inn ckp ckn vb_buffer vdd 0 buffer
xdiv ckp ckn div_p div_n vb_divider vdd 0 div2

.control
ac lin 1 6.4e9 6.4e9
let admittance = -i(vinp)
let cin_ff = 1e15 * imag(admittance) / (2 * pi * 6.4e9)
let rin_ohm = 1 / real(admittance)
print cin_ff rin_ohm
.endc
