source [file dirname [info script]]/draw.tcl
set via_piece 5.0

set pair_w 140
set pair_ng 70
set pair_l 0.13
set tail_w 850
set tail_ng 170
set tail_l 0.5
set cap_w 36
set cap_l 36
set res_w 0.5
set res_l 19

cellname create core_hb
load core_hb

# pair: each device as two units in the order A B B A, a dummy at each end
set finger [expr {double($pair_w) / $pair_ng}]
set fingers [expr {$pair_ng / 2}]
set pitch [expr {$pair_l + 0.38}]
set unit [expr {$fingers * $pitch + 0.3}]
set dummy [expr {2 * $pitch + 0.3}]
set gap 2.0
set gate_y [expr {$finger / 2.0 + 0.22}]
set pair_edge [expr {2 * $unit + 2.5 * $gap + $dummy}]

# drains on third-metal straps over their own units, common source below. gp runs
# on fourth metal right over the dn strap, which drives it, and the outer dp straps
# are joined over the middle on fifth metal above gn, which dp drives, so that
# both couplings sit beside a coupling cap.
set drain_strap {0.12 0.86}
set gate_line_p {0.12 0.86}
set gate_line_n {3.2 3.6}
set bridge {4.6 5.2}
set source_bus {-2.0 -1.5}
set tap_pair {-3.0 -2.7}

# with gate contacts on top only the generator centres the poly, not the channel
set lift [expr {(0.22 + 0.08 + 0.07 - 0.18) / 2.0}]

# tail: two rows of equal devices, drains outward, sources to the shared bus between them
set tail_finger [expr {double($tail_w) / $tail_ng}]
set tail_fingers [expr {$tail_ng / 2}]
set tail_pitch [expr {$tail_l + 0.38}]
set row_half [expr {$tail_fingers * $tail_pitch / 2.0 + 0.15}]
set tail_gate_y [expr {$tail_finger / 2.0 + 0.22}]
set tail_bus_top {-4.4 -3.0}
set row_top -7.2
set vss_bus {-13.4 -9.4}
set tap_rows {-11.55 -11.25}
set row_bottom [expr {$row_top - 2 * ($tail_gate_y + 0.15) - 2.6}]
set tail_bus_bottom [list [expr {$row_bottom - $tail_gate_y - 2.1}] [expr {$row_bottom - $tail_gate_y - 0.7}]]
set strap [expr {$row_half + 2.0}]
set rail [expr {max($pair_edge, $strap + 0.4) + 2.0}]

proc between {range} {
    return [expr {([lindex $range 0] + [lindex $range 1]) / 2.0}]
}

# one unit of the pair, drawn by hand so that drains are contacted on the upper
# half of each finger and sources on the lower half, and no drain runs beside a
# source; gates through a ring bar to their own line
proc pair_unit {x side flip} {
    global finger fingers pitch unit gate_y pair_l drain_strap source_bus gate_line_p gate_line_n
    set gate_line [expr {$side eq "p" ? $gate_line_p : $gate_line_n}]
    set first [expr {$x - $fingers / 2.0 * $pitch}]
    set swap [expr {$flip eq "h" && $fingers % 2 == 1}]
    set source {-0.93 -0.09}
    set drain {0.07 0.91}
    if {$swap} {
        fingers x $first 0 $fingers $finger $pair_l $drain $source 0.18 0.37
    } else {
        fingers x $first 0 $fingers $finger $pair_l $source $drain 0.18 0.37
    }
    set left [expr {$first + 0.5 * $pitch - $pair_l / 2.0}]
    set right [expr {$first + ($fingers - 0.5) * $pitch + $pair_l / 2.0}]
    rect poly $left [expr {$gate_y - 0.15}] $right [expr {$gate_y + 0.15}]
    rect pc [expr {$left + 0.07}] [expr {$gate_y - 0.08}] [expr {$right - 0.07}] [expr {$gate_y + 0.08}]
    rect metal1 [expr {$left + 0.02}] [expr {$gate_y - 0.08}] [expr {$right - 0.02}] [expr {$gate_y + 0.08}]
    for {set i 0} {$i <= $fingers} {incr i} {
        set xi [expr {$first + $i * $pitch}]
        if {($i + $swap) % 2 == 1} {
            rect metal1 [expr {$xi - 0.13}] 0.07 [expr {$xi + 0.13}] 0.91
            rect via1 [expr {$xi - 0.1}] 0.17 [expr {$xi + 0.1}] 0.81
            rect metal2 [expr {$xi - 0.1}] [lindex $drain_strap 0] [expr {$xi + 0.1}] [lindex $drain_strap 1]
            rect via2 [expr {$xi - 0.1}] 0.17 [expr {$xi + 0.1}] 0.81
        } else {
            rect metal1 [expr {$xi - 0.08}] [lindex $source_bus 0] [expr {$xi + 0.08}] -0.04
        }
    }
    set top [expr {([lindex $gate_line 0] + [lindex $gate_line 1]) / 2.0}]
    foreach end {-1 1} {
        set bar [expr {$x + $end * ($unit / 2.0 + 0.5)}]
        set edge [expr {$end < 0 ? $left + 0.02 : $right - 0.02}]

        # one tap to the gate line, at the end nearer the axis
        if {abs($bar) > abs($x)} continue
        rect metal1 $edge [expr {$gate_y - 0.08}] $bar [expr {$gate_y + 0.08}]
        rect metal1 [expr {$bar - 0.15}] [expr {min($gate_y, $top) - 0.2}] [expr {$bar + 0.15}] [expr {max($gate_y, $top) + 0.2}]
        stack $bar $top 0.2 0.2 1 4
    }
}

