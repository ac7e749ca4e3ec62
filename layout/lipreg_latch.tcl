# DEVICES
# name  kind  W  L  terminals (D G S B)
set devices {
    M1  pfet 1    0.25 {cal_b CAL VIN VIN}
    M2  nfet 0.5  0.25 {cal_b CAL VSS VSS}
    M3  pfet 1    0.25 {track_nor STROBE VIN VIN}
    M4  pfet 1    0.25 {track cal_b track_nor VIN}
    M5  nfet 0.5  0.25 {track STROBE VSS VSS}
    M6  nfet 0.5  0.25 {track cal_b VSS VSS}
    M7  pfet 2    0.25 {clk_nor track VIN VIN}
    M8  pfet 2    0.25 {clk cal_b clk_nor VIN}
    M9  nfet 0.5  0.25 {clk track VSS VSS}
    M10 nfet 0.5  0.25 {clk cal_b VSS VSS}
    M11 pfet 2    0.25 {tap_top cal_b VIN VIN}
    M12 nfet 1    0.25 {INP track hold_in VSS}
    M13 nfet 1    0.25 {tap track hold_ref VSS}
    M14 nfet 0.42 0.25 {hold_in cal_b VSS VSS}
    M15 nfet 0.42 0.25 {hold_ref cal_b VSS VSS}
    M16 nfet 0.5  1    {tail clk VSS VSS}
    M17 nfet 2    1    {drain_in hold_in tail VSS}
    M18 nfet 2    1    {drain_ref hold_ref tail VSS}
    M19 nfet 2    0.5  {out_in out_ref drain_in VSS}
    M20 nfet 2    0.5  {out_ref out_in drain_ref VSS}
    M21 pfet 2    0.5  {out_in out_ref VIN VIN}
    M22 pfet 2    0.5  {out_ref out_in VIN VIN}
    M23 pfet 1    0.25 {out_in clk VIN VIN}
    M24 pfet 1    0.25 {out_ref clk VIN VIN}
    M25 pfet 1    0.25 {drain_in clk VIN VIN}
    M26 pfet 1    0.25 {drain_ref clk VIN VIN}
    M27 pfet 1    0.25 {buffer_in out_in VIN VIN}
    M28 nfet 0.5  0.25 {buffer_in out_in VSS VSS}
    M29 pfet 1    0.25 {set_n buffer_in VIN VIN}
    M30 nfet 0.5  0.25 {set_n buffer_in VSS VSS}
    M31 pfet 1    0.25 {buffer_ref out_ref VIN VIN}
    M32 nfet 0.5  0.25 {buffer_ref out_ref VSS VSS}
    M33 pfet 1    0.25 {reset_n buffer_ref VIN VIN}
    M34 nfet 0.5  0.25 {reset_n buffer_ref VSS VSS}
    M35 pfet 1    0.25 {q set_n VIN VIN}
    M36 pfet 1    0.25 {q q_b VIN VIN}
    M37 nfet 1    0.25 {q set_n nand_q VSS}
    M38 nfet 1    0.25 {nand_q q_b VSS VSS}
    M39 pfet 1    0.25 {q_b reset_n VIN VIN}
    M40 pfet 1    0.25 {q_b q VIN VIN}
    M41 nfet 1    0.25 {q_b reset_n nand_q_b VSS}
    M42 nfet 1    0.25 {nand_q_b q VSS VSS}
    M43 pfet 2    0.25 {CMP q_b VIN VIN}
    M44 nfet 1    0.25 {CMP q_b VSS VSS}
}
set ports {VIN VSS INP STROBE CAL CMP}

set generator {
    nfet sky130_fd_pr__nfet_01v8  pfet sky130_fd_pr__pfet_01v8
    mim sky130_fd_pr__cap_mim_m3_1  res sky130_fd_pr__res_high_po_0p35
}

# Primitives, then the bands and their channels of tracks
source layout/draw.tcl
source layout/bands.tcl

# MOS
# With the gate contacted at the bottom only, the diffusion sits dy above the
# origin and the gate pads goff below it; fingers have a pitch of L + 0.29.
proc mos_geometry {kind} {
    if {$kind eq "nfet"} { return [list 0.155 0.275 0.995 0.685 0.635] }
    return [list 0.18 0.32 1.1 0.74 0.69]
}

proc device {name} {
    global devices
    foreach {n kind w l terms} $devices {
        if {$n eq $name} { return [list $kind $w $l $terms] }
    }
    error "no device $name"
}

