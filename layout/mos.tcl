# MOS INSTANCES
# The script that sources this defines make_cell, which returns the
# generator's cell for a kind.

# MOS geometry of the generator with the gate contacted at the bottom only:
# the diffusion sits dy above the origin, the gate pads goff below it,
# finger pitch is L + 0.29 and drains take the even stripes.
proc mos_geometry {kind} {
    if {[string index $kind 0] eq "n"} {
        return [list 0.155 0.275 0.995 0.685]
    }
    return [list 0.18 0.32 1.1 0.74]
}

# One MOS instance with its origin at (x0, y0) and nets {D G S B}. An unguarded
# unit has no B, since the ring around its array is drawn apart.
proc mos {kind w l nf nets x0 y0 inst {guard 1}} {
    lassign [mos_geometry $kind] dy goff below above
    lassign $nets d g s b
    set cell [make_cell $kind $w $l $nf $guard]
    getcell $cell child 0 0 parent [ongrid $x0]um [ongrid $y0]um
    identify $inst
    set p [expr {$l + 0.29}]
    set yc [expr {$y0 + $dy}]
    set ydiff_top [expr {$yc + $w / 2.0}]
    set ypad [expr {$yc - $w / 2.0 - $goff}]
    set xleft [expr {$x0 - $nf * $p / 2.0}]

    # source and drain stripes
    for {set i 0} {$i <= $nf} {incr i} {
        set x [expr {$xleft + $i * $p}]
        via1 $x $yc
        strap [expr {$i % 2 ? $s : $d}] $x $yc
    }

    # gate pads joined by a bar that leaves on the left
    set half [expr {max($l / 2.0 - 0.02, 0.145)}]
    if {$guard} {
        set xg [expr {$xleft - 0.57 - 0.55}]
    } else {
        set xg [expr {$xleft - 0.145 - 0.5}]
    }
    rect m1 [expr {$xg-0.13}] [expr {$ypad-0.115}] [expr {$xleft + ($nf-0.5)*$p + $half}] [expr {$ypad+0.115}]
    via1 $xg $ypad
    strap $g $xg $ypad

    # body tap at the ring's upper left corner
    if {$guard} {
        set cx [expr {$xleft - 0.57}]
        set cy [expr {$ydiff_top + 0.475}]
        rect li [expr {$cx-0.085}] [expr {$cy-0.085}] [expr {$cx+0.4}] [expr {$cy+0.085}]
        mcon $cx $cy
        via1 $cx $cy
        strap $b $cx $cy
    }
    grow_top [expr {$ydiff_top + $above}]
}

# Width of one MOS instance with its ring, and the height below its origin
proc mos_extent {kind w l nf guard} {
    lassign [mos_geometry $kind] dy goff below above
    set p [expr {$l + 0.29}]
    if {$guard} {
        set half [expr {$nf * $p / 2.0 + 0.145 + ([string index $kind 0] eq "n" ? 0.635 : 0.69)}]
        return [list [expr {2 * $half}] [expr {$w / 2.0 - $dy + $below}]]
    }
    set half [expr {$nf * $p / 2.0 + 0.145}]
    return [list [expr {2 * $half}] [expr {$w / 2.0 - $dy + $goff + 0.3}]]
}