set inner [expr {$gap / 2.0 + $unit / 2.0}]
set outer [expr {1.5 * $gap + 1.5 * $unit}]
pair_unit [expr {-$outer}] p {}
pair_unit [expr {-$inner}] n {}
pair_unit $inner n h
pair_unit $outer p h

# each drain stripe has two cuts a level up to its strap and three contacts
set drains [expr {2 * (($fingers + 1) / 2)}]
report "drain stripes" [list [expr {2 * $drains}] [expr {2 * $drains}]] [expr {3 * $drains}]

# dummies: gate, source and drain on the substrate tap
foreach side {-1 1} {
    set x [expr {$side * ($pair_edge - $dummy / 2.0)}]
    device sg13_lv_nmos $x $lift w $finger l $pair_l nf 2 guard 0 conn_gates 1 botc 0 viagate 0 viasrc 0
    rect metal1 [expr {$x - $dummy / 2.0}] [lindex $tap_pair 0] [expr {$x + $dummy / 2.0}] [expr {$gate_y + 0.08}]
}

set span [expr {2 * $unit + 1.5 * $gap}]
set middle [expr {$unit + $gap / 2.0}]
rect metal3 -$middle [lindex $drain_strap 0] $middle [lindex $drain_strap 1]

# dp risers: a via wall from third to fifth metal over the inner end of each outer
# unit, from its drain strap up to the bridge
set riser_w 1.6
foreach side {-1 1} {
    rect metal3 [expr {$side * $span}] [lindex $drain_strap 0] [expr {$side * ($span - $unit)}] [lindex $drain_strap 1]
    set riser_cuts [wall [expr {$side * ($span - $unit)}] [lindex $drain_strap 0] \
        [expr {$side * ($span - $unit + $riser_w)}] [lindex $bridge 1] 3 5]
}
report "dp risers" [list [expr {2 * $riser_cuts}] [expr {2 * $riser_cuts}]]
set reach [expr {$span - $unit + $riser_w}]
rect metal5 -$reach [lindex $bridge 0] $reach [lindex $bridge 1]
rect metal4 [expr {-$middle - 1.7}] [lindex $gate_line_p 0] [expr {$middle + 1.7}] [lindex $gate_line_p 1]
rect metal4 -0.7 [lindex $gate_line_n 0] [expr {$middle + 1.4}] [lindex $gate_line_n 1]
foreach layer {metal1 metal2 metal3} {
    rect $layer -$span [lindex $source_bus 0] $span [lindex $source_bus 1]
}
foreach layer {via1 via2} {
    rect $layer -$span [expr {[lindex $source_bus 0] + 0.15}] $span [expr {[lindex $source_bus 1] - 0.15}]
}
ptap -$rail [lindex $tap_pair 0] $rail [lindex $tap_pair 1]

