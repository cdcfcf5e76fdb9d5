source [file dirname [info script]]/draw.tcl
set via_piece 5.0

set pair_w 140
set pair_ng 70
set pair_l 0.13
set tail_finger 5.0
set tail_l 0.5
set switch_l 0.13
set cap_w 36
set cap_l 36
set res_w 0.5
set res_l 19

# segment, tail gate, switch gate, fingers
set segments {
    {base vb on 80}
    {s2 vbq s2 60}
    {s1 vbq s1 30}
    {s0 vbq s0 15}
}
set tail_ends {-1 vb 1 vbq}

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

# tail: in each half a row of tail fingers over a row of switch fingers on the same
# pitch, so that each tail source stripe runs straight down to its switch's drain;
# the halves mirror about the vss bus, with the tail drains outward
set tail_pitch [expr {$tail_l + 0.38}]
set tail_gate_y [expr {$tail_finger / 2.0 + 0.22}]
set stripe_span [expr {$tail_finger / 2.0 - 0.09}]
set tail_gap 1.4
set tail_bus_top {-4.4 -3.0}
set row_top -7.2
set switch_top [expr {$row_top - $tail_finger - $tail_gap}]
set vss_middle [expr {$switch_top - 4.2}]
set vss_bus [list [expr {$vss_middle - 2.0}] [expr {$vss_middle + 2.0}]]
set tap_rows [list [expr {$vss_middle - 0.15}] [expr {$vss_middle + 0.15}]]
set switch_bottom [expr {2 * $vss_middle - $switch_top}]
set row_bottom [expr {2 * $vss_middle - $row_top}]
set tail_bus_bottom [list [expr {$row_bottom - $tail_gate_y - 2.1}] [expr {$row_bottom - $tail_gate_y - 0.7}]]

# each half takes half of every segment; the segment with an odd count goes last,
# with its larger part in the top half
proc plan_row {pieces} {
    set stripes {}
    set fingers {}
    set runs {}
    set last -1
    set type none
    foreach piece $pieces {
        lassign $piece segment count
        if {$count == 0} continue
        if {$type eq "outer"} {
            set at $last
        } else {
            # two source stripes of different segments may not share diffusion
            if {$type ne "none"} {
                lappend runs [list $first $last]
            }
            set at [expr {$last + 1}]
            set first $at
            set type [expr {$count % 2 ? $segment : "outer"}]
            lappend stripes [list $at $type]
        }
        for {set k 0} {$k < $count} {incr k} {
            lappend fingers [list [expr {$at + $k}] $segment]
            set type [expr {$type eq "outer" ? $segment : "outer"}]
            lappend stripes [list [expr {$at + $k + 1}] $type]
        }
        set last [expr {$at + $count}]
    }
    lappend runs [list $first $last]
    return [list $stripes $fingers $runs $last]
}

set top_pieces {}
set bottom_pieces {}
foreach segment $segments {
    lassign $segment name tail_gate switch_gate count
    lappend top_pieces [list $name [expr {($count + 1) / 2}]]
    lappend bottom_pieces [list $name [expr {$count / 2}]]
}
set plans [list [plan_row $top_pieces] [plan_row $bottom_pieces]]
set row_stripes [lindex $plans 0 3]
set row_half [expr {$row_stripes * $tail_pitch / 2.0 + 0.15}]
set strap [expr {$row_half + 2.0}]
set rail [expr {max($pair_edge, $strap + 0.4) + 2.0}]

proc stripe_x {index} {
    global row_stripes tail_pitch
    return [expr {($index - $row_stripes / 2.0) * $tail_pitch}]
}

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