# A mirrored device takes its drain on the right, and its gate and body
# leave on the right, so that the two halves of the latch are mirror images.
proc mos {name inst x0 y0 mirror} {
    global generator
    lassign [device $name] kind w l nets
    lassign [mos_geometry $kind] dy goff below above
    lassign $nets d g s b
    set cell [magic::gencell_makecell sky130::[dict get $generator $kind] w $w l $l nf 1 \
                  topc 0 botc 1 full_metal 0 guard 1]
    getcell $cell child 0 0 parent [ongrid $x0]um [ongrid $y0]um
    identify $inst
    set p [expr {$l + 0.29}]
    set side [expr {$mirror ? 1 : -1}]
    set yc [expr {$y0 + $dy}]
    set ydiff_top [expr {$yc + $w / 2.0}]
    set ypad [expr {$yc - $w / 2.0 - $goff}]

    # source and drain
    via1 [expr {$x0 + $side * $p / 2.0}] $yc
    strap $d [expr {$x0 + $side * $p / 2.0}] $yc
    via1 [expr {$x0 - $side * $p / 2.0}] $yc
    strap $s [expr {$x0 - $side * $p / 2.0}] $yc

    # gate pad out past the ring
    set xg [expr {$x0 + $side * ($p / 2.0 + 1.12)}]
    set xpad [expr {$x0 - $side * max($l / 2.0 - 0.02, 0.145)}]
    set xbar [expr {$xg + $side * 0.13}]
    rect m1 [expr {min($xbar, $xpad)}] [expr {$ypad-0.115}] [expr {max($xbar, $xpad)}] [expr {$ypad+0.115}]
    via1 $xg $ypad
    strap $g $xg $ypad

    # body tap at the ring's upper corner
    set cx [expr {$x0 + $side * ($p / 2.0 + 0.57)}]
    set cy [expr {$ydiff_top + 0.475}]
    set xli [expr {$cx - $side * 0.4}]
    set xring [expr {$cx + $side * 0.085}]
    rect li [expr {min($xli, $xring)}] [expr {$cy-0.085}] [expr {max($xli, $xring)}] [expr {$cy+0.085}]
    mcon $cx $cy
    via1 $cx $cy
    strap $b $cx $cy
    grow_top [expr {$ydiff_top + $above}]
}

proc mos_width {name} {
    lassign [device $name] kind w l
    set ring [lindex [mos_geometry $kind] 4]
    return [expr {$l + 0.29 + 0.29 + 2 * $ring}]
}

proc mos_height {name} {
    lassign [device $name] kind w
    lassign [mos_geometry $kind] dy goff below above
    return [expr {$w + $below + $above}]
}

# Place devices left to right at the cursor; NAME/ mirrors one, and NAME:INST
# draws another instance of the same row.
proc place {args} {
    global cursor gap band_y
    foreach item $args {
        set mirror [string match */ $item]
        set item [string trimright $item /]
        lassign [split $item :] name inst
        if {$inst eq ""} { set inst $name }
        lassign [device $name] kind w l
        lassign [mos_geometry $kind] dy goff below
        set width [mos_width $name]
        mos $name $inst [expr {$cursor + $width / 2.0}] [expr {$band_y + $w / 2.0 - $dy + $below}] $mirror
        set cursor [expr {$cursor + $width + $gap}]
    }
}

# MIM
# Bottom plates keep 1.2 um from other metal 3, so the plate has 0.9 um
# more margin in its band than the generator's outline.
proc mim {inst w nets} {
    global generator cursor gap band_y
    lassign $nets top bottom
    set x0 [expr {$cursor + $w / 2.0 + 0.93}]
    set y0 [expr {$band_y + $w / 2.0 + 1.1}]
    set cell [magic::gencell_makecell sky130::[dict get $generator mim] w $w l $w]
    getcell $cell child 0 0 parent [ongrid $x0]um [ongrid $y0]um
    identify $inst
    strap $top [expr {$x0 - 0.73}] [expr {$y0 + $w / 2.0 - 0.5}] m4
    strap $bottom [expr {$x0 + $w / 2.0 + 0.67}] [expr {$y0 + $w / 2.0 - 0.5}] m4
    grow_top [expr {$y0 + $w / 2.0 + 1.1}]
    set cursor [expr {$cursor + $w + 1.86 + $gap}]
}

