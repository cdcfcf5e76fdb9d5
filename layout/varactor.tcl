source [file dirname [info script]]/draw.tcl
set via_piece 5.0

set var_w 160.0
set var_l 0.4
set var_ng 50
set cap_w 57.75
set cap_l 57.75
set res_w 0.5
set res_l 95
set res_count 32

cellname create varactor
load varactor

# the two sides share one row of fingers, gp on the even ones and gn on the odd
# ones, so that the differential channel current returns through the shared
# source and drain stripes and never along the vtune wiring
set fingers [expr {2 * $var_ng}]
set finger [expr {$var_w / $var_ng}]
set half [expr {$finger / 2.0}]
set pitch [expr {$var_l + 0.38}]
set first [expr {-$fingers * $pitch / 2.0}]
set last [expr {-$first}]
set sd [contacts $finger 9 -1]
fingers x $first 0 $fingers $finger $var_l $sd $sd 0.18 0.18

# vtune on second metal across every stripe, dc only
for {set i 0} {$i <= $fingers} {incr i} {
    stack [expr {$first + $i * $pitch}] 0 0.2 0.2 1 2
}
rect metal2 [expr {$first - 1.0}] -0.2 [expr {$last + 0.2}] 0.2

# gate bars: poly, a row of poly contacts, then a via row on every level up to
# the coupling capacitor's bottom plate over the whole bar
set bar_in [expr {$half + 0.43}]
set bar_mid [expr {$bar_in + 0.15}]
set left [expr {$first + $pitch / 2.0 - $var_l / 2.0}]
set right [expr {$last - $pitch / 2.0 + $var_l / 2.0}]
set plate [expr {$cap_w / 2.0 + 0.6}]
set cap_y [expr {$bar_mid + 1.2 + $plate}]
set cap_far [expr {$cap_y + 2.0 * $plate + 0.6}]
set strap_x [expr {-$cap_w / 2.0 + 0.7}]
set strip [format %.2f [expr {100.0 * 2.6 / ($cap_w - 0.4)}]]
set contacts_pc 0
set cuts 0
foreach side {1 -1} parity {0 1} {
    for {set j $parity} {$j < $fingers} {incr j 2} {
        set u [expr {$first + ($j + 0.5) * $pitch}]
        rect poly [expr {$u - $var_l / 2.0}] [expr {$side * ($half + 0.1)}] \
            [expr {$u + $var_l / 2.0}] [expr {$side * ($bar_in + 0.3)}]
    }
    set y [expr {$side * $bar_mid}]
    rect poly $left [expr {$y - 0.15}] $right [expr {$y + 0.15}]
    rect pc [expr {$left + 0.07}] [expr {$y - 0.08}] [expr {$right - 0.07}] [expr {$y + 0.08}]
    rect metal1 [expr {$left + 0.02}] [expr {$y - $side * 0.08}] [expr {$right - 0.02}] [expr {$y + $side * 0.72}]
    set via_y [expr {$y + $side * 0.42}]
    stack 0 $via_y [expr {$right - $left - 0.4}] 0.3 1 5
    rect metal5 [expr {$left + 0.1}] $via_y [expr {$right - 0.1}] [expr {$side * ($cap_y - $plate + 1.0)}]

    # coupling cap in two devices (the kit's largest MIM is 75 um square), bottom
    # plates on the gate, top plates contacted along one edge and joined on top metal
    foreach y [list $cap_y $cap_far] {
        device cap_cmim 0 [expr {$side * $y}] w $cap_w l $cap_l ccov [expr {$side > 0 ? "+" : "-"}]$strip
    }
    rect metal5 [expr {-$plate}] [expr {$side * $cap_y}] $plate [expr {$side * $cap_far}]
    set x0 [expr {$side * $strap_x}]
    set x1 [expr {$side * ($strap_x + 6.0)}]
    rect metal6 $x0 [expr {$side * $cap_y}] $x1 [expr {$side * $cap_far}]

    set contacts_pc [expr {$contacts_pc + int(($right - $left - 0.14 - 0.16) / 0.34) + 1}]
    set cuts [expr {$cuts + [cuts [expr {$right - $left - 0.4}] 0.3]}]
}