# tail rows, gates joined by a ring on each row and a bar at each end
set row_middle [list $row_top $row_bottom]
foreach y $row_middle direction {1 -1} {
    device sg13_lv_nmos 0 $y w $tail_finger l $tail_l nf $tail_fingers guard 0 conn_gates 1 viagate 0
    set drain_bus [expr {$direction > 0 ? $tail_bus_top : $tail_bus_bottom}]
    set drain_end [lindex $drain_bus [expr {$direction > 0 ? 1 : 0}]]
    set source_end [lindex $vss_bus [expr {$direction > 0 ? 0 : 1}]]
    for {set i 0} {$i <= $tail_fingers} {incr i} {
        set xi [expr {($i - $tail_fingers / 2.0) * $tail_pitch}]
        if {$i % 2 == 0} {
            rect metal2 [expr {$xi - 0.1}] $y [expr {$xi + 0.1}] $drain_end
            rect via2 [expr {$xi - 0.1}] [expr {[lindex $drain_bus 0] + 0.1}] [expr {$xi + 0.1}] [expr {[lindex $drain_bus 1] - 0.1}]
        } else {
            rect metal2 [expr {$xi - 0.1}] $y [expr {$xi + 0.1}] $source_end
            rect via2 [expr {$xi - 0.1}] [expr {[lindex $vss_bus 0] + 0.1}] [expr {$xi + 0.1}] [expr {[lindex $vss_bus 1] - 0.1}]
        }
    }
    set strip [expr {$tail_fingers * $tail_pitch / 2.0}]
    foreach end {-1 1} {
        set bar [expr {$end * ($row_half + 0.5)}]
        rect metal1 [expr {$bar - 0.15}] [expr {$y - $tail_gate_y - 0.08}] [expr {$bar + 0.15}] [expr {$y + $tail_gate_y + 0.08}]
        foreach edge [list $tail_gate_y [expr {-$tail_gate_y}]] {
            rect metal1 [expr {$end * $strip}] [expr {$y + $edge - 0.08}] $bar [expr {$y + $edge + 0.08}]
        }
        stack $bar $y 0.2 0.2 1 2
    }
}
foreach end {-1 1} {
    set bar [expr {$end * ($row_half + 0.5)}]
    rect metal2 [expr {$bar - 0.2}] $row_bottom [expr {$bar + 0.2}] $row_top
}

# tail drains: the bottom bus is a wall from third to fifth metal, and both buses
# meet a wide fourth-metal column at each row end over tall third-metal pads
set column [list [expr {$row_half + 0.7}] [expr {$rail - 1.6}]]
set pad_top [list [expr {[lindex $vss_bus 1] + 0.5}] [expr {[lindex $source_bus 0] - 0.3}]]
set pad_bottom [list [lindex $tail_bus_bottom 0] [expr {[lindex $vss_bus 0] - 0.5}]]
set outer_edge [lindex $column 1]
rect metal3 -$outer_edge [lindex $tail_bus_top 0] $outer_edge [lindex $tail_bus_top 1]
set inner [expr {[lindex $column 0] - 0.3}]
wall -$inner [lindex $tail_bus_bottom 0] $inner [lindex $tail_bus_bottom 1] 3 5
foreach layer {metal3 metal4} {
    rect $layer -$outer_edge [lindex $tail_bus_bottom 0] $outer_edge [lindex $tail_bus_bottom 1]
}
foreach end {-1 1} {
    set x0 [expr {$end * [lindex $column 0]}]
    set x1 [expr {$end * [lindex $column 1]}]
    rect metal4 $x0 [lindex $pad_bottom 0] $x1 [lindex $pad_top 1]
    set column_cuts {}
    foreach pad [list $pad_bottom $pad_top] {
        lappend column_cuts [wall $x0 [lindex $pad 0] $x1 [lindex $pad 1] 3 4]
    }
}

