# SLOTS
# Thirty stripes of one generator cell, numbered from 0 at the left: U is a
# unit of the upper leg between VOUT and PGTAP, T the one unit between PGTAP
# and FB, L a unit of the lower leg and D a dummy.
# Both ratios cancel a linear gradient only if T sits at the centroid of all
# 26 units. A row of 26 has no stripe there, so the dummies in slots 4 and 12
# move the centroid onto slot 15. The legs' second moments about slot 15 are
# equal, so FB also cancels a quadratic gradient. PGTAP cannot as well, and
# keeps 0.002 % for a quadratic gradient of 0.1 % at the row's ends.
set slots {D U L U D L L L L U U U D U L T U U L L L L U U L L L U U D}
set pitch 1.89      ;# stripe pitch of the generator at W=1.41
set pad_y 65.61     ;# end pads above and below the origin
set ring_y 67.26    ;# local interconnect of the ring's top and bottom sides

# Series order from VOUT: 1 3 9 10 11 13 22 23 27 28 17 16, PGTAP, 15, FB,
# 14 8 7 6 5 2 18 19 20 21 24 25 26, VSS. Units alternate ends, so the
# joints fall at the top and the bottom in turn. Neighbours join on metal 1;
# the others take a metal-2 track on one of two levels inside the pads.
set top_bridges    {6 7  10 11  15 16  18 19  20 21  24 25}
set top_tracks     {2 5 0  8 14 0  17 28 0  3 9 1  13 22 1  23 27 1}  ;# slots and level
set bottom_bridges {5 6  7 8  9 10  14 15  16 17  19 20  22 23  25 26  27 28}
set bottom_tracks  {1 3 0  11 13 0  21 24 0  2 18 1}                   ;# slots and level
set terminals      {VOUT 1 1  PGTAP 15 1  VSS 26 1  FB 15 -1}  ;# net, slot, 1 at the top or -1 at the bottom

# DRAWING
source layout/draw.tcl

proc slot_x {k} {
    global pitch
    return [expr {($k - 14.5) * $pitch}]
}

# Metal-1 bridge between the pads of two neighbouring slots
proc bridge {a b y} {
    rect m1 [expr {[slot_x $a] - 0.295}] [expr {$y - 0.9}] [expr {[slot_x $b] + 0.295}] [expr {$y + 0.9}]
}

# Metal-2 track between two pads, level 0 nearer the resistor bodies
proc track {a b level side} {
    global pad_y
    set y [expr {$side * ($pad_y - 0.7 + 0.6 * $level)}]
    foreach k [list $a $b] { via1 [slot_x $k] $y }
    rect m2 [expr {[slot_x $a] - 0.15}] [expr {$y - 0.15}] [expr {[slot_x $b] + 0.15}] [expr {$y + 0.15}]
}

# Pad tied to the ring's side above or below it
proc tie {k side} {
    global pad_y ring_y
    set x [slot_x $k]
    rect m1 [expr {$x - 0.295}] [expr {$side * $pad_y}] [expr {$x + 0.295}] [expr {$side * ($ring_y + 0.145)}]
    mcon $x [expr {$side * $ring_y}]
}

# UNITS
# L is 210 um x 8/13 on the 0.005 um grid, which keeps each leg's area.
load lipreg_divider
set unit [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_1p41 \
              l 129.23 nx [llength $slots] snake 0 full_metal 0]
getcell $unit child 0 0 parent 0 0
identify units

# TOP END
foreach {a b} $top_bridges { bridge $a $b $pad_y }
foreach {a b level} $top_tracks { track $a $b $level 1 }

# BOTTOM END
foreach {a b} $bottom_bridges { bridge $a $b -$pad_y }
foreach {a b level} $bottom_tracks { track $a $b $level -1 }

# DUMMIES AND RING
# The dummies and the lower leg's end at slot 26 reach VSS through the
# ring, which is also the body of every unit.
foreach k {0 4 12 29} {
    tie $k 1
    tie $k -1
}
tie 26 1

# PORTS
# Metal-2 straps to the edges, FB at the bottom
set port_y [expr {$ring_y + 1.2}]
foreach {net k side} $terminals {
    set x [slot_x $k]
    set y [expr {$side * ($pad_y + 0.5)}]
    via1 $x $y
    rect m2 [expr {$x - 0.14}] $y [expr {$x + 0.14}] [expr {$side * $port_y}]
    box values [ongrid [expr {$x - 0.14}]]um [ongrid [expr {$side * ($port_y - 0.4)}]]um \
        [ongrid [expr {$x + 0.14}]]um [ongrid [expr {$side * $port_y}]]um
    label $net c met2
}

file mkdir build/layout
gds write build/layout/lipreg_divider.gds
quit -noprompt
