# DEVICES
# name  kind  W  L  nf  count  terminals (D G S B)
# W of one finger. The pair's units are two fingers each, so a unit is the
# sheet's W=22; their drains take the middle stripe, which halves the
# junction on stage1, so the table names tail first.
set devices {
    M1  nfet 11   0.5  2 6 {tail VREF mirror VSS}
    M2  nfet 11   0.5  2 2 {tail PGTAP stage1 VSS}
    M3  nfet 2    18   1 1 {tail NB VSS VSS}
    M4  nfet 9.5  0.5  1 1 {hyst VREF tail VSS}
    M5  nfet 0.42 0.15 1 1 {stage1 PGCMP hyst VSS}
    M6  nlvt 12   1    1 1 {clamp VREF stage1 VSS}
    M7  pfet 0.42 0.5  1 1 {clamp pg_b VIN VIN}
    M8  pfet 0.62 20   1 3 {mirror_mid mirror VIN VIN}
    M9  pfet 0.62 20   1 3 {mirror mirror mirror_mid VIN}
    M10 pfet 0.62 20   1 1 {stage1_mid mirror VIN VIN}
    M11 pfet 0.62 20   1 1 {stage1 mirror stage1_mid VIN}
    M12 pfet 0.42 17   1 1 {stage2 stage1 VIN VIN}
    M13 nfet 2    18   1 1 {stage2 NB sink VSS}
    M14 nfet 2    18   1 1 {sink NB VSS VSS}
    M15 pfet 0.42 1    1 1 {mirror BIAS_EN VIN VIN}
    M16 pfet 0.42 1    1 1 {stage1 BIAS_EN VIN VIN}
    M17 nfet 0.42 1    1 1 {stage2 en_b VSS VSS}
    M18 pfet 0.42 0.5  1 1 {en_b BIAS_EN VIN VIN}
    M19 nfet 0.42 0.5  1 1 {en_b BIAS_EN VSS VSS}
    M20 pfet 0.42 0.5  1 1 {schmitt_p stage2 VIN VIN}
    M21 pfet 0.42 0.5  1 1 {pg_b stage2 schmitt_p VIN}
    M22 nfet 0.42 0.5  1 1 {pg_b stage2 schmitt_n VSS}
    M23 nfet 0.42 0.5  1 1 {schmitt_n stage2 VSS VSS}
    M24 pfet 0.42 0.5  1 1 {VSS pg_b schmitt_p VIN}
    M25 nfet 0.42 0.5  1 1 {VIN pg_b schmitt_n VSS}
    M26 pfet 0.42 0.5  1 1 {PGCMP pg_b VIN VIN}
    M27 nfet 0.42 0.5  1 1 {PGCMP pg_b VSS VSS}
}
set ports {VIN VSS VREF PGTAP NB BIAS_EN PGCMP}

set generator {
    nfet sky130_fd_pr__nfet_01v8  nlvt sky130_fd_pr__nfet_01v8_lvt
    pfet sky130_fd_pr__pfet_01v8
}

source layout/draw.tcl
source layout/bands.tcl
source layout/mos.tcl
set unit_count 0
array set unit_x {}   ;# device -> centres of its instances

# MOS
proc device {name} {
    global devices
    foreach {n kind w l nf count terms} $devices {
        if {$n eq $name} { return [list $kind $w $l $nf $count $terms] }
    }
    error "no device $name"
}

proc make_cell {kind w l nf guard} {
    global generator
    return [magic::gencell_makecell sky130::[dict get $generator $kind] w $w l $l nf $nf \
                topc 0 botc 1 full_metal 0 guard $guard]
}

# Guarded devices left to right at the cursor
proc place {args} {
    global cursor gap band_y unit_x
    foreach name $args {
        lassign [device $name] kind w l nf count terms
        lassign [mos_extent $kind $w $l $nf 1] width below
        set x0 [expr {$cursor + $width / 2.0}]
        mos $kind $w $l $nf $terms $x0 [expr {$band_y + $below}] $name 1
        set unit_x($name) $x0
        set cursor [expr {$cursor + $width + $gap}]
    }
}

