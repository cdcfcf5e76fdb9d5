source [file dirname [info script]]/draw.tcl

set var_w 50
set var_l 1.5
set var_ng 10
set cap_w 36.5
set cap_l 36.5
set res_w 0.5
set res_l 20

cellname create varactor
load varactor

set finger [expr {$var_w / $var_ng}]
set half [expr {$var_ng * ($var_l + 0.38) / 2.0}]
set gate_y [expr {$finger / 2.0 + 0.22}]
set ring [expr {$half + 0.6}]
set plate [expr {$cap_w / 2.0 + 0.6}]
set mos_x [expr {$ring + 3.0}]
set cap_x [expr {$plate + 0.65}]
set cap_y [expr {$gate_y + 3.0 + $cap_l / 2.0 + 0.6}]
set res_x 2.0
set res_top [expr {$gate_y - 0.2}]
set res_y [expr {$res_top - $res_l / 2.0 - 0.24}]
set tap_y [expr {-$finger / 2.0 - 1.2}]

# halves mirrored about x = 0: positive side on the left
foreach side {-1 1} {
    set xm [expr {$side * $mos_x}]
    set xc [expr {$side * $cap_x}]
    set xr [expr {$side * $res_x}]
    set outer [expr {$xm + $side * $ring}]
    set inner [expr {$xm - $side * $ring}]

    # varactor device, source and drain both on vtune
    device sg13_lv_nmos $xm 0 w $finger l $var_l nf $var_ng guard 0 conn_gates 1 viagate 0
    for {set i 0} {$i <= $var_ng} {incr i} {
        set x [expr {$xm + ($i - $var_ng / 2.0) * ($var_l + 0.38)}]
        rect via2 [expr {$x - 0.1}] -1.0 [expr {$x + 0.1}] 1.0
    }

    # gate ring joins both poly strips
    foreach edge [list $outer $inner] {
        rect metal1 [expr {$edge - 0.15}] [expr {-$gate_y - 0.08}] [expr {$edge + 0.15}] [expr {$gate_y + 0.08}]
    }
    foreach y [list $gate_y [expr {-$gate_y}]] {
        rect metal1 $outer [expr {$y - 0.08}] $inner [expr {$y + 0.08}]
    }

    # coupling cap, bottom plate on the gate
    device cap_cmim $xc $cap_y w $cap_w l $cap_l
    stack $outer $gate_y 0.3 0.3 1 5
    rect metal5 [expr {$outer - 0.3}] $gate_y [expr {$outer + 0.3}] [expr {$cap_y - $plate + 1.0}]

    # gate bias resistor from vref
    device rppd $xr $res_y w $res_w l $res_l guard 0 bar 0 vias 0
    extblock [expr {$xr - 0.45}] [expr {$res_y - $res_l / 2.0 - 0.63}] \
        [expr {$xr + 0.45}] [expr {$res_y + $res_l / 2.0 + 0.63}]
    rect metal1 $inner [expr {$res_top - 0.14}] $xr [expr {$res_top + 0.14}]
    rect metal1 [expr {$xr - 0.23}] [expr {$res_top - 0.14}] [expr {$xr + 0.23}] [expr {$res_top + 0.28}]

    # substrate tap below the device
    ptap [expr {$xm - $half}] [expr {$tap_y - 0.3}] [expr {$xm + $half}] $tap_y
}

# ports in the schematic's order
set top [expr {$cap_y}]
pin p metal6 [expr {-$cap_x - 1}] [expr {$cap_y - 1}] [expr {-$cap_x + 1}] [expr {$cap_y + 1}]
pin n metal6 [expr {$cap_x - 1}] [expr {$cap_y - 1}] [expr {$cap_x + 1}] [expr {$cap_y + 1}]
pin vtune metal3 [expr {-$mos_x - $half}] -1.1 [expr {$mos_x + $half}] 1.1
set res_bottom [expr {$res_y - $res_l / 2.0 - 0.24}]
pin vref metal1 [expr {-$res_x - 0.23}] [expr {$res_bottom - 0.14}] [expr {$res_x + 0.23}] [expr {$res_bottom + 0.14}]
pin vss metal1 [expr {-$mos_x + $half}] [expr {$tap_y - 0.3}] [expr {$mos_x - $half}] $tap_y

finish varactor
quit -noprompt