# tail and switch rows of both halves, then the gate bars of each segment
set tail_end [expr {$row_half + 0.5}]
set switch_end [expr {$row_half + 1.2}]
set sources {}
set drains {}
set links {}
set joins {}
set switch_bars {}
foreach plan $plans y_tail [list $row_top $row_bottom] y_switch [list $switch_top $switch_bottom] direction {1 -1} {
    lassign $plan stripes fingers runs
    set drain_bus [expr {$direction > 0 ? $tail_bus_top : $tail_bus_bottom}]
    set drain_end [lindex $drain_bus [expr {$direction > 0 ? 1 : 0}]]
    # the two halves' source stripes meet only where both halves have one
    set source_end [expr {$vss_middle - $direction * 1.5}]
    set source_cut [expr {$vss_middle - $direction * 1.4}]
    set half [expr {$tail_finger / 2.0}]
    foreach run $runs {
        lassign $run run_first run_last
        foreach y [list $y_tail $y_switch] {
            rect ndiff [expr {[stripe_x $run_first] - 0.15}] [expr {$y - $half}] [expr {[stripe_x $run_last] + 0.15}] [expr {$y + $half}]
        }
    }

    # tail gates reach their bar on the outer side, switch gates theirs on the bus side
    foreach finger $fingers {
        set x [expr {[stripe_x [lindex $finger 0]] + $tail_pitch / 2.0}]
        set y0 [expr {$y_tail - $direction * ($half + 0.18)}]
        set y1 [expr {$y_tail + $direction * ($half + 0.37)}]
        rect poly [expr {$x - $tail_l / 2.0}] $y0 [expr {$x + $tail_l / 2.0}] $y1
        set y0 [expr {$y_switch + $direction * ($half + 0.18)}]
        set y1 [expr {$y_switch - $direction * ($half + 0.37)}]
        rect poly [expr {$x - $switch_l / 2.0}] $y0 [expr {$x + $switch_l / 2.0}] $y1
    }

    foreach stripe $stripes {
        lassign $stripe index type
        set x [expr {[stripe_x $index]}]
        foreach y [list $y_tail $y_switch] {
            rect ndc [expr {$x - 0.08}] [expr {$y - $stripe_span}] [expr {$x + 0.08}] [expr {$y + $stripe_span}]
            rect metal1 [expr {$x - 0.13}] [expr {$y - $stripe_span - 0.05}] [expr {$x + 0.13}] [expr {$y + $stripe_span + 0.05}]
            rect via1 [expr {$x - 0.1}] [expr {$y - $stripe_span + 0.05}] [expr {$x + 0.1}] [expr {$y + $stripe_span - 0.05}]
            rect metal2 [expr {$x - 0.1}] [expr {$y - $stripe_span}] [expr {$x + 0.1}] [expr {$y + $stripe_span}]
        }
        if {$type eq "outer"} {
            rect metal2 [expr {$x - 0.1}] $y_tail [expr {$x + 0.1}] $drain_end
            rect via2 [expr {$x - 0.1}] [expr {[lindex $drain_bus 0] + 0.1}] [expr {$x + 0.1}] [expr {[lindex $drain_bus 1] - 0.1}]
            rect metal2 [expr {$x - 0.1}] $y_switch [expr {$x + 0.1}] $source_end
            rect via2 [expr {$x - 0.1}] $source_cut [expr {$x + 0.1}] [expr {$vss_middle + $direction * 1.9}]
            dict incr sources [format %.3f $x]
            if {$direction < 0} {
                lappend drains $x
            }
        } else {
            # segment source: tail source straight down to the switch drain
            set y0 [expr {$y_tail - $direction * ($stripe_span + 0.05)}]
            set y1 [expr {$y_switch + $direction * ($stripe_span + 0.05)}]
            rect metal1 [expr {$x - 0.13}] $y0 [expr {$x + 0.13}] $y1
            rect metal2 [expr {$x - 0.1}] $y_tail [expr {$x + 0.1}] $y_switch
        }
    }

    # each segment's source stripes joined in the gap, its switch gates on a bar
    set gap_y [expr {$y_tail - $direction * ($half + $tail_gap / 2.0)}]
    set tail_bar [expr {$y_tail + $direction * $tail_gate_y}]
    set switch_bar [expr {$y_switch - $direction * $tail_gate_y}]
    set groups {}
    foreach segment $segments {
        lassign $segment name tail_gate switch_gate
        set own {}
        foreach stripe $stripes {
            if {[lindex $stripe 1] eq $name} {
                lappend own [stripe_x [lindex $stripe 0]]
            }
        }
        set gates {}
        foreach finger $fingers {
            if {[lindex $finger 1] eq $name} {
                lappend gates [expr {[stripe_x [lindex $finger 0]] + $tail_pitch / 2.0}]
            }
        }
        if {$gates eq {}} continue
        set left [lindex $gates 0]
        set right [lindex $gates end]
        rect metal1 [expr {[lindex $own 0] - 0.13}] [expr {$gap_y - 0.3}] [expr {[lindex $own end] + 0.13}] [expr {$gap_y + 0.3}]

        set x0 [expr {$left - $switch_l / 2.0 - 0.2}]
        set x1 [expr {$right + $switch_l / 2.0 + 0.2}]
        rect poly $x0 [expr {$switch_bar - 0.15}] $x1 [expr {$switch_bar + 0.15}]
        rect pc [expr {$x0 + 0.07}] [expr {$switch_bar - 0.08}] [expr {$x1 - 0.07}] [expr {$switch_bar + 0.08}]

        # links to the other half at source stripes, where the bus has no stripe
        set link [lindex $own [expr {[llength $own] / 2}]]
        dict lappend links $name [list $link $switch_bar]
        dict lappend joins $name [list $own $gap_y]
        set bar_start [expr {min($x0 + 0.02, $link - 0.13)}]
        set bar_end [expr {$name eq [lindex $segments end 0] ? $switch_end : max($x1 - 0.02, $link + 0.13)}]
        rect metal1 $bar_start [expr {$switch_bar - 0.08}] $bar_end [expr {$switch_bar + 0.08}]
        if {$direction > 0} {
            dict set switch_bars $switch_gate [list $bar_start [expr {$switch_bar - 0.08}] $bar_end [expr {$switch_bar + 0.08}]]
        }

        if {[dict exists $groups $tail_gate]} {
            dict set groups $tail_gate [list [lindex [dict get $groups $tail_gate] 0] $right]
        } else {
            dict set groups $tail_gate [list $left $right]
        }
    }

    # tail gate bars, one for each tail line, out to the end bars
    foreach {line extent} $groups {
        lassign $extent left right
        set x0 [expr {$left - $tail_l / 2.0}]
        set x1 [expr {$right + $tail_l / 2.0}]
        rect poly $x0 [expr {$tail_bar - 0.15}] $x1 [expr {$tail_bar + 0.15}]
        rect pc [expr {$x0 + 0.07}] [expr {$tail_bar - 0.08}] [expr {$x1 - 0.07}] [expr {$tail_bar + 0.08}]
        set m0 [expr {$x0 + 0.02}]
        set m1 [expr {$x1 - 0.02}]
        foreach end {-1 1} {
            if {[dict get $tail_ends $end] eq $line} {
                set bar [expr {$end * $tail_end}]
                if {$end < 0} {
                    set m0 [expr {$bar - 0.15}]
                } else {
                    set m1 [expr {$bar + 0.15}]
                }
                stack $bar $tail_bar 0.2 0.2 1 2
            }
        }
        rect metal1 $m0 [expr {$tail_bar - 0.08}] $m1 [expr {$tail_bar + 0.08}]
    }
}
foreach end {-1 1} {
    set bar [expr {$end * $tail_end}]
    rect metal2 [expr {$bar - 0.2}] [expr {$row_bottom - $tail_gate_y}] [expr {$bar + 0.2}] [expr {$row_top + $tail_gate_y}]
}

