source [file dirname [info script]]/draw.tcl

set bits 3
set cap_w 14.8
set cap_l 14.8
set switch_w 64
set switch_ng 16
set switch_l 0.13
set res_w 0.5
set res_l 77
set hold_w 1
set hold_l 0.13

set cell bank_hb
cellname create $cell
load $cell

# columns from the axis outward: switch, gate ring, bit lines, plate lines, caps, ground rail
set finger [expr {round(100.0 * $switch_w / $switch_ng) / 100.0}]
set pitch [expr {$switch_l + 0.38}]
set switch_half [expr {$switch_ng * $pitch / 2.0 + 0.15}]
set gate_y [expr {$finger / 2.0 + 0.22}]

# with gate contacts on top only the generator centres the poly, not the channel
set lift [expr {(0.22 + 0.08 + 0.07 - 0.18) / 2.0}]
set plate [expr {$cap_w / 2.0 + 0.6}]
set row [expr {2 * $plate + 1.0}]
proc bit_line {k} {
    global switch_half
    return [expr {$switch_half + 1.3 + $k * 0.7}]
}
proc plate_line {k} {
    global switch_half bits
    return [expr {$switch_half + 1.9 + $bits * 0.7 + $k * 1.4}]
}
set cap_x [expr {[plate_line [expr {$bits - 1}]] + 1.5 + $plate}]
set rail [expr {$cap_x + $plate + 1.5}]

# unit rows from the top, most significant bit first
set rows {}
for {set k [expr {$bits - 1}]} {$k >= 0} {incr k -1} {
    for {set unit 0} {$unit < (1 << $k)} {incr unit} {lappend rows $k}
}
set first {}
set index 0
foreach k $rows {
    set y [expr {-$index * $row}]
    if {![dict exists $first $k]} {dict set first $k $y}

    # mirrored caps, bottom plates tabbed to their bit's plate lines
    foreach side {-1 1} {
        device cap_cmim [expr {$side * $cap_x}] $y w $cap_w l $cap_l
        set line [expr {$side * [plate_line $k]}]
        rect metal5 [expr {$side * ($cap_x - $plate + 0.5)}] [expr {$y - 0.4}] [expr {$line - $side * 0.3}] [expr {$y + 0.4}]
        stack $line $y 0.4 0.4 4 5
    }

    # switch: drains up to the p plate line, sources down on first metal to the n plate line
    device sg13_lv_nmos 0 [expr {$y + $lift}] w $finger l $switch_l nf $switch_ng guard 0 conn_gates 1 botc 0 viagate 0 viasrc 0
    set top [expr {$y + $gate_y + 0.45}]
    set bottom [expr {$y - $finger / 2.0 - 0.4}]
    for {set i 0} {$i <= $switch_ng} {incr i} {
        set x [expr {($i - $switch_ng / 2.0) * $pitch}]
        if {$i % 2 == 0} {
            rect metal2 [expr {$x - 0.1}] $y [expr {$x + 0.1}] [expr {$top + 0.6}]
            rect via2 [expr {$x - 0.1}] [expr {$top + 0.1}] [expr {$x + 0.1}] [expr {$top + 0.5}]
        } else {
            rect metal1 [expr {$x - 0.13}] [expr {$bottom - 0.5}] [expr {$x + 0.13}] $y
        }
    }
    set strip [expr {$switch_ng * $pitch / 2.0}]
    set line [plate_line $k]
    rect metal3 [expr {-$line - 0.3}] $top [expr {$switch_half - 0.05}] [expr {$top + 0.6}]
    foreach layer {metal1 metal2} {
        rect $layer -$strip [expr {$bottom - 0.5}] $strip $bottom
    }
    foreach layer {via1 via2} {
        rect $layer -$strip [expr {$bottom - 0.35}] $strip [expr {$bottom - 0.15}]
    }
    rect metal3 -$strip [expr {$bottom - 0.5}] [expr {$line + 0.3}] $bottom
    stack -$line [expr {$top + 0.3}] 0.4 0.2 3 4
    stack $line [expr {$bottom - 0.25}] 0.4 0.2 3 4

    # gate ring to the bit lines on both sides
    foreach side {-1 1} {
        set bar [expr {$side * ($switch_half + 0.5)}]
        rect metal1 [expr {$bar - 0.15}] [expr {$y - 0.15}] [expr {$bar + 0.15}] [expr {$y + $gate_y + 0.08}]
        rect metal1 [expr {$side * $strip}] [expr {$y + $gate_y - 0.08}] $bar [expr {$y + $gate_y + 0.08}]
        set line [expr {$side * [bit_line $k]}]
        rect metal1 $bar [expr {$y - 0.15}] $line [expr {$y + 0.15}]
        stack $line $y 0.2 0.2 1 2
    }

    # substrate tap under the switch, tied to the rails
    set tap [expr {$bottom - 1.1}]
    ptap [expr {-$switch_half}] [expr {$tap - 0.15}] $switch_half [expr {$tap + 0.15}]
    rect metal1 -$rail [expr {$tap - 0.15}] $rail [expr {$tap + 0.15}]
    incr index
}
set array_bottom [expr {-($index - 1) * $row - $row / 2.0}]

