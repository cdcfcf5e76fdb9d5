* small-signal frequency of every code at the vtune ends and the overlap of adjacent codes
.include spice/tidetank.spice
.param vdd=1.2

* the whole IP at its operating point with en high; bits and mode from sources
vvdd vdd 0 {vdd}
iref 0 iref 50u
rref iref 0 1meg
vmode mode 0 0
vlb3 lb3 0 0
vlb2 lb2 0 0
vlb1 lb1 0 0
vlb0 lb0 0 0
vhb2 hb2 0 {vdd}
vhb1 hb1 0 {vdd}
vhb0 hb0 0 {vdd}
vtune vtune 0 0.2
xdut vdd 0 vdd mode lb3 lb2 lb1 lb0 hb2 hb1 hb0 vtune iref div_p div_n tidetank

* resonance of the tank with its cores at their operating point: the zero of the
* reactance seen by a differential current at the active core's ports
iprobe_lb xdut.p2 xdut.p1 dc 0 ac 0
iprobe_hb xdut.p4 xdut.p3 dc 0 ac 0

.control
op
set supply = "$&v(vdd)"

* mode 0: lb 15 down to 0 with hb 7; mode 1: hb 7 down to 0 with lb 0. Codes run
* from the lowest frequency up, so each pair's overlap is the top (0.9 V) of the
* code before less the bottom (0.2 V) of this one.
foreach mode 0 1
  if $mode = 0
    alter iprobe_lb ac = 1
    alter iprobe_hb ac = 0
    set bits = ( 3 2 1 0 )
    set prefix = lb
    set codes = ( 15 14 13 12 11 10 9 8 7 6 5 4 3 2 1 0 )
  else
    alter iprobe_lb ac = 0
    alter iprobe_hb ac = 1
    alter vmode dc = $supply
    foreach bit 3 2 1 0
      alter vlb$bit dc = 0
    end
    set bits = ( 2 1 0 )
    set prefix = hb
    set codes = ( 7 6 5 4 3 2 1 0 )
  end
  set worst = 1e6
  set previous = -1
  foreach code $codes
    foreach bit $bits
      let level = floor($code / 2^$bit) - 2 * floor($code / 2^($bit + 1))
      let volts = level * $supply
      alter v{$prefix}$bit dc = $&volts
    end
    foreach mv 200 900
      let tune = $mv / 1000
      alter vtune dc = $&tune
      if $mode = 0
        ac lin 1501 2.5e9 5.5e9
        let reactance = imag(v(xdut.p1) - v(xdut.p2))
      else
        ac lin 1501 3.5e9 7.5e9
        let reactance = imag(v(xdut.p3) - v(xdut.p4))
      end
      meas ac f_code when reactance=0 fall=1
      let mhz = f_code / 1e6
      echo "f_{$prefix}{$code}_{$mv} = $&mhz"
      if $mv = 200
        set low = "$&mhz"
      else
        set high = "$&mhz"
      end
    end
    if $previous > 0
      let gap = $previous - $low
      echo "overlap_{$prefix}{$code} = $&gap"
      if gap < $worst
        set worst = "$&gap"
      end
    end
    set previous = "$high"
  end
  echo "code_overlap_{$prefix}_mhz = $worst"
end
.endc
