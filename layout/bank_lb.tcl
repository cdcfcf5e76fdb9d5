source [file dirname [info script]]/draw.tcl
set via_piece 5.0

set bits 4
set columns 2
set cap_w 9.1
set cap_l 9.1
set switch_w 13
set switch_ng 6
set switch_l 0.13
set pull_unit 0.5
set pull_l 0.13
set driver_first 4
set driver_second 1
set order {3 1 0 2}
set res_w 0.5
set res_l 77
set hold_w 1
set hold_l 0.13

set cell bank_lb
cellname create $cell
load $cell

# switch fingers run across the axis, sp stripes contacted on their left end and
# sn stripes on their right end, so that the two never run side by side
set finger [expr {round(100.0 * $switch_w / $switch_ng) / 100.0}]
set half [expr {$finger / 2.0}]
set positions [expr {int(($finger - 0.14 + 0.18) / 0.34 + 1e-6)}]
set reach [expr {($positions + 1) / 2}]
set sp_span [contacts $finger $reach -1]
set sn_span [contacts $finger $reach 1]

# columns from the axis outward: switch, spines, gate lines, plates, hold resistors
set spine_in [expr {$half + 0.35}]
set spine_out [expr {$spine_in + 0.9}]
proc slot {k} {
    global spine_out
    return [expr {$spine_out + 1.15 + ($k >> 1) * 0.7}]
}
proc side {k} {
    return [expr {$k % 2 == 1 ? 1 : -1}]
}
set plate_in [expr {[slot 3] + 0.65}]
set mim_in [expr {$plate_in + 0.6}]
set cap_pitch [expr {$cap_w + 0.6}]

# top plates contacted on strips along the seam between the columns (or the outer
# edge of a single column), joined by one strip of top metal per side
set strip [format %.2f [expr {100.0 * 2.6 / ($cap_w - 0.4)}]]
set strip_in [expr {$mim_in + $cap_w - 2.8}]
set strip_out [expr {$columns > 1 ? $mim_in + $cap_pitch + 2.8 : $mim_in + $cap_w - 0.2}]
set plate_out [expr {$mim_in + $columns * $cap_pitch}]

# hold resistors outside the plates, the top group's outermost, so that no plate's
# strap crosses the resistor of a group above it
proc res_x {k} {
    global plate_out order
    set position [lsearch $order $k]
    return [expr {$plate_out + 1.0 + ([llength $order] - 1 - $position) * 1.4}]
}

# dummy units above and below the array, both plates on vss through the ground line
set dummy_gap 2.0
proc dummies {top} {
    global columns mim_in cap_pitch cap_w cap_l strip plate_in strip_out
    set y [expr {$top - $cap_l / 2.0}]
    foreach s {-1 1} {
        for {set column 0} {$column < $columns} {incr column} {
            set x [expr {$s * ($mim_in + $column * $cap_pitch + $cap_w / 2.0)}]
            set far [expr {$columns == 1 || $column == 0}]
            device cap_cmim $x $y w $cap_w l $cap_l ccov [expr {($s < 0) == $far ? "+" : "-"}]$strip
        }
        set edge [expr {$mim_in + $columns * $cap_pitch}]
        rect metal5 [expr {$s * ($plate_in - 1.6)}] [expr {$top - $cap_l - 0.6}] [expr {$s * $edge}] [expr {$top + 0.6}]
        rect metal6 [expr {$s * ($plate_in - 1.6)}] [expr {$top - $cap_l + 0.2}] [expr {$s * $strip_out}] [expr {$top - 0.2}]
        stack [expr {$s * ($plate_in - 0.9)}] $y 1.0 1.0 5 6
    }
    rect metal5 [expr {1.0 - $plate_in}] [expr {$y - 0.5}] [expr {$plate_in - 1.0}] [expr {$y + 0.5}]
    wall -0.5 [expr {$y - 0.5}] 0.5 [expr {$y + 0.5}] 4 5
    return $y
}
set dummy_top [dummies [expr {$dummy_gap + $cap_l}]]

