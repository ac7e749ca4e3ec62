# BANDS
# Devices sit in horizontal bands. Every terminal rises on its own metal-2
# strap (metal 4 from a MIM plate) into the channel above its band, where each
# net has one metal-3 track. A band records its straps as {net x y layer}.
# PITCHES (um)
set gap       1.5    ;# between guarded devices, more than the n-well spacing
set unit_gap  1.0    ;# between unguarded units of an array
set track     0.7    ;# metal-3 tracks in a channel
set column    1.0    ;# metal-4 columns of the spine

set band_y 0.0
set cursor 0.0
set straps {}
set band_top 0.0
array set channels {}   ;# net -> {y xmin xmax} of its track in every band

proc band {} {
    global cursor straps band_top band_y
    set cursor 0.0
    set straps {}
    set band_top $band_y
}

proc strap {net x y {layer m2}} {
    global straps
    lappend straps [list $net $x $y $layer]
}

proc grow_top {y} {
    global band_top
    if {$y > $band_top} { set band_top $y }
}

# Close the band: one track per net in its channel, clearance above the band's
# top, then start the next band above. Tracks follow the order in which the
# nets first appear, after those in first, where "-" leaves a track empty.
proc end_band {{clearance 0.6} {first {}}} {
    global straps band_top band_y track channels
    set nets $first
    foreach s $straps {
        set net [lindex $s 0]
        if {[lsearch -exact $nets $net] < 0} { lappend nets $net }
    }
    set base [expr {$band_top + $clearance}]
    set index 0
    foreach net $nets {
        if {$net eq "-"} { incr index; continue }
        set y [ongrid [expr {$base + $index * $track}]]
        set xs {}
        foreach s $straps {
            lassign $s n x y0 layer
            if {$n ne $net} continue
            lappend xs $x
            if {$layer eq "m2"} {
                # a short strap is as wide as its vias, to leave no notch
                set half [expr {$y - $y0 < 0.7 ? 0.14 : 0.07}]
                rect m2 [expr {$x-$half}] $y0 [expr {$x+$half}] $y
                via2 $x $y
            } else {
                rect m4 [expr {$x-0.25}] $y0 [expr {$x+0.25}] $y
                via3 $x $y
            }
        }
        set xs [lsort -real $xs]
        # a track of one strap is stretched to the metal-3 area rule
        rect m3 [expr {[lindex $xs 0]-0.3}] [expr {$y-0.17}] [expr {max([lindex $xs end]+0.3, [lindex $xs 0]+0.5)}] [expr {$y+0.17}]
        lappend channels($net) [list $y [lindex $xs 0] [lindex $xs end]]
        incr index
    }
    set band_y [ongrid [expr {$base + ($index - 1) * $track + 0.6}]]
}

# SPINE
# Nets in more than one channel run on metal-4 columns: those in pinned (a
# dict of net and x) on their own, the others on the spine at the left, where
# nets whose spans do not overlap share a column. A port in one channel is
# labelled on its track.
proc spine {{pinned {}}} {
    global channels ports column
    foreach net $ports {
        if {![info exists channels($net)]} { error "port $net is not drawn" }
        if {[llength $channels($net)] == 1} {
            lassign [lindex $channels($net) 0] y xmin
            box values [ongrid $xmin]um [ongrid [expr {$y-0.17}]]um [ongrid [expr {$xmin+0.4}]]um [ongrid [expr {$y+0.17}]]um
            label $net c met3
        }
    }
    set spans {}
    foreach net [lsort [array names channels]] {
        if {[llength $channels($net)] < 2} continue
        set ys {}
        foreach c $channels($net) { lappend ys [lindex $c 0] }
        set ys [lsort -real $ys]
        lappend spans [list $net [expr {[lindex $ys 0] - 0.5}] [expr {[lindex $ys end] + 0.5}]]
    }
    set tops {}
    foreach span [lsort -real -index 1 $spans] {
        lassign $span net bottom top
        if {[dict exists $pinned $net]} {
            set x [dict get $pinned $net]
        } else {
            set k 0
            while {$k < [llength $tops] && [lindex $tops $k] + 1.0 > $bottom} { incr k }
            if {$k == [llength $tops]} { lappend tops $top } else { lset tops $k $top }
            set x [expr {-2.0 - $k * $column}]
        }
        foreach c $channels($net) {
            lassign $c y xmin xmax
            rect m3 [expr {min($x, $xmin) - 0.3}] [expr {$y-0.17}] [expr {max($x, $xmax) + 0.3}] [expr {$y+0.17}]
            via3 $x $y
        }
        rect m4 [expr {$x-0.2}] $bottom [expr {$x+0.2}] $top
        if {[lsearch -exact $ports $net] >= 0} {
            box values [ongrid [expr {$x-0.2}]]um [ongrid [expr {$top-0.4}]]um [ongrid [expr {$x+0.2}]]um [ongrid $top]um
            label $net c met4
        }
    }
}
