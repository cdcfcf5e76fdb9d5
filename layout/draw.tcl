# drawing primitives shared by the cell scripts, all in microns

# Magic's resistance extraction joins each via area to its metals at one point, so a
# cell that sets via_piece gets its long Via1 to Via4 areas painted as pieces of at
# most that length, 0.3 um apart, and the extraction sees them spread out
set via_piece 0
set via_gap 0.3

proc pieces {length} {
    global via_piece via_gap
    if {$via_piece <= 0 || $length <= $via_piece} {
        return 1
    }
    return [expr {int(ceil(($length + $via_gap) / ($via_piece + $via_gap)))}]
}

proc rect {layer x0 y0 x1 y1} {
    global via_gap
    set left [expr {min($x0, $x1)}]
    set bottom [expr {min($y0, $y1)}]
    set right [expr {max($x0, $x1)}]
    set top [expr {max($y0, $y1)}]
    set along_x [expr {$right - $left >= $top - $bottom}]
    set length [expr {$along_x ? $right - $left : $top - $bottom}]
    set count [expr {[regexp {^via[1-4]$} $layer] ? [pieces $length] : 1}]
    set piece [expr {($length - ($count - 1) * $via_gap) / $count}]
    for {set k 0} {$k < $count} {incr k} {
        set start [expr {$k * ($piece + $via_gap)}]
        if {$along_x} {
            box values [expr {$left + $start}]um ${bottom}um [expr {$left + $start + $piece}]um ${top}um
        } else {
            box values ${left}um [expr {$bottom + $start}]um ${right}um [expr {$bottom + $start + $piece}]um
        }
        paint $layer
    }
}

# a kit device with its own origin at x y, mirrored left to right after "h"
proc device {type x y args} {
    set orient 0
    if {[lindex $args 0] eq "h"} {
        set orient h
        set args [lrange $args 1 end]
    }
    set name [magic::gencell_makecell sg13g2::$type {*}$args]
    box values 0 0 0 0
    getcell $name $orient child 0 0 parent ${x}um ${y}um
}

# cuts from metal low to metal high, centred on x y, with pads on every metal
proc stack {x y width height low high} {
    set hw [expr {$width / 2.0}]
    set hh [expr {$height / 2.0}]
    for {set level $low} {$level < $high} {incr level} {
        rect metal$level [expr {$x - $hw - 0.1}] [expr {$y - $hh - 0.1}] \
            [expr {$x + $hw + 0.1}] [expr {$y + $hh + 0.1}]
        rect metal[expr {$level + 1}] [expr {$x - $hw - 0.1}] [expr {$y - $hh - 0.1}] \
            [expr {$x + $hw + 0.1}] [expr {$y + $hh + 0.1}]
        rect via$level [expr {$x - $hw}] [expr {$y - $hh}] [expr {$x + $hw}] [expr {$y + $hh}]
    }
}

proc pin {name layer x0 y0 x1 y1} {
    rect $layer $x0 $y0 $x1 $y1
    label $name c $layer
    port make
}

# substrate tap strip with its first metal
proc ptap {x0 y0 x1 y1} {
    rect psd $x0 $y0 $x1 $y1
    rect psc [expr {$x0 + 0.07}] [expr {$y0 + 0.07}] [expr {$x1 - 0.07}] [expr {$y1 - 0.07}]
    rect metal1 $x0 $y0 $x1 $y1
}

# rppd bodies get no EXTBlock from the kit's Magic deck, so mark them for GDS output
set extblock {}
proc extblock {x0 y0 x1 y1} {
    global extblock
    foreach value [list $x0 $y0 $x1 $y1] {
        lappend extblock [format %.3f $value]
    }
}

proc finish {cell} {
    global extblock
    if {$extblock ne {}} {
        # Magic keeps only part of the hints when the property is first set, so it
        # is set twice
        property MASKHINTS_EXTBLOCK $extblock
        property MASKHINTS_EXTBLOCK $extblock
    }
    gds write build/layout/$cell.gds
}

# paint in a frame where u runs along a finger stack and v along each finger;
# "x" stacks the fingers along x (gates vertical), "y" along y (gates horizontal)
proc frect {stack layer u0 v0 u1 v1} {
    if {$stack eq "x"} {
        rect $layer $u0 $v0 $u1 $v1
    } else {
        rect $layer $v0 $u0 $v1 $u1
    }
}