# tail device to the pair's common source
rect metal4 -$row_half [lindex $tail_bus_top 0] $row_half [lindex $source_bus 1]
rect via3 -$row_half [expr {[lindex $source_bus 0] + 0.1}] $row_half [expr {[lindex $source_bus 1] - 0.1}]
rect via3 -$row_half [expr {[lindex $tail_bus_top 0] + 0.1}] $row_half [expr {[lindex $tail_bus_top 1] - 0.1}]

# ground: rails at both sides collect the taps and the source bus of the tail
ptap -$rail [lindex $tap_rows 0] $rail [lindex $tap_rows 1]
set rail_top [expr {[lindex $tap_pair 1] + 0.35}]
foreach end {-1 1} {
    wall [expr {$end * ($rail - 1.0)}] [lindex $tail_bus_bottom 0] [expr {$end * $rail}] $rail_top 1 5
}

# the bus is a via wall from third to fifth metal over its whole length, with fourth
# metal stopping short of the tail drain columns that cross it
set clear [expr {[lindex $column 0] - 0.3}]
set bus_cuts [wall -$clear [lindex $vss_bus 0] $clear [lindex $vss_bus 1] 3 5]
foreach layer {metal3 metal5} {
    rect $layer -$rail [lindex $vss_bus 0] $rail [lindex $vss_bus 1]
}

# every source stripe crosses the bus and the tap strip between the rows
set stripe_cuts [cuts 0.2 [expr {[lindex $vss_bus 1] - [lindex $vss_bus 0] - 0.2}]]
set sources {}
for {set i 1} {$i <= $tail_fingers} {incr i 2} {
    set xi [expr {($i - $tail_fingers / 2.0) * $tail_pitch}]
    lappend sources $xi
    rect via1 [expr {$xi - 0.1}] [expr {[lindex $tap_rows 0] + 0.05}] [expr {$xi + 0.1}] [expr {[lindex $tap_rows 1] - 0.05}]
}

# tail sources to the rails: contacts and first-metal cuts of both rows, the
# second-metal cuts of the stripes, which the two rows share, then three metals in
# parallel along the bus
set stripe_contacts [expr {int(($tail_finger - 0.3) / 0.34) + 1}]
set stripe_via1 [expr {int(($tail_finger - 0.2 + 0.21) / 0.41)}]
set rows [expr {2 * [llength $sources]}]
set bus_sheet [expr {0.088 / 3.0}]
set bus_metal [bus_ohm $sources [expr {$rail - 0.5}] [expr {[lindex $vss_bus 1] - [lindex $vss_bus 0]}] $bus_sheet]
report "tail to vss" [list [expr {$rows * $stripe_via1}] [expr {[llength $sources] * $stripe_cuts}]] \
    [expr {$rows * $stripe_contacts}] $bus_metal

# bottom tail row to the top bus: its drain contacts and cuts, the bus on three
# metals to both columns, then each column's two pads of cuts and its fourth metal
set drains {}
for {set i 0} {$i <= $tail_fingers} {incr i 2} {
    lappend drains [expr {($i - $tail_fingers / 2.0) * $tail_pitch}]
}
set drain_cuts [cuts 0.2 [expr {[lindex $tail_bus_bottom 1] - [lindex $tail_bus_bottom 0] - 0.2}]]
set width [expr {[lindex $column 1] - [lindex $column 0]}]
set column_metal [expr {0.088 * ([lindex $pad_top 0] - [lindex $pad_bottom 1] + 2.0) / $width / 2.0}]
set drain_metal [expr {[bus_ohm $drains [expr {$outer_edge - $width / 2.0}] \
    [expr {[lindex $tail_bus_bottom 1] - [lindex $tail_bus_bottom 0]}] $bus_sheet] + $column_metal}]
report "tail row drains" [list [expr {[llength $drains] * $stripe_via1}] [expr {[llength $drains] * $drain_cuts}] \
    [expr {2 * [lindex $column_cuts 0]}] [expr {2 * [lindex $column_cuts 1]}]] \
    [expr {[llength $drains] * $stripe_contacts}] $drain_metal