# TAP RESISTORS
# One row of straight stripes in one ring: a dummy at each end, tied to the
# ring, and the units in series between them, each as a run of stripes joined
# at alternate ends in metal 1. Every exit is at the top.
proc resistors {l units per_unit nets} {
    global generator cursor gap band_y
    set nx [expr {$units * $per_unit + 2}]
    set x0 [expr {$cursor + $nx * 0.415 + 0.535}]
    set y0 [expr {$band_y + $l / 2.0 + 2.855}]
    set cell [magic::gencell_makecell sky130::[dict get $generator res] l $l nx $nx snake 0 full_metal 0]
    getcell $cell child 0 0 parent [ongrid $x0]um [ongrid $y0]um
    identify R
    set first [expr {$x0 - ($nx - 1) * 0.415}]
    set last [expr {$nx - 2}]

    # joints, bottom after odd stripes and top after even ones
    for {set k 1} {$k < $last} {incr k} {
        set y [expr {$y0 + ($k % 2 ? -1 : 1) * ($l / 2.0 + 0.9)}]
        set x [expr {$first + $k * 0.83}]
        rect m1 [expr {$x - 0.125}] [expr {$y - 0.15}] [expr {$x + 0.955}] [expr {$y + 0.15}]
    }

    # exits: both ends of the chain and the middle joint
    set ytop [expr {$y0 + $l / 2.0 + 1.6}]
    foreach k [list 1 [expr {$units * $per_unit / 2}] $last] net $nets {
        set x [expr {$first + $k * 0.83}]
        via1 $x $ytop
        strap $net $x $ytop
    }

    # dummies to the ring, and the ring to VSS
    foreach k [list 0 [expr {$nx - 1}]] side {-1 1} {
        set x [expr {$first + $k * 0.83}]
        foreach end {-1 1} {
            set y [expr {$y0 + $end * ($l / 2.0 + 1.05)}]
            rect li [expr {min($x, $x + $side * 0.74) - 0.085}] [expr {$y - 0.8}] [expr {max($x, $x + $side * 0.74) + 0.085}] [expr {$y + 0.8}]
        }
    }
    set cx [expr {$first - 0.74}]
    mcon $cx $ytop
    via1 $cx $ytop
    strap VSS $cx $ytop
    grow_top [expr {$y0 + $l / 2.0 + 2.855}]
    set cursor [expr {$cursor + $nx * 0.83 + 1.07 + $gap}]
}

# CELL
load lipreg_latch

# The latch's axis is the centre of its tail M16; the hold capacitors sit
# either side of the same axis below it.
set half_width [expr {[mos_width M16] / 2.0}]
foreach name {M27 M28 M25 M23 M21 M19 M17 M18} {
    set half_width [expr {$half_width + [mos_width $name] + $gap}]
}
set axis $half_width

# TRACK AND HOLD, TAP
# The band is as tall as the tap resistors, and the switches and capacitors
# hang from its top, which keeps their straps short. The capacitors are 3 um
# apart, so that their bottom-plate straps clear the hold nodes' columns.
band
set bottom $band_y
set top [expr {$bottom + 15 + 5.71}]
set cursor [expr {$axis - 1.5 - 11.86 - $gap - [mos_width M12] - $gap - [mos_width M14]}]
foreach name {M14 M12 C1 C2 M13/ M15/ M11} {
    if {[string match C* $name]} {
        set band_y [expr {$top - 12.2}]
        if {$name eq "C2"} { set cursor [expr {$axis + 1.5}] }
        mim $name 10 [expr {$name eq "C1" ? {hold_in VSS} : {hold_ref VSS}}]
    } else {
        set band_y [expr {$top - [mos_height [string trimright $name /]]}]
        place $name
    }
}
set band_y $bottom
resistors 15 4 10 {tap_top tap VSS}
end_band 0.6 {VSS - hold_in hold_ref}

# STRONGARM LATCH
# Mirrored halves about the axis; the input pair is two W=2 halves each, in
# ABBA order around the tail. Each output's buffer sits at its own end. The
# drain and output pairs have an empty track on either side, so that each
# net of a pair couples to the same neighbours: with VSS's track beside
# out_in alone, out_in carried 2.6 fF more than out_ref.
band
place M27 M28 M25 M23 M21 M19 M17:M17a M18:M18a M16 M18:M18b/ M17:M17b/ M20/ M22/ M24/ M26/ M32/ M31/
end_band 0.6 {hold_in hold_ref VIN - drain_in drain_ref - tail clk VSS - out_in out_ref - buffer_in buffer_ref}

# LOGIC
band
place M1 M2 M3 M4 M5 M6 M7 M8 M9 M10 M29 M30 M33 M34 M35 M36 M37 M38 M39 M40 M41 M42 M43 M44
end_band

# SPINE AND PORTS
# The hold nodes take their own pair of columns beside the latch's axis.
spine [list hold_in [expr {$axis - 0.35}] hold_ref [expr {$axis + 0.35}]]

file mkdir build/layout
gds write build/layout/lipreg_latch.gds
quit -noprompt