# Unguarded units of one array, left to right: each slot names a device of
# the table, or "dummy" with every terminal on the net given.
proc array_units {slots dummy} {
    global cursor unit_gap band_y unit_count unit_x
    foreach slot $slots {
        set name [expr {$slot eq "dummy" ? [lindex $slots 1] : $slot}]
        lassign [device $name] kind w l nf count terms
        if {$slot eq "dummy"} { set terms [list $dummy $dummy $dummy] }
        lassign [mos_extent $kind $w $l $nf 0] width below
        set x0 [expr {$cursor + $unit_gap + $width / 2.0}]
        mos $kind $w $l $nf [lrange $terms 0 2] $x0 [expr {$band_y + $below}] "${slot}_u[incr unit_count]" 0
        lappend unit_x($slot) $x0
        set cursor [expr {$x0 + $width / 2.0}]
    }
}

# Top of the diffusion of an array's units in the current band
proc array_top {name} {
    global band_y
    lassign [device $name] kind w l
    lassign [mos_geometry $kind] dy goff
    return [expr {$band_y + $w + $goff + 0.3}]
}

# Tap ring around an array, tied at its upper left corner
proc ring {type x1 y1 x2 y2 net} {
    box values [ongrid $x1]um [ongrid $y1]um [ongrid $x2]um [ongrid $y2]um
    if {$type eq "nwell"} { sky130::nwell_draw } else { sky130::subconn_guard_draw }
    mcon $x1 $y2
    via1 $x1 $y2
    strap $net $x1 $y2
}

# CELL
load lipreg_pg

# INPUT PAIR AND TAIL
# Units of W=22 in one row between dummies, M2's two at the third and sixth
# of the eight, so that both devices share the row's centroid. PGTAP's track
# keeps VREF and VSS as its neighbours, away from stage1 and tail, whose
# coupling would add to PGTAP's load.
band
place M3 M4 M15
set pair_left $cursor
set pair_bottom $band_y
set band_y [expr {$band_y + 1.0}]
array_units {dummy M1 M1 M2 M1 M1 M2 M1 M1 dummy} VSS
set pair_right [expr {$cursor + 0.8}]
ring psub $pair_left [expr {$pair_bottom + 0.5}] $pair_right [expr {[array_top M1] + 0.8}] VSS
set cursor [expr {$pair_right + $gap}]
place M5 M6 M7 M16
end_band 1.5 {PGTAP VREF VSS - tail - mirror - stage1 hyst clamp}

# LOAD MIRROR
# Two rows of stack halves, the VIN side below and the mirror side above.
# M10 and M11 take the second slot in one row and the third in the other,
# so each stack has the centroid of M8 and M9's three. M11's drain is above
# the pair's right end.
band
set mirror_bottom $band_y
set band_y [expr {$band_y + 2.0}]
set cursor 1.5
array_units {dummy M8 M10 M8 M8 dummy} VIN
set mirror_right [expr {$cursor + 0.8}]
end_band

band
set cursor 1.5
array_units {dummy M9 M9 M11 M9 dummy} VIN
set mirror_top [expr {[array_top M9] + 0.8}]
ring nwell 1.5 [expr {$mirror_bottom + 1.5}] $mirror_right $mirror_top VIN
ring psub 0.3 [expr {$mirror_bottom + 0.3}] [expr {$mirror_right + 1.2}] [expr {$mirror_top + 1.2}] VSS
end_band 1.5 {VIN mirror_mid - stage1_mid - mirror - stage1 VSS}

# SECOND STAGE, SINK, SCHMITT TRIGGER AND OUTPUT
# M12's gate sits over M11's drain, with the logic to its left and the sink
# to its right, so that stage2 stays in this band's channel and short.
band
set logic {M17 M18 M19 M20 M21 M24 M22 M23 M25 M26 M27}
lassign [device M11] kind w l
set stage1_x [expr {[lindex $unit_x(M11) 0] - ($l + 0.29) / 2.0}]

# a guarded pfet's gate pad is 0.285 left of its cell
set cursor [expr {$stage1_x + 0.285}]
foreach name $logic {
    lassign [device $name] kind w l nf
    set cursor [expr {$cursor - [lindex [mos_extent $kind $w $l $nf 1] 0] - $gap}]
}
place {*}$logic M12 M13 M14
end_band 0.6 {stage2 - stage1 - pg_b}

# SPINE AND PORTS
# stage1, pg_b and PGCMP take columns by M11, away from the spine, which
# keeps their tracks short; the mirror's column is over the pair.
spine [list stage1 [expr {$stage1_x + 0.8}] pg_b [expr {$stage1_x - 1.2}] \
           PGCMP [expr {$stage1_x - 2.2}] mirror [expr {[lindex $unit_x(M2) 0] - 3.0}]]

file mkdir build/layout
gds write build/layout/lipreg_pg.gds
quit -noprompt