# groups from the top in the order given, the least significant bit inside the
# array, each switch beside its own plates
set top 0.0
set group_top {}
set group_bottom {}
set switch_bottom {}
set gate_top {}
set ground_top {}
set res_bottom_y {}
foreach k $order {
    set units [expr {1 << $k}]
    set rows [expr {($units + $columns - 1) / $columns}]
    set bottom [expr {$top - $rows * $cap_l - ($rows - 1) * 0.6}]
    dict set group_top $k $top
    dict set group_bottom $k $bottom

    # caps, bottom plates merged into one plate per bit and side
    set used_columns [expr {min($units, $columns)}]
    foreach s {-1 1} {
        for {set unit 0} {$unit < $units} {incr unit} {
            set row [expr {$unit / $columns}]
            set column [expr {$unit % $columns}]
            set x [expr {$s * ($mim_in + $column * $cap_pitch + $cap_w / 2.0)}]
            set y [expr {$top - $row * $cap_pitch - $cap_l / 2.0}]
            set far [expr {$columns == 1 || $column == 0}]
            device cap_cmim $x $y w $cap_w l $cap_l ccov [expr {($s < 0) == $far ? "+" : "-"}]$strip
        }
        set edge [expr {$mim_in + $used_columns * $cap_pitch - 0.6}]
        rect metal5 [expr {$s * $plate_in}] [expr {$bottom - 0.6}] [expr {$s * ($edge + 0.6)}] [expr {$top + 0.6}]
    }

    # switch, all units of the bit in one stack with the sources at both ends
    set n [expr {$units * $switch_ng}]
    set first [expr {$top - 0.45 - $n * 0.51}]
    set gs [side $k]
    set reach_gate [expr {[slot $k] + 0.15 - $half}]
    if {$gs > 0} {
        fingers y $first 0 $n $finger $switch_l $sn_span $sp_span 0.18 $reach_gate
    } else {
        fingers y $first 0 $n $finger $switch_l $sn_span $sp_span $reach_gate 0.18
    }
    set last [expr {$first + $n * 0.51}]
    dict set gate_top $k [expr {$last + 0.13}]
    for {set i 0} {$i <= $n} {incr i} {
        set y [expr {$first + $i * 0.51}]
        if {$i % 2 == 0} {
            rect metal1 [expr {[lindex $sn_span 1] + 0.05}] [expr {$y - 0.08}] $spine_in [expr {$y + 0.08}]
        } else {
            rect metal1 -$spine_in [expr {$y - 0.08}] [expr {[lindex $sp_span 0] - 0.05}] [expr {$y + 0.08}]
        }
    }

    # substrate ties at both ends of the switch, so that no part of its diffusion is
    # much more than half the stack from one (LU.b asks for 20 um): a narrow one on the
    # axis between the jog and the pull-downs, clear of their drain lines, and one above
    # the top group's switch; below that, the tap under the pull-downs of the group
    # above is the upper one
    set ties [list [expr {$first - 1.3}]]
    if {[lsearch $order $k] == 0} {
        lappend ties [expr {$last + 0.75}]
    }
    foreach y $ties {
        ptap -0.25 [expr {$y - 0.3}] 0.25 [expr {$y + 0.3}]
        stack 0 $y 0.2 0.2 1 4
    }

    # gate bar at the slot of the bit, on its own side
    set x [expr {$gs * [slot $k]}]
    rect poly [expr {$x - 0.15}] [expr {$first - 0.15}] [expr {$x + 0.15}] [expr {$last + 0.15}]
    rect pc [expr {$x - 0.08}] [expr {$first - 0.08}] [expr {$x + 0.08}] [expr {$last + 0.08}]

    # pull-downs below the switch: sp drain, vss in the middle, sn drain, each
    # contacted on its half of the finger only
    set pull_w [expr {$pull_unit * $units}]
    set pull_k [expr {max(1, (int(($pull_w - 0.14 + 0.18) / 0.34 + 1e-6) + 1) / 2)}]
    set upper [contacts $pull_w $pull_k 1]
    set lower [contacts $pull_w $pull_k -1]
    set pull_top [expr {$first - 0.15 - 1.9}]
    set pull_y [expr {$pull_top - $pull_w / 2.0}]
    fingers x -0.51 $pull_y 2 $pull_w $pull_l $upper $lower 0.5 0.18
    set jog [expr {$first - 0.15 - 0.5}]
    foreach s {-1 1} {
        set x [expr {$s * 0.51}]
        rect metal1 [expr {$x - 0.08}] [expr {$pull_y + [lindex $upper 1]}] [expr {$x + 0.08}] [expr {$jog + 0.1}]
        rect metal1 [expr {$s * 0.43}] [expr {$jog - 0.1}] [expr {$s * $spine_in}] [expr {$jog + 0.1}]
    }
    set bar [expr {$pull_top - $pull_w - 0.5}]
    rect poly -0.32 $bar 0.32 [expr {$bar + 0.3}]
    rect poly [expr {$gs * 0.32}] $bar [expr {$gs * ([slot $k] + 0.15)}] [expr {$bar + 0.3}]
    rect poly [expr {$gs * ([slot $k] - 0.15)}] $bar [expr {$gs * ([slot $k] + 0.15)}] [expr {$first - 0.15}]
    rect pc [expr {$gs * [slot $k] - 0.08}] [expr {$bar + 0.07}] [expr {$gs * [slot $k] + 0.08}] [expr {$first - 0.08}]
    set ground [expr {$pull_y + [lindex $lower 0] - 0.35}]
    rect metal1 -0.08 $ground 0.08 [expr {$pull_y + [lindex $lower 1] + 0.05}]
    stack 0 $ground 0.2 0.2 1 4
    dict set ground_top $k [expr {$ground + 0.2}]
    set tap [expr {$bar - 0.55}]
    report "bit $k pull" {} $pull_k

    # substrate tap under the pull-downs
    ptap -1.2 [expr {$tap - 0.15}] 1.2 [expr {$tap + 0.15}]
    stack 0 $tap 0.2 0.2 1 4
    dict set switch_bottom $k [expr {$tap - 0.15}]

    # spines: a via wall from first to fifth metal over the whole switch, and
    # fifth-metal tabs from the wall to the plate; tabs rather than a sheet keep
    # the switch nodes' capacitance to the gate lines underneath low
    foreach s {-1 1} {
        set x0 [expr {$s * $spine_in}]
        set x1 [expr {$s * $spine_out}]
        set count [wall $x0 [expr {$jog - 0.1}] $x1 [expr {$last + 0.08}] 1 5]
        set low [expr {max($jog, $bottom - 0.1)}]
        set high [expr {min($last, $top + 0.1)}]
        set tabs [expr {max(1, int(($high - $low) / 3.0 + 0.5))}]
        for {set t 0} {$t < $tabs} {incr t} {
            set y [expr {$low + ($t + 0.5) * ($high - $low) / $tabs}]
            rect metal5 $x0 [expr {$y - 0.5}] [expr {$s * $plate_in}] [expr {$y + 0.5}]
        }
        set stripes [expr {$n / 2 + ($s > 0 ? 1 : 0)}]
        set contacts [expr {$stripes * $reach}]
        report "bit $k [expr {$s < 0 ? "sp" : "sn"}]" [list $count $count $count $count] $contacts
    }

    # hold resistors hang from the outer plate edges
    foreach s {-1 1} {
        set x [expr {$s * [res_x $k]}]
        set head [expr {$top - 1.0}]
        set res_y [expr {$head - $res_l / 2.0 - 0.24}]
        device rppd $x $res_y w $res_w l $res_l guard 0 bar 0 vias 0
        extblock [expr {$x - 0.45}] [expr {$res_y - $res_l / 2.0 - 0.63}] [expr {$x + 0.45}] [expr {$res_y + $res_l / 2.0 + 0.63}]
        stack $x $head 0.2 0.2 1 5
        rect metal5 [expr {$s * ($edge + 0.6)}] [expr {$head - 0.3}] [expr {$x + $s * 0.3}] [expr {$head + 0.3}]
        dict set res_bottom_y $k [expr {$res_y - $res_l / 2.0 - 0.24}]
    }

    set top [expr {min($bottom - 2.0, [dict get $switch_bottom $k] - 0.3)}]
}
set dummy_bottom [dummies [expr {$top + 2.0 - $dummy_gap}]]
set array_bottom [expr {$top + 2.0 - $dummy_gap - $cap_l - 1.0}]

