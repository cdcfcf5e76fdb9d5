# drawing primitives shared by the cell scripts, all in microns

proc rect {layer x0 y0 x1 y1} {
    box values [expr {min($x0, $x1)}]um [expr {min($y0, $y1)}]um \
        [expr {max($x0, $x1)}]um [expr {max($y0, $y1)}]um
    paint $layer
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
    lappend extblock $x0 $y0 $x1 $y1
}

proc finish {cell} {
    global extblock
    if {$extblock ne {}} {property MASKHINTS_EXTBLOCK $extblock}
    gds write build/layout/$cell.gds
}
