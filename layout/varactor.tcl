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
set pitch [expr {$var_l + 0.38}]
set half [expr {$var_ng * $pitch / 2.0}]
set gate_y [expr {$finger / 2.0 + 0.22}]
set plate [expr {$cap_w / 2.0 + 0.6}]
set mos_x [expr {$half + 3.6}]
set cap_x [expr {$plate + 2.0}]
set cap_y [expr {$gate_y + 3.0 + $cap_l / 2.0 + 0.6}]
set res_x 2.0
set res_top $gate_y
set res_y [expr {$res_top - $res_l / 2.0 - 0.24}]
set bus_y [expr {-$finger / 2.0 - 0.7}]
set tap_y [expr {$bus_y - 0.8}]

# gates contacted along their top ends only, source and drain stripes on their
# lower halves, so that the gate metal stays small and away from vtune
set sd [contacts $finger 4 -1]

# the top plates are contacted on a strip along their outer edges, away from the
# other half and with little top metal
set strip [format %.2f [expr {100.0 * 2.6 / ($cap_w - 0.4)}]]

# halves mirrored about x = 0: positive side on the left
foreach side {-1 1} {
    set xm [expr {$side * $mos_x}]
    set xc [expr {$side * $cap_x}]
    set xr [expr {$side * $res_x}]
    set first [expr {$xm - $half}]
    set last [expr {$xm + $half}]

    # varactor device, source and drain both on vtune
    fingers x $first 0 $var_ng $finger $var_l $sd $sd 0.18 0.37
    for {set i 0} {$i <= $var_ng} {incr i} {
        set x [expr {$first + $i * $pitch}]
        rect metal1 [expr {$x - 0.08}] [expr {$bus_y - 0.2}] [expr {$x + 0.08}] [lindex $sd 0]
    }
    rect metal1 [expr {$first - 0.08}] [expr {$bus_y - 0.2}] [expr {$last + 0.08}] [expr {$bus_y + 0.2}]

    # gate bar along the top
    set left [expr {$first + 0.19}]
    set right [expr {$last - 0.19}]
    rect poly $left [expr {$gate_y - 0.15}] $right [expr {$gate_y + 0.15}]
    rect pc [expr {$left + 0.07}] [expr {$gate_y - 0.08}] [expr {$right - 0.07}] [expr {$gate_y + 0.08}]
    rect metal1 [expr {$left + 0.02}] [expr {$gate_y - 0.08}] [expr {$right - 0.02}] [expr {$gate_y + 0.08}]

    # coupling cap, bottom plate on the gate
    set outer [expr {$xm + $side * ($half + 0.6)}]
    device cap_cmim $xc $cap_y w $cap_w l $cap_l ccov [expr {$side < 0 ? "+" : "-"}]$strip
    rect metal1 [expr {$side < 0 ? $outer - 0.15 : $right - 0.1}] [expr {$gate_y - 0.08}] \
        [expr {$side < 0 ? $left + 0.1 : $outer + 0.15}] [expr {$gate_y + 0.08}]
    stack $outer $gate_y 0.2 0.2 1 5
    rect metal5 [expr {$outer - 0.2}] $gate_y [expr {$outer + 0.2}] [expr {$cap_y - $plate + 1.0}]

    # gate bias resistor from vref
    device rppd $xr $res_y w $res_w l $res_l guard 0 bar 0 vias 0
    extblock [expr {$xr - 0.45}] [expr {$res_y - $res_l / 2.0 - 0.63}] \
        [expr {$xr + 0.45}] [expr {$res_y + $res_l / 2.0 + 0.63}]
    set near [expr {$side < 0 ? $right - 0.1 : $left + 0.1}]
    rect metal1 [expr {min($near, $xr)}] [expr {$res_top - 0.14}] [expr {max($near, $xr)}] [expr {$res_top + 0.14}]

    # substrate tap below the device
    ptap $first [expr {$tap_y - 0.3}] $last $tap_y
}

# vtune joins both halves on second metal across the resistors
foreach side {-1 1} {
    stack [expr {$side * ($mos_x - $half + 0.3)}] $bus_y 0.2 0.2 1 2
}
rect metal2 [expr {-$mos_x + $half - 0.3}] [expr {$bus_y - 0.2}] [expr {$mos_x - $half + 0.3}] [expr {$bus_y + 0.2}]

# ports in the schematic's order
set edge [expr {$cap_x + $cap_w / 2.0 - 1.5}]
pin p metal6 [expr {-$edge - 0.8}] [expr {$cap_y - 1}] [expr {-$edge + 0.8}] [expr {$cap_y + 1}]
pin n metal6 [expr {$edge - 0.8}] [expr {$cap_y - 1}] [expr {$edge + 0.8}] [expr {$cap_y + 1}]
pin vtune metal2 [expr {-$mos_x + $half - 0.3}] [expr {$bus_y - 0.2}] [expr {$mos_x - $half + 0.3}] [expr {$bus_y + 0.2}]
set res_bottom [expr {$res_y - $res_l / 2.0 - 0.24}]
pin vref metal1 [expr {-$res_x - 0.23}] [expr {$res_bottom - 0.14}] [expr {$res_x + 0.23}] [expr {$res_bottom + 0.14}]
pin vss metal1 [expr {-$mos_x + $half}] [expr {$tap_y - 0.3}] [expr {$mos_x - $half}] $tap_y

finish varactor
quit -noprompt