# nmos fingers drawn by hand, so that each stripe gets contacts over its own part
# of the finger only; stripe i sits at u0 + i * pitch, and contacts and first metal
# cover v from lo to hi of the even or odd entry ({} leaves a stripe bare);
# the gates reach gate_lo below and gate_hi above the diffusion
proc fingers {stack u0 v0 n w l even odd {gate_lo 0.18} {gate_hi 0.18} {type n}} {
    set pitch [expr {$l + 0.38}]
    set half [expr {$w / 2.0}]
    set last [expr {$u0 + $n * $pitch}]
    frect $stack ${type}diff [expr {$u0 - 0.15}] [expr {$v0 - $half}] [expr {$last + 0.15}] [expr {$v0 + $half}]
    for {set j 0} {$j < $n} {incr j} {
        set u [expr {$u0 + ($j + 0.5) * $pitch}]
        frect $stack poly [expr {$u - $l / 2.0}] [expr {$v0 - $half - $gate_lo}] \
            [expr {$u + $l / 2.0}] [expr {$v0 + $half + $gate_hi}]
    }
    for {set i 0} {$i <= $n} {incr i} {
        set u [expr {$u0 + $i * $pitch}]
        set span [expr {$i % 2 == 0 ? $even : $odd}]
        if {$span eq {}} continue
        lassign $span lo hi
        frect $stack ${type}dc [expr {$u - 0.08}] [expr {$v0 + $lo}] [expr {$u + 0.08}] [expr {$v0 + $hi}]
        frect $stack metal1 [expr {$u - 0.08}] [expr {$v0 + $lo - 0.05}] [expr {$u + 0.08}] [expr {$v0 + $hi + 0.05}]
    }
    return $pitch
}

# contact span of k contacts from one end of a finger of width w: low end with -1, high with 1
proc contacts {w k end} {
    set length [expr {0.16 + ($k - 1) * 0.34}]
    set edge [expr {$w / 2.0 - 0.07}]
    if {$end < 0} {
        return [list [expr {-$edge}] [expr {-$edge + $length}]]
    }
    return [list [expr {$edge - $length}] $edge]
}

# cuts that Magic's output rules place in a via area of w by h (border 5 nm, 0.19 um
# cuts at 0.22 um spacing, or 0.29 um once the area is 1.42 um across both ways),
# painted in pieces where via_piece asks for them
proc cuts {w h} {
    global via_gap
    set along_x [expr {$w >= $h}]
    set length [expr {$along_x ? $w : $h}]
    set count [pieces $length]
    set piece [expr {($length - ($count - 1) * $via_gap) / $count}]
    if {$along_x} {
        set w $piece
    } else {
        set h $piece
    }
    set space [expr {$w >= 1.42 && $h >= 1.42 ? 0.29 : 0.22}]
    foreach size [list $w $h] {
        set count [expr {$count * max(0, int(($size - 0.01 + $space) / (0.19 + $space) + 1e-6))}]
    }
    return $count
}

# metal low to metal high over a rectangle, with a via area on every level inset by
# 0.1 um for the end caps; returns the cuts of one level
proc wall {x0 y0 x1 y1 low high} {
    set left [expr {min($x0, $x1)}]
    set right [expr {max($x0, $x1)}]
    set bottom [expr {min($y0, $y1)}]
    set top [expr {max($y0, $y1)}]
    for {set level $low} {$level <= $high} {incr level} {
        rect metal$level $left $bottom $right $top
    }
    for {set level $low} {$level < $high} {incr level} {
        rect via$level [expr {$left + 0.1}] [expr {$bottom + 0.1}] [expr {$right - 0.1}] [expr {$top - 0.1}]
    }
    return [cuts [expr {$right - $left - 0.2}] [expr {$top - $bottom - 0.2}]]
}

# cuts of one TopVia1 area (0.42 um cuts at 0.42 um spacing, 0.1 um border)
proc topcuts {w h} {
    set count 1
    foreach size [list $w $h] {
        set count [expr {$count * max(0, int(($size - 0.2 + 0.42) / 0.84 + 1e-6))}]
    }
    return $count
}