# bias chains beside the capacitors, joined in pairs so that both free ends
# face the row: the first segment meets the gate bar, the last one vref
set chain_x [expr {max($plate, $last) + 2.5}]
set chain_top 0
foreach side {1 -1} {
    set head [expr {$side * $bar_mid}]
    set res_y [expr {$head + $side * ($res_l / 2.0 + 0.24)}]
    set far [expr {$head + $side * ($res_l + 0.48)}]
    for {set k 0} {$k < $res_count} {incr k} {
        set x [expr {$chain_x + $k * 1.4}]
        device rppd $x $res_y w $res_w l $res_l guard 0 bar 0 vias 0
        extblock [expr {$x - 0.45}] [expr {$res_y - $res_l / 2.0 - 0.63}] \
            [expr {$x + 0.45}] [expr {$res_y + $res_l / 2.0 + 0.63}]
        if {$k % 2 == 0 && $k + 1 < $res_count} {
            rect metal1 [expr {$x - 0.23}] [expr {$far - 0.14}] [expr {$x + 1.63}] [expr {$far + 0.14}]
        }
        if {$k % 2 == 1 && $k + 1 < $res_count} {
            rect metal1 [expr {$x - 0.23}] [expr {$head - 0.14}] [expr {$x + 1.63}] [expr {$head + 0.14}]
        }
    }
    rect metal1 [expr {$right - 0.1}] [expr {$head - 0.14}] [expr {$chain_x + 0.23}] [expr {$head + 0.14}]
}
set vref_x [expr {$chain_x + ($res_count - 1) * 1.4}]
rect metal1 [expr {$vref_x - 0.23}] [expr {-$bar_mid - 0.14}] [expr {$vref_x + 0.23}] [expr {$bar_mid + 0.14}]

# substrate ties: a tap at the start of the row, and a strip along each side 2 um
# beyond the gate bar's first metal, joined to it, so that every part of the row's
# diffusion is within 5 um of a tie (LU.b asks for 20 um); the strips add about
# 0.6 fF to each gate in Magic's extraction
set tap [expr {$first - 1.0}]
set tie_in [expr {$bar_mid + 0.72 + 2.0}]
set tie_out [expr {$tie_in + 0.3}]
ptap [expr {$tap - 0.6}] [expr {-$tie_out}] $tap $tie_out
ptap $tap $tie_in [expr {$last + 0.3}] $tie_out
ptap $tap [expr {-$tie_out}] [expr {$last + 0.3}] [expr {-$tie_in}]

# ports in the schematic's order
set gap [expr {($cap_y + $cap_far) / 2.0}]
pin p metal6 $strap_x [expr {$gap - 1}] [expr {$strap_x + 6.0}] [expr {$gap + 1}]
pin n metal6 [expr {-$strap_x - 6.0}] [expr {-$gap - 1}] [expr {-$strap_x}] [expr {-$gap + 1}]
pin vtune metal2 [expr {$first - 1.0}] -0.2 [expr {$first - 0.4}] 0.2
pin vref metal1 [expr {$vref_x - 0.23}] -0.14 [expr {$vref_x + 0.23}] 0.14
pin vss metal1 [expr {$tap - 0.6}] [expr {-$half}] $tap $half

# gate resistance of each side: the poly of one finger from its contacted end
# (7 ohm a square, a third of its width and its whole extension), the poly
# contacts at 15 ohm and the via rows at 9 ohm a cut on four levels
set finger_ohm [expr {7.0 * ($finger / 3.0 + 0.58) / $var_l}]
set gate_ohm [expr {$finger_ohm / $var_ng + 15.0 / ($contacts_pc / 2) + 4 * 9.0 / ($cuts / 2)}]
puts [format "varactor gate: %d fingers a side, %d poly contacts and %d cuts a level a side, %.2f ohm a side" \
    $var_ng [expr {$contacts_pc / 2}] [expr {$cuts / 2}] $gate_ohm]

finish varactor
quit -noprompt