# switch gates of the two halves joined through the bus on second metal, each
# through a tab off its bar; the last segment's bars meet beyond the row end
foreach {name ends} $links {
    if {$name eq [lindex $segments end 0]} {
        set x $switch_end
        set vias {}
        foreach end $ends {
            stack $x [lindex $end 1] 0.2 0.2 1 2
            lappend vias [lindex $end 1]
        }
    } else {
        set x [lindex $ends 0 0]
        set vias {}
        foreach end $ends direction {1 -1} {
            set via [expr {[lindex $end 1] - $direction * 0.45}]
            rect metal1 [expr {$x - 0.2}] [lindex $end 1] [expr {$x + 0.2}] $via
            stack $x $via 0.2 0.2 1 2
            lappend vias $via
        }
    }
    rect metal2 [expr {$x - 0.1}] [lindex $vias 1] [expr {$x + 0.1}] [lindex $vias 0]
}

# each segment's sources of the two halves joined the same way, on a source stripe
# carried through the switch row, or beyond the row end for the last segment, whose
# halves have their source stripes on opposite places
set join_end [expr {$row_half + 1.9}]
foreach {name ends} $joins {
    lassign $ends top bottom
    if {$name eq [lindex $segments end 0]} {
        foreach end $ends {
            lassign $end own y
            rect metal1 [lindex $own end] [expr {$y - 0.3}] $join_end [expr {$y + 0.3}]
            stack $join_end $y 0.2 0.2 1 2
        }
        rect metal2 [expr {$join_end - 0.1}] [lindex $bottom 1] [expr {$join_end + 0.1}] [lindex $top 1]
    } else {
        set x [lindex $top 0 0]
        if {$x == [lindex [dict get $links $name] 0 0]} {
            error "segment $name has a single source stripe"
        }
        rect metal2 [expr {$x - 0.1}] [expr {$switch_bottom + $stripe_span}] [expr {$x + 0.1}] [expr {$switch_top - $stripe_span}]
    }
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

# every switch source stripe meets the tap strip between the halves
foreach x [dict keys $sources] {
    rect via1 [expr {$x - 0.1}] [expr {[lindex $tap_rows 0] + 0.05}] [expr {$x + 0.1}] [expr {[lindex $tap_rows 1] - 0.05}]
}

# each segment from its tail sources to the rails: the source contacts of its tail
# fingers and the drain contacts of its switch fingers, joined by their stripes, the
# switch's source contacts and first-metal cuts, the second-metal cuts of the source
# stripes in the bus, shared where both halves have one, then three metals along the
# bus. A source stripe shared by two segments counts for each by its fingers.
set stripe_contacts [expr {int((2 * $stripe_span - 0.16) / 0.34) + 1}]
set stripe_via1 [cuts 0.2 [expr {2 * $stripe_span - 0.1}]]
set shared_cuts [cuts 0.2 3.8]
set half_cuts [cuts 0.2 3.3]
set bus_sheet [expr {0.088 / 3.0}]
set stripe_sheet [expr {1.0 / (0.26 / 0.11 + 0.2 / 0.088)}]
set stripe_metal [expr {$stripe_sheet * ($tail_gap + 0.1 + 4.0 * $stripe_span / 3.0)}]
foreach segment $segments {
    set name [lindex $segment 0]
    set own 0
    set via1 0.0
    set contacts 0.0
    set share {}
    foreach plan $plans {
        lassign $plan stripes fingers
        set types {}
        foreach stripe $stripes {
            dict set types [lindex $stripe 0] [lindex $stripe 1]
        }
        set users {}
        foreach finger $fingers {
            lassign $finger index owner
            foreach side [list $index [expr {$index + 1}]] {
                if {[dict get $types $side] eq "outer"} {
                    dict lappend users $side $owner
                }
            }
        }
        foreach {side owners} $users {
            set part [expr {double([llength [lsearch -all $owners $name]]) / [llength $owners]}]
            set via1 [expr {$via1 + $part * $stripe_via1}]
            set contacts [expr {$contacts + $part * $stripe_contacts}]
            set x [format %.3f [stripe_x $side]]
            dict set share $x [expr {([dict exists $share $x] ? [dict get $share $x] : 0) + $part}]
        }
        foreach stripe $stripes {
            if {[lindex $stripe 1] eq $name} {
                incr own
            }
        }
    }
    set via2 0.0
    set taps {}
    foreach {x part} $share {
        if {$part > 0} {
            set count [expr {[dict get $sources $x] == 2 ? $shared_cuts : $half_cuts}]
            set via2 [expr {$via2 + $part / [dict get $sources $x] * $count}]
            lappend taps $x
        }
    }
    set bus_metal [bus_ohm $taps [expr {$rail - 0.5}] [expr {[lindex $vss_bus 1] - [lindex $vss_bus 0]}] $bus_sheet]
    set own_contacts [expr {$own * $stripe_contacts}]
    report "tail $name to vss" [list [expr {int($via1)}] [expr {int($via2)}]] \
        [list $own_contacts $own_contacts [expr {int($contacts)}]] [expr {$bus_metal + $stripe_metal / $own}]
}

# bottom tail row to the top bus: its drain contacts and cuts, the bus on three
# metals to both columns, then each column's two pads of cuts and its fourth metal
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
foreach end {-1 1} {
    set line [dict get $tail_ends $end]
    if {$end > 0 && $line eq [dict get $tail_ends -1]} continue
    set bar [expr {$end * $tail_end}]
    pin $line metal2 [expr {$bar - 0.2}] [expr {$row_bottom - $tail_gate_y}] [expr {$bar + 0.2}] [expr {$row_top + $tail_gate_y}]
}
pin tail metal3 -$span [lindex $source_bus 0] $span [lindex $source_bus 1]
foreach segment $segments {
    set gate [lindex $segment 2]
    pin $gate metal1 {*}[dict get $switch_bars $gate]
}
foreach end {-1 1} {
    pin vss metal4 [expr {$end * $rail}] [lindex $tail_bus_bottom 0] [expr {$end * ($rail - 1.0)}] [lindex $tap_pair 1]
}

finish core_hb
quit -noprompt