# hold resistors: sp and sn plate lines land on their tops
set res_top [expr {$array_bottom - 1.0}]
set res_bottom [expr {$res_top - $res_l - 0.48}]
set res_y [expr {$res_top - $res_l / 2.0 - 0.24}]
for {set k 0} {$k < $bits} {incr k} {
    foreach side {-1 1} {
        set x [expr {$side * [plate_line $k]}]
        rect metal4 [expr {$x - 0.3}] $res_top [expr {$x + 0.3}] [expr {[dict get $first $k] + $gate_y + 1.5}]
        device rppd $x $res_y w $res_w l $res_l guard 0 bar 0 vias 0
        extblock [expr {$x - 0.45}] [expr {$res_y - $res_l / 2.0 - 0.63}] [expr {$x + 0.45}] [expr {$res_y + $res_l / 2.0 + 0.63}]
        stack $x $res_top 0.2 0.2 1 4
    }
}

# hold rows: the hold node between both resistors, a pmos from vmid and an nmos to vss
set hold_pitch [expr {$hold_l + 0.38}]
set hold_gate [expr {$hold_w / 2.0 + 0.22}]
set vmid_x -2.2
for {set k 0} {$k < $bits} {incr k} {
    set bus [expr {$res_bottom - 1.5 - $k * 5.0}]
    set y [expr {$bus - 1.8}]
    set tap [expr {$y - 1.9}]
    set line [plate_line $k]
    rect metal3 -$line [expr {$bus - 0.3}] $line [expr {$bus + 0.3}]
    foreach side {-1 1} {
        set x [expr {$side * $line}]
        stack $x $res_bottom 0.2 0.2 1 2
        rect metal2 [expr {$x - 0.2}] $bus [expr {$x + 0.2}] $res_bottom
        stack $x $bus 0.2 0.2 2 3

        set line_b [expr {$side * [bit_line $k]}]
        rect metal2 [expr {$line_b - 0.15}] [expr {$y - $hold_gate}] [expr {$line_b + 0.15}] [dict get $first $k]
        stack $line_b [expr {$y - $hold_gate}] 0.2 0.2 1 2
        rect metal1 $line_b [expr {$y - $hold_gate - 0.08}] [expr {$side * 1.6}] [expr {$y - $hold_gate + 0.08}]
    }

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

    # nmos on the right, source on a tap tied to the rail
    device sg13_lv_nmos 1.6 $y w $hold_w l $hold_l nf 1 guard 0 viagate 0
    rect metal1 1.3 [expr {$y + $hold_gate - 0.08}] 1.9 [expr {$y + $hold_gate + 0.24}]
    rect metal2 [expr {1.6 - $hold_pitch / 2.0 - 0.1}] $y [expr {1.6 - $hold_pitch / 2.0 + 0.1}] [expr {$bus + 0.3}]
    rect via2 [expr {1.6 - $hold_pitch / 2.0 - 0.1}] [expr {$bus - 0.2}] [expr {1.6 - $hold_pitch / 2.0 + 0.1}] [expr {$bus + 0.2}]
    rect metal2 [expr {1.6 + $hold_pitch / 2.0 - 0.1}] [expr {$tap - 0.2}] [expr {1.6 + $hold_pitch / 2.0 + 0.1}] $y
    ptap 1.0 [expr {$tap - 0.5}] 2.6 [expr {$tap + 0.5}]
    rect metal1 1.0 [expr {$tap - 0.15}] $rail [expr {$tap + 0.15}]
    rect via1 [expr {1.6 + $hold_pitch / 2.0 - 0.1}] [expr {$tap - 0.1}] [expr {1.6 + $hold_pitch / 2.0 + 0.1}] [expr {$tap + 0.1}]
}
set last_tap [expr {$res_bottom - 1.5 - ($bits - 1) * 5.0 - 3.7}]
set top_row [expr {$row / 2.0}]

# ground rails
foreach side {-1 1} {
    rect metal1 [expr {$side * $rail - 0.5}] [expr {$last_tap - 0.5}] [expr {$side * $rail + 0.5}] $top_row
}
set vmid_top [expr {$res_bottom - 1.5 - 3.7}]

# ports in the schematic's order
set bus_bottom [expr {-($index - 1) * $row}]
pin p metal6 [expr {-$cap_x - 2.0}] $bus_bottom [expr {-$cap_x + 2.0}] 0
pin n metal6 [expr {$cap_x - 2.0}] $bus_bottom [expr {$cap_x + 2.0}] 0
for {set k [expr {$bits - 1}]} {$k >= 0} {incr k -1} {
    set x [expr {-[bit_line $k]}]
    set y [dict get $first $k]
    pin b$k metal2 [expr {$x - 0.15}] [expr {$y - 1.0}] [expr {$x + 0.15}] $y
}
pin vmid metal4 [expr {$vmid_x - 0.3}] [expr {$last_tap}] [expr {$vmid_x + 0.3}] $vmid_top
pin vss metal1 [expr {-$rail - 0.5}] [expr {$last_tap - 0.5}] [expr {-$rail + 0.5}] $top_row

finish $cell
quit -noprompt