# hold rows below the array: the hold node between both resistors, a pmos from vmid
# and an nmos to vss near the axis, and the bit's driver to the right
set hold_pitch [expr {$hold_l + 0.38}]
set hold_gate [expr {$hold_w / 2.0 + 0.22}]
set vmid_x -2.2
set row_pitch 9.0
set rows_top [expr {$array_bottom - 6.0}]
set last_tap [expr {$rows_top - ($bits - 1) * $row_pitch - 4.1}]
set driver_n 1.0
set driver_p 2.0
set left [expr {[slot [expr {$bits - 1}]] + 2.0}]
set right $left
for {set k 0} {$k < $bits} {incr k} {
    set units [expr {1 << $k}]
    set first [expr {max(1, $units / $driver_first)}]
    set second [expr {$units * $driver_second}]
    set right [expr {max($right, $left + ($first + $second) * 0.51 + 2.1)}]
}
set vdd_x [expr {$right + 0.3}]
for {set k 0} {$k < $bits} {incr k} {
    set bus [expr {$rows_top - $k * $row_pitch}]
    set y [expr {$bus - 2.2}]
    set tap [expr {$y - 1.9}]
    set reach_bus [expr {[res_x $k] + 0.7}]
    rect metal3 -$reach_bus [expr {$bus - 0.3}] $reach_bus [expr {$bus + 0.3}]
    foreach s {-1 1} {
        set x [expr {$s * $reach_bus}]
        set end [dict get $res_bottom_y $k]
        rect metal1 [expr {$s * [res_x $k]}] [expr {$end - 0.14}] $x [expr {$end + 0.14}]
        stack $x $end 0.2 0.2 1 2
        rect metal2 [expr {$x - 0.1}] [expr {min($bus, $end)}] [expr {$x + 0.1}] [expr {max($bus, $end)}]
        stack $x $bus 0.2 0.2 2 3
    }

    # gate line down to the row on second metal, then across to both gates
    set gs [side $k]
    set gate [expr {$gs * [slot $k]}]
    rect metal2 [expr {$gate - 0.15}] [expr {$y - $hold_gate - 0.15}] [expr {$gate + 0.15}] $array_bottom
    stack $gate [expr {$y - $hold_gate}] 0.2 0.2 1 2
    rect metal1 $gate [expr {$y - $hold_gate - 0.08}] [expr {-$gs * 1.6}] [expr {$y - $hold_gate + 0.08}]

    # pmos on the left in its own well
    device sg13_lv_pmos -1.6 $y w $hold_w l $hold_l nf 1 guard 0 viagate 0
    rect metal1 -1.9 [expr {$y + $hold_gate - 0.08}] -1.3 [expr {$y + $hold_gate + 0.24}]
    rect metal2 [expr {-1.6 - $hold_pitch / 2.0 - 0.1}] $y [expr {-1.6 - $hold_pitch / 2.0 + 0.1}] [expr {$bus + 0.3}]
    rect via2 [expr {-1.6 - $hold_pitch / 2.0 - 0.1}] [expr {$bus - 0.2}] [expr {-1.6 - $hold_pitch / 2.0 + 0.1}] [expr {$bus + 0.2}]
    rect metal2 [expr {-1.6 + $hold_pitch / 2.0 - 0.1}] [expr {$tap - 0.2}] [expr {-1.6 + $hold_pitch / 2.0 + 0.1}] $y
    rect nwell -3.0 [expr {$tap - 0.8}] -0.6 [expr {$y + 0.9}]
    rect nsd -2.6 [expr {$tap - 0.5}] -1.0 [expr {$tap + 0.5}]
    rect metal1 -2.6 [expr {$tap - 0.5}] -1.0 [expr {$tap + 0.5}]
    rect nsc -2.53 [expr {$tap - 0.43}] -1.07 [expr {$tap + 0.43}]
    rect via1 [expr {-1.6 + $hold_pitch / 2.0 - 0.1}] [expr {$tap - 0.1}] [expr {-1.6 + $hold_pitch / 2.0 + 0.1}] [expr {$tap + 0.1}]
    stack $vmid_x $tap 0.2 0.2 1 4

    # nmos on the right, source on a tap tied to the ground line
    device sg13_lv_nmos 1.6 $y w $hold_w l $hold_l nf 1 guard 0 viagate 0
    rect metal1 1.3 [expr {$y + $hold_gate - 0.08}] 1.9 [expr {$y + $hold_gate + 0.24}]
    rect metal2 [expr {1.6 - $hold_pitch / 2.0 - 0.1}] $y [expr {1.6 - $hold_pitch / 2.0 + 0.1}] [expr {$bus + 0.3}]
    rect via2 [expr {1.6 - $hold_pitch / 2.0 - 0.1}] [expr {$bus - 0.2}] [expr {1.6 - $hold_pitch / 2.0 + 0.1}] [expr {$bus + 0.2}]
    rect metal2 [expr {1.6 + $hold_pitch / 2.0 - 0.1}] [expr {$tap - 0.2}] [expr {1.6 + $hold_pitch / 2.0 + 0.1}] $y
    ptap 1.0 [expr {$tap - 0.5}] $vdd_x [expr {$tap + 0.5}]
    rect via1 [expr {1.6 + $hold_pitch / 2.0 - 0.1}] [expr {$tap - 0.1}] [expr {1.6 + $hold_pitch / 2.0 + 0.1}] [expr {$tap + 0.1}]
    stack 1.25 $tap 0.2 0.2 1 4
    rect metal4 -0.2 [expr {$tap - 0.2}] 1.45 [expr {$tap + 0.2}]

    # driver on the substrate tap of the row: an inverter from the pin, then one
    # sized for the switch gates, whose output runs back to the gate line on third metal
    set units [expr {1 << $k}]
    set first [expr {max(1, $units / $driver_first)}]
    set second [expr {$units * $driver_second}]
    set driver_y [expr {$tap + 0.9 + $driver_n / 2.0}]
    lassign [inverter $left $driver_y $first $driver_n $driver_p] mid out
    pin b$k metal1 [expr {$left - 0.58}] [expr {$mid - 0.13}] [expr {$left - 0.32}] [expr {$mid + 0.13}]
    set next [expr {$left + $first * 0.51 + 1.3}]
    rect metal1 [expr {$left + 0.43}] [expr {$out - 0.1}] [expr {$next - 0.32}] [expr {$out + 0.1}]
    rect metal1 [expr {$next - 0.58}] [expr {$mid - 0.13}] [expr {$next - 0.32}] [expr {$out + 0.1}]
    inverter $next $driver_y $second $driver_n $driver_p
    set end [expr {$next + $second * 0.51 + 0.6}]
    rect metal1 [expr {$next + 0.43}] [expr {$out - 0.1}] [expr {$end + 0.2}] [expr {$out + 0.1}]
    stack $end $out 0.2 0.2 1 3
    rect metal3 $gate [expr {$out - 0.15}] $end [expr {$out + 0.15}]
    stack $gate $out 0.2 0.2 2 3

    # supply rail over an nwell tap, joined from row to row on second metal
    set rail [expr {$driver_y + $driver_n / 2.0 + 1.6 + $driver_p + 0.4}]
    rect nwell [expr {$left - 1.2}] [expr {$driver_y + $driver_n / 2.0 + 0.8}] [expr {$vdd_x + 0.7}] [expr {$rail + 1.4}]
    rect nsd [expr {$left - 0.8}] $rail $vdd_x [expr {$rail + 1.0}]
    rect nsc [expr {$left - 0.73}] [expr {$rail + 0.07}] [expr {$vdd_x - 0.07}] [expr {$rail + 0.93}]
    rect metal1 [expr {$left - 0.8}] $rail [expr {$vdd_x + 0.3}] [expr {$rail + 1.0}]
    stack $vdd_x [expr {$rail + 0.5}] 0.2 0.2 1 2
    dict set rail_y $k [expr {$rail + 0.5}]
}
rect metal2 [expr {$vdd_x - 0.2}] [dict get $rail_y [expr {$bits - 1}]] [expr {$vdd_x + 0.2}] [dict get $rail_y 0]