# series resistance of an RF path from the kit's extraction tables: 9 ohm a Via1 to
# Via4 cut, 2.2 ohm a TopVia1 cut and 17 ohm a diffusion contact; vias lists the cuts
# of each level in series, a TopVia1 level as "top N", and contacts the diffusion
# contacts of each row in series; metal adds a wire estimate
proc report {name vias {contacts 0} {metal 0}} {
    set ohm 0.0
    set counts {}
    foreach level $vias {
        if {[lindex $level 0] eq "top"} {
            set ohm [expr {$ohm + 2.2 / [lindex $level 1]}]
            lappend counts T[lindex $level 1]
        } else {
            set ohm [expr {$ohm + 9.0 / $level}]
            lappend counts $level
        }
    }
    set line [format "rf path %-14s" $name]
    if {$counts ne {}} {
        append line [format " cuts %-20s vias %.3f ohm" [join $counts /] $ohm]
    }
    set contact_ohm 0.0
    foreach count $contacts {
        if {$count > 0} {
            set contact_ohm [expr {$contact_ohm + 17.0 / $count}]
        }
    }
    if {$contact_ohm > 0} {
        append line [format " %s diffusion contacts %.3f ohm" [join $contacts /] $contact_ohm]
    }
    if {$metal > 0} {
        set total [expr {$ohm + $contact_ohm + $metal}]
        append line [format " metal %.3f ohm, %.3f ohm in all" $metal $total]
    }
    puts $line
}

# resistance of a bus of width w and sheet resistance sheet, both ends at
# +-half grounded, fed with equal currents at the positions in taps, weighted by
# the power it dissipates
proc bus_ohm {taps half w sheet} {
    set r [expr {$sheet / $w}]
    set n [llength $taps]
    set sum 0.0
    foreach a $taps {
        foreach b $taps {
            set low [expr {min($a, $b) + $half}]
            set high [expr {$half - max($a, $b)}]
            set sum [expr {$sum + $r * $low * $high / (2.0 * $half)}]
        }
    }
    return [expr {$sum / ($n * $n)}]
}

# inverter of n fingers with gates vertical: nmos fingers of wn centred on y, pmos
# fingers of wp above, sources out to a vss rail below and a vdd rail above; the
# input is a poly contact left of the first finger at the height returned first, the
# output a first-metal bar over the gap at the height returned second
proc inverter {x y n wn wp} {
    set gap 1.6
    set pitch 0.51
    set yp [expr {$y + $wn / 2.0 + $gap + $wp / 2.0}]
    set mid [expr {$y + $wn / 2.0 + $gap / 2.0}]
    set nspan [list [expr {0.07 - $wn / 2.0}] [expr {$wn / 2.0 - 0.07}]]
    set pspan [list [expr {0.07 - $wp / 2.0}] [expr {$wp / 2.0 - 0.07}]]
    fingers x $x $y $n $wn 0.13 $nspan $nspan 0.18 [expr {$gap / 2.0 + 0.15}] n
    fingers x $x $yp $n $wp 0.13 $pspan $pspan [expr {$gap / 2.0 + 0.15}] 0.18 p
    set right [expr {$x + ($n - 0.5) * $pitch + 0.065}]
    rect poly [expr {$x - 0.6}] [expr {$mid - 0.45}] $right [expr {$mid - 0.15}]
    rect poly [expr {$x - 0.6}] [expr {$mid - 0.45}] [expr {$x - 0.3}] [expr {$mid + 0.15}]
    rect pc [expr {$x - 0.53}] [expr {$mid - 0.08}] [expr {$x - 0.37}] [expr {$mid + 0.08}]
    rect metal1 [expr {$x - 0.58}] [expr {$mid - 0.13}] [expr {$x - 0.32}] [expr {$mid + 0.25}]
    set out [expr {$mid + 0.35}]
    for {set i 0} {$i <= $n} {incr i} {
        set u [expr {$x + $i * $pitch}]
        if {$i % 2 == 1} {
            rect metal1 [expr {$u - 0.08}] [expr {$y - $wn / 2.0 + 0.02}] [expr {$u + 0.08}] [expr {$yp + $wp / 2.0 - 0.02}]
        } else {
            rect metal1 [expr {$u - 0.08}] [expr {$y - $wn / 2.0 - 0.5}] [expr {$u + 0.08}] $y
            rect metal1 [expr {$u - 0.08}] $yp [expr {$u + 0.08}] [expr {$yp + $wp / 2.0 + 0.5}]
        }
    }
    if {$n > 1} {
        rect metal1 [expr {$x + $pitch - 0.08}] [expr {$out - 0.1}] [expr {$x + ($n - ($n % 2 == 0 ? 1 : 0)) * $pitch + 0.08}] [expr {$out + 0.1}]
    }
    return [list $mid $out]
}