# coupling caps mirrored, bottom plates on the gates, top plates to the opposite
# drains. Each top plate is contacted on a strip along its inner edge only, which
# keeps the top metal and its fringe to the substrate small.
set plate [expr {$cap_w / 2.0 + 0.6}]
set plate_bottom 7.0
set cap_y [expr {$plate_bottom + $cap_l / 2.0 + 0.6}]
set cap_x [expr {3.0 + $plate}]
set strip [format %.2f [expr {100.0 * 2.6 / ($cap_w - 0.4)}]]
device cap_cmim -$cap_x $cap_y w $cap_w l $cap_l ccov -$strip
device cap_cmim $cap_x $cap_y w $cap_w l $cap_l ccov +$strip
set link [expr {$cap_x - $cap_w / 2.0 + 1.5}]
set link_top [expr {$plate_bottom + 0.6 + 1.5}]

# C1: top plate to dn, bottom plate to gp
set riser 2.2
rect metal3 [expr {-$link - 0.6}] [lindex $drain_strap 1] [expr {-$link + 0.6}] [expr {$riser + 0.6}]
rect metal6 [expr {-$link - 1.3}] [expr {$riser - 1.7}] [expr {-$link + 1.3}] $link_top
stack -$link $riser 2.0 1.4 3 6
report "dn to C1" [list [cuts 2.0 1.4] [cuts 2.0 1.4] [list top [topcuts 2.0 1.4]]]
set turn [expr {$plate_bottom - 0.5}]
set x [expr {-$middle - 1.2}]
rect metal4 [expr {$x - 0.2}] [between $gate_line_p] [expr {$x + 0.2}] $turn
set turn_cuts [wall [expr {$x - 0.45}] [expr {$turn - 1.0}] [expr {$x + 0.45}] [expr {$plate_bottom + 0.5}] 4 5]
report "gp turn" [list $turn_cuts]

# C2: top plate to dp, bottom plate to gn
rect metal6 [expr {$link - 1.3}] [expr {[between $bridge] - 1.3}] [expr {$link + 1.3}] $link_top
stack $link [between $bridge] 2.0 1.0 5 6
report "dp to C2" [list [list top [topcuts 2.0 1.0]]]
set x [expr {$middle + 1.2}]
rect metal4 [expr {$x - 0.2}] [between $gate_line_n] [expr {$x + 0.2}] $turn
set turn_cuts [wall [expr {$x - 0.45}] [expr {$turn - 1.0}] [expr {$x + 0.45}] [expr {$plate_bottom + 0.5}] 4 5]
report "gn turn" [list $turn_cuts]

# gate bias resistors from vg, one to each plate
set res_bottom [expr {$plate_bottom + 2.0}]
set res_top [expr {$res_bottom + $res_l + 0.48}]
set res_y [expr {$res_bottom + $res_l / 2.0 + 0.24}]
foreach side {-1 1} {
    set x [expr {$side * 1.2}]
    device rppd $x $res_y w $res_w l $res_l guard 0 bar 0 vias 0
    extblock [expr {$x - 0.45}] [expr {$res_y - $res_l / 2.0 - 0.63}] [expr {$x + 0.45}] [expr {$res_y + $res_l / 2.0 + 0.63}]
    rect metal1 $x [expr {$res_bottom - 0.14}] [expr {$side * 2.6}] [expr {$res_bottom + 0.14}]
    stack [expr {$side * 2.4}] $res_bottom 0.2 0.2 1 5
    rect metal5 [expr {$side * 2.2}] [expr {$res_bottom - 0.3}] [expr {$side * 3.0}] [expr {$res_bottom + 0.3}]
}

# ports in the schematic's order
pin dp metal5 -$reach [lindex $bridge 0] $reach [lindex $bridge 1]
pin dn metal3 -$middle [lindex $drain_strap 0] $middle [lindex $drain_strap 1]
pin vg metal1 -1.43 [expr {$res_top - 0.14}] 1.43 [expr {$res_top + 0.14}]
set bar [expr {$row_half + 0.5}]
pin vb metal2 [expr {-$bar - 0.2}] $row_bottom [expr {-$bar + 0.2}] $row_top
pin tail metal3 -$span [lindex $source_bus 0] $span [lindex $source_bus 1]
foreach end {-1 1} {
    pin vss metal4 [expr {$end * $rail}] [lindex $tail_bus_bottom 0] [expr {$end * ($rail - 1.0)}] [lindex $tap_pair 1]
}

finish core_hb
quit -noprompt