# gate lines on first metal from each switch down to the rows
for {set k 0} {$k < $bits} {incr k} {
    set x [expr {[side $k] * [slot $k]}]
    rect metal1 [expr {$x - 0.15}] [expr {$array_bottom - 0.2}] [expr {$x + 0.15}] [dict get $gate_top $k]
    stack $x $array_bottom 0.2 0.2 1 2
}

# ground line on fourth metal down the axis
rect metal4 -0.2 [expr {$last_tap - 0.2}] 0.2 $dummy_top
rect metal4 [expr {$vmid_x - 0.3}] [expr {$last_tap - 0.2}] [expr {$vmid_x + 0.3}] [expr {$rows_top - 4.1 + 0.2}]

# ports in the schematic's order
set y0 [expr {[tcl::mathfunc::min {*}[dict values $group_bottom]] + 0.2}]
set y1 [expr {[tcl::mathfunc::max {*}[dict values $group_top]] - 0.2}]
pin p metal6 -$strip_out $y0 -$strip_in $y1
pin n metal6 $strip_in $y0 $strip_out $y1
pin vmid metal4 [expr {$vmid_x - 0.3}] [expr {$last_tap - 0.2}] [expr {$vmid_x + 0.3}] [expr {$rows_top - 4.1 + 0.2}]
pin vdd metal2 [expr {$vdd_x - 0.2}] [dict get $rail_y [expr {$bits - 1}]] [expr {$vdd_x + 0.2}] [dict get $rail_y 0]
pin vss metal4 -0.2 [expr {$last_tap - 0.2}] 0.2 [expr {$last_tap + 0.8}]

finish $cell
quit -noprompt
