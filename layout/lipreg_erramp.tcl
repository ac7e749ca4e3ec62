# DEVICES
# leaf  name  kind  W  L  nf  count  terminals (MOS: D G S B, MIM: top bottom, resistor: A B body)
# W of one finger and L in um (MIM: W x L), nf fingers in each of count instances.
# The unit sources XU take their drain from the slots of their array.
set devices {
    bias    XI1P  pfet  0.84 0.15  1  1  {EN_N BIAS_EN VIN VIN}
    bias    XI1N  nfet  0.42 0.15  1  1  {EN_N BIAS_EN VSS VSS}
    bias    XD0   nfet  2    4     1  1  {IBIAS IBIAS VSS VSS}
    bias    XS0   nfet  1    0.15  1  1  {IBIAS BIAS_EN NB VSS}
    bias    XS1   nfet  1    0.15  1  1  {NB EN_N VSS VSS}
    bias    XN1   nfet  2    4     1  1  {PB NB VSS VSS}
    bias    XP1   pfet  2    4     1  1  {PB PB VIN VIN}
    bias    XS2   pfet  1    0.15  1  1  {PB BIAS_EN VIN VIN}
    bias    XP2   pfet  2    4     1  1  {NTRIM PB VIN VIN}
    bias    XD2   nfet  1    8    10  4  {NTRIM NTRIM VSS VSS}

    calsw   XCIP  pfet  0.84 0.15  1  1  {CALN CAL VIN VIN}
    calsw   XCIN  nfet  0.42 0.15  1  1  {CALN CAL VSS VSS}
    calsw   XS1N  nfet  1    0.15  1  1  {FBDIV CALN FB VSS}
    calsw   XS1P  pfet  1    0.15  1  1  {FBDIV CAL FB VIN}
    calsw   XS2N  nfet  1    0.15  1  1  {VREF CAL FB VSS}
    calsw   XS2P  pfet  1    0.15  1  1  {VREF CALN FB VIN}

    stage1  XT    pfet  2    4     4  1  {S PB VIN VIN}
    stage1  XM1   plvt  10   2     1 10  {ND FB S S}
    stage1  XM2   plvt  10   2     1 10  {N1 VREF S S}
    stage1  XM3   nfet  2    8     1  2  {ND ND VSS VSS}
    stage1  XM4   nfet  2    8     1  2  {N1 ND VSS VSS}

    trimdac XI0P  pfet  0.84 0.15  1  1  {T0N T0 VIN VIN}
    trimdac XI0N  nfet  0.42 0.15  1  1  {T0N T0 VSS VSS}
    trimdac XI1P  pfet  0.84 0.15  1  1  {T1N T1 VIN VIN}
    trimdac XI1N  nfet  0.42 0.15  1  1  {T1N T1 VSS VSS}
    trimdac XI2P  pfet  0.84 0.15  1  1  {T2N T2 VIN VIN}
    trimdac XI2N  nfet  0.42 0.15  1  1  {T2N T2 VSS VSS}
    trimdac XI3P  pfet  0.84 0.15  1  1  {T3N T3 VIN VIN}
    trimdac XI3N  nfet  0.42 0.15  1  1  {T3N T3 VSS VSS}
    trimdac XI4P  pfet  0.84 0.15  1  1  {T4N T4 VIN VIN}
    trimdac XI4N  nfet  0.42 0.15  1  1  {T4N T4 VSS VSS}
    trimdac XCIP  pfet  0.84 0.15  1  1  {CALN CAL VIN VIN}
    trimdac XCIN  nfet  0.42 0.15  1  1  {CALN CAL VSS VSS}
    trimdac XA0   nfet  0.5  0.5   1  1  {N1 T0 U0 VSS}
    trimdac XB0   nfet  0.5  0.5   1  1  {ND T0N U0 VSS}
    trimdac XA1   nfet  0.5  0.5   1  1  {N1 T1 U1 VSS}
    trimdac XB1   nfet  0.5  0.5   1  1  {ND T1N U1 VSS}
    trimdac XA2   nfet  0.5  0.5   1  1  {N1 T2 U2 VSS}
    trimdac XB2   nfet  0.5  0.5   1  1  {ND T2N U2 VSS}
    trimdac XA3   nfet  1    0.5   1  1  {N1 T3 U3 VSS}
    trimdac XB3   nfet  1    0.5   1  1  {ND T3N U3 VSS}
    trimdac XA4   nfet  1    0.5   1  1  {N1 T4 U4 VSS}
    trimdac XB4   nfet  1    0.5   1  1  {ND T4N U4 VSS}
    trimdac XAH   nfet  0.5  0.5   1  1  {ND CAL UH VSS}
    trimdac XBH   nfet  0.5  0.5   1  1  {VIN CALN UH VSS}
    trimdac XU    nfet  1    8     1  1  {- NTRIM VSS VSS}

    stage2  XIB   pfet  2    4    12  1  {VIN PB C VIN}
    stage2  XM5   nlvt  3    2     1  1  {C N1 VSS VSS}
    stage2  XM9   nfet  0.5  0.5   1  1  {C C S9 VSS}
    stage2  XM10  nfet  0.5  0.5  24  1  {S10 C N2 VSS}
    stage2  XRC   rsnake 0.35 20  12  1  {C VSS VSS}
    stage2  XRS9  rpar  0.35 20    1  1  {S9 VSS VSS}
    stage2  XRS10 rpar  0.35 20   24  1  {S10 VSS VSS}
    stage2  XPU   pfet  4    2     6  2  {P PR VIN VIN}
    stage2  XPS   pfet  2    0.15  1  3  {N2 CALN P VIN}
    stage2  XCIP  pfet  0.84 0.15  1  1  {CALN CAL VIN VIN}
    stage2  XCIN  nfet  0.42 0.15  1  1  {CALN CAL VSS VSS}
    stage2  XPC   pfet  2    4     4  1  {PC PB VIN VIN}
    stage2  XSC   pfet  1    0.15  1  1  {NG CALN PC VIN}
    stage2  XNM   nfet  2    4     4  1  {NG NG VSS VSS}
    stage2  XNR   nfet  2    4     4  1  {PR NG VSS VSS}
    stage2  XPR   pfet  4    2     1  1  {PR PR VIN VIN}
    stage2  XREP  plvt  8    2     4  1  {VR VR VOUT VOUT}
    stage2  XCGU  plvt  8    2     4  1  {DU VB VOUT VOUT}
    stage2  XCGO  plvt  8    2     4  1  {DO VB VOUT VOUT}
    stage2  XBU   plvt  1    0.5   1  1  {BD DU VOUT VIN}
    stage2  XSR   nfet  0.5  4     1  4  {VR NB VSS VSS}
    stage2  XSU   nfet  0.5  4     1  3  {DU NB VSS VSS}
    stage2  XSO   nfet  0.5  4     1  5  {DO NB VSS VSS}
    stage2  XBD   nfet  0.5  0.5   1  1  {BD BD VSS VSS}
    stage2  XBB   nfet  0.5  4     1  1  {BD NB VSS VSS}
    stage2  XBM   nfet  0.5  0.5  12  1  {N2 BD VSS VSS}
    stage2  XBO   nfet  4    0.5   1  1  {C DO BL VSS}
    stage2  XBL   nfet  2    4     1  3  {BL NB VSS VSS}
    stage2  XRH   xsnake 0.35 10  70  1  {VR VB VSS}
    stage2  XCH   mim   31.6 31.6  1  1  {VB VSS}

    ffwd    XT    pfet  2    4     2  1  {S PB VIN VIN}
    ffwd    XM1   plvt  5    1     2  1  {FD FB S S}
    ffwd    XM2   plvt  5    1     2  1  {FO VREF S S}
    ffwd    XM3   nfet  0.5  1     1  1  {FD FD VSS VSS}
    ffwd    XM4   nfet  0.5  1     1  1  {FO X VSS VSS}
    ffwd    XCX   mim   39   39    1  1  {X FD}
    ffwd    XRX   nfet  0.5  20    1  1  {FO BG X VSS}
    ffwd    XXS   nfet  0.5  0.15  1  1  {FO HOLD X VSS}
    ffwd    XCC   mim   20   20    1  1  {GF FO}
    ffwd    XMF   nfet  5    1     2  1  {VOUT GF VSS VSS}
    ffwd    XBR2  nfet  0.5  20    1  1  {GF BG RB VSS}
    ffwd    XBR3  nfet  0.5  20    1  1  {RB BG BF VSS}
    ffwd    XRS   nfet  0.5  0.15  1  1  {GF HOLD BF VSS}
    ffwd    XBR   pfet  2    4     1  1  {BG PB VIN VIN}
    ffwd    XBA   nfet  2    1     1  1  {BG BG BF VSS}
    ffwd    XBD   nfet  5    1     1  1  {BF BF VSS VSS}
    ffwd    XCIP  pfet  0.84 0.15  1  1  {CALN CAL VIN VIN}
    ffwd    XCIN  nfet  0.42 0.15  1  1  {CALN CAL VSS VSS}
    ffwd    XHC   pfet  1    0.5   1  1  {H CALN VIN VIN}
    ffwd    XHS   nfet  1    2     1  1  {H BF VSS VSS}
    ffwd    XCH   mim   22.4 22.4  1  1  {H VSS}
    ffwd    XH1P  pfet  0.84 0.15  1  1  {HN H VIN VIN}
    ffwd    XH1N  nfet  0.42 0.15  1  1  {HN H VSS VSS}
    ffwd    XH2P  pfet  0.84 0.15  1  1  {HOLD HN VIN VIN}
    ffwd    XH2N  nfet  0.42 0.15  1  1  {HOLD HN VSS VSS}
    ffwd    XHK   nfet  0.42 8     1  1  {H HN VSS VSS}
    ffwd    XEIP  pfet  0.84 0.15  1  1  {EN_N BIAS_EN VIN VIN}
    ffwd    XEIN  nfet  0.42 0.15  1  1  {EN_N BIAS_EN VSS VSS}
    ffwd    XHD   nfet  0.42 1     1  1  {H EN_N VSS VSS}

    comp    XCIP  pfet  0.84 0.15  1  1  {CALN CAL VIN VIN}
    comp    XCIN  nfet  0.42 0.15  1  1  {CALN CAL VSS VSS}
    comp    XSWN  nlvt  4    0.15  1  1  {RM CALN N1 VSS}
    comp    XSWP  pfet  1    0.15  1  1  {RM CAL N1 VIN}
    comp    XRM   rpo   1.41 14    1  1  {RC RM VSS}
    comp    XCM   mim   25   25    1  8  {RC VOUT}
    comp    XHOLD nlvt  1    0.5   1  1  {RM CAL LEVEL VSS}
    comp    XHD   nlvt  1    2     1  1  {LEVEL LEVEL VSS VSS}
    comp    XHS   pfet  1    0.15  1  1  {LEVEL CALN LS VIN}
    comp    XHP   pfet  2    4     3  1  {LS PB VIN VIN}
}

# Leaf ports on the core's nets, from spice/lipreg_erramp.spice
set portmap {
    bias    {VIN VIN VSS VSS IBIAS IBIAS BIAS_EN BIAS_EN PB PB NB NB NTRIM NTRIM}
    calsw   {VIN VIN VSS VSS FBDIV FBDIV VREF VREF FB FB CAL CAL}
    stage1  {VIN VIN VSS VSS VREF VREF FB FB N1 N1 ND ND PB PB}
    trimdac {VIN VIN VSS VSS ND ND N1 N1 NTRIM NTRIM T0 T0 T1 T1 T2 T2 T3 T3 T4 T4 CAL CAL}
    stage2  {VIN VIN VSS VSS N1 N1 N2 N2 PB PB CAL CAL VOUT VOUT NB NB}
    ffwd    {VIN VIN VSS VSS VREF VREF FB FB VOUT VOUT PB PB CAL CAL BIAS_EN BIAS_EN}
    comp    {VIN VIN VSS VSS VOUT VOUT N1 N1 CAL CAL PB PB}
}
set ports {VIN VSS VREF FBDIV IBIAS BIAS_EN CAL T0 T1 T2 T3 T4 VOUT N2 NB}

set generator {
    nfet sky130_fd_pr__nfet_01v8  nlvt sky130_fd_pr__nfet_01v8_lvt
    pfet sky130_fd_pr__pfet_01v8  plvt sky130_fd_pr__pfet_01v8_lvt
    mim  sky130_fd_pr__cap_mim_m3_1  rpo sky130_fd_pr__res_high_po_1p41
    rsnake sky130_fd_pr__res_high_po_0p35  rpar sky130_fd_pr__res_high_po_0p35
    xsnake sky130_fd_pr__res_xhigh_po_0p35
}

# DRAWING
# Primitives, then the bands and their channels of tracks
source layout/draw.tcl
source layout/bands.tcl
source layout/mos.tcl
set unit_count 0

# DEVICES
proc core_net {leaf net} {
    global portmap
    set map [dict get $portmap $leaf]
    if {$net eq "-"} { return "-" }
    if {[dict exists $map $net]} { return [dict get $map $net] }
    return "$leaf.$net"
}

proc device_row {leaf name} {
    global devices
    foreach {l n kind w len nf count terms} $devices {
        if {$l eq $leaf && $n eq $name} { return [list $kind $w $len $nf $count $terms] }
    }
    error "no device $leaf $name"
}

# Body of the rows that share one well
proc well_net {leaf names} {
    set nets {}
    foreach name $names { lappend nets [lindex [device_row $leaf $name] 5 3] }
    if {[llength [lsort -unique $nets]] > 1} { error "$leaf $names have bodies $nets in one well" }
    return [lindex $nets 0]
}

proc make_cell {kind w l nf guard} {
    global generator
    set gen [dict get $generator $kind]
    switch $kind {
        mim { return [magic::gencell_makecell sky130::$gen w $w l $l] }
        rpo { return [magic::gencell_makecell sky130::$gen l $l full_metal 0] }
        rsnake - xsnake { return [magic::gencell_makecell sky130::$gen l $l nx $nf snake 1 full_metal 0] }
        rpar { return [magic::gencell_makecell sky130::$gen l $l nx $nf snake 0 full_metal 0] }
        default {
            return [magic::gencell_makecell sky130::$gen w $w l $l nf $nf \
                        topc 0 botc 1 full_metal 0 guard $guard]
        }
    }
}

# Bottom plates keep 1.2 um from other metal 3, so the plate has 0.9 um
# more margin in its band than the generator's outline.
proc mim {w l nets x0 y0 inst} {
    lassign $nets top bottom
    set cell [make_cell mim $w $l 1 0]
    getcell $cell child 0 0 parent [ongrid $x0]um [ongrid $y0]um
    identify $inst
    strap $top [expr {$x0 - 0.73}] [expr {$y0 + $l / 2.0 - 0.5}] m4
    strap $bottom [expr {$x0 + $w / 2.0 + 0.67}] [expr {$y0 + $l / 2.0 - 0.5}] m4
    grow_top [expr {$y0 + $l / 2.0 + 1.1}]
}

proc rpo {l nets x0 y0 inst} {
    lassign $nets a b body
    set cell [make_cell rpo 1.41 $l 1 1]
    getcell $cell child 0 0 parent [ongrid $x0]um [ongrid $y0]um
    identify $inst

    # ends, and the ring's upper left corner
    set yend [expr {$l / 2.0 + 1.0}]
    via1 [expr {$x0 + 0.3}] [expr {$y0 + $yend}]
    strap $a [expr {$x0 + 0.3}] [expr {$y0 + $yend}]
    via1 [expr {$x0 - 0.3}] [expr {$y0 - $yend}]
    strap $b [expr {$x0 - 0.3}] [expr {$y0 - $yend}]
    set cx [expr {$x0 - 1.27}]
    set cy [expr {$y0 + $l / 2.0 + 2.645}]
    rect li [expr {$cx-0.085}] [expr {$cy-0.085}] [expr {$cx+0.4}] [expr {$cy+0.085}]
    mcon $cx $cy
    via1 $cx $cy
    strap $body $cx $cy
    grow_top [expr {$cy + 0.21}]
}

# Serpentine of nx stripes of length l, both ends at the bottom corners,
# ring tied on its left side, since the generator leaves its corners open
# in local interconnect. The xhigh_po generator draws heads 1.34 um longer.
proc snake_margins {kind} {
    return [expr {$kind eq "xsnake" ? {1.34 0} : {0 0}}]
}

proc rsnake {l nx nets x0 y0 inst {kind rsnake}} {
    lassign $nets a b body
    lassign [snake_margins $kind] head edge
    set cell [make_cell $kind 0.35 $l $nx 1]
    getcell $cell child 0 0 parent [ongrid $x0]um [ongrid $y0]um
    identify $inst
    set half_w [expr {$nx * 0.83 / 2.0 + 0.535 + $edge}]
    set yend [expr {$y0 - $l / 2.0 + 1.08 - $head}]
    foreach net [list $a $b] x [list [expr {$x0 - $half_w + 0.95}] [expr {$x0 + $half_w - 0.95}]] {
        mcon $x $yend
        via1 $x $yend
        strap $net $x $yend
    }
    set cx [expr {$x0 - $half_w + 0.21}]
    set cy [expr {$y0 + $l / 2.0 - 0.5}]
    mcon $cx $cy
    via1 $cx $cy
    strap $body $cx $cy
    grow_top [expr {$y0 + $l / 2.0 + 0.775 + $head}]
}

# Stripes in parallel: a bar of local interconnect joins the pads at each
# end, where the generator has put metal 1. The upper end leaves from the last
# stripe and the lower end from the first, each through a metal-1 jog, so that
# the lower strap clears the upper via on its way up. The lower end is the
# body's net, and its jog also takes the ring's tap.
proc rpar {l nx nets x0 y0 inst} {
    lassign $nets a b body
    if {$b ne $body} { error "$inst: the lower end must be the body's net" }
    set cell [make_cell rpar 0.35 $l $nx 1]
    getcell $cell child 0 0 parent [ongrid $x0]um [ongrid $y0]um
    identify $inst
    set first [expr {$x0 - ($nx - 1) * 0.415}]
    set last [expr {$x0 + ($nx - 1) * 0.415}]
    foreach side {1 -1} net [list $a $b] x [list $last $first] jog {0.4 -0.4} {
        set ybar [expr {$y0 + $side * ($l / 2.0 + 0.375)}]
        rect li [expr {$first - 0.175}] [expr {$ybar - 0.175}] [expr {$last + 0.175}] [expr {$ybar + 0.175}]
        set ypad [expr {$y0 + $side * ($l / 2.0 + 1.5)}]
        set xv [expr {$x + $jog}]
        rect m1 [expr {min($x, $xv) - 0.13}] [expr {$ypad - 0.145}] [expr {max($x, $xv) + 0.13}] [expr {$ypad + 0.145}]
        via1 $xv $ypad
        strap $net $xv $ypad
    }
    set cx [expr {$first - 0.74}]
    set cy [expr {$y0 - $l / 2.0 - 1.5}]
    mcon $cx $cy
    rect m1 [expr {$cx - 0.115}] [expr {$cy - 0.145}] [expr {$first - 0.27}] [expr {$cy + 0.145}]
    grow_top [expr {$y0 + $l / 2.0 + 2.855}]
}

# Place every instance of one table row at the cursor, left to right.
proc place {leaf name {first 0} {last end}} {
    global cursor gap band_y
    lassign [device_row $leaf $name] kind w l nf count terms
    set nets {}
    foreach t $terms { lappend nets [core_net $leaf $t] }
    if {$last eq "end"} { set last [expr {$count - 1}] }
    if {$last >= $count} { error "$leaf $name has only $count instances" }
    for {set k $first} {$k <= $last} {incr k} {
        set inst [expr {$count > 1 ? "${leaf}_${name}_$k" : "${leaf}_$name"}]
        switch $kind {
            mim {
                set x0 [expr {$cursor + $w / 2.0 + 0.93}]
                mim $w $l $nets $x0 [expr {$band_y + $l / 2.0 + 1.1}] $inst
                set cursor [expr {$cursor + $w + 1.86 + $gap}]
            }
            rpar {
                set x0 [expr {$cursor + $nf * 0.415 + 0.535}]
                rpar $l $nf $nets $x0 [expr {$band_y + $l / 2.0 + 2.855}] $inst
                set cursor [expr {$cursor + $nf * 0.83 + 1.07 + $gap}]
            }
            rsnake - xsnake {
                lassign [snake_margins $kind] head edge
                set x0 [expr {$cursor + $nf * 0.415 + 0.535 + $edge}]
                rsnake $l $nf $nets $x0 [expr {$band_y + $l / 2.0 + 0.775 + $head}] $inst $kind
                set cursor [expr {$cursor + $nf * 0.83 + 1.07 + 2 * $edge + $gap}]
            }
            rpo {
                set x0 [expr {$cursor + 1.48}]
                rpo $l $nets $x0 [expr {$band_y + $l / 2.0 + 2.855}] $inst
                set cursor [expr {$cursor + 2.96 + $gap}]
            }
            default {
                lassign [mos_extent $kind $w $l $nf 1] width below
                set x0 [expr {$cursor + $width / 2.0}]
                mos $kind $w $l $nf $nets $x0 [expr {$band_y + $below}] $inst
                set cursor [expr {$cursor + $width + $gap}]
            }
        }
    }
}

# Unguarded units of an array: slots name the table row, or "dummy" with
# every terminal on the net given.
proc array_units {leaf name slots dummy {nets_of {}}} {
    global cursor unit_gap band_y unit_count
    lassign [device_row $leaf $name] kind w l nf count terms
    lassign [mos_extent $kind $w $l $nf 0] width below
    foreach slot $slots {
        set nets {}
        if {$slot eq "dummy"} {
            set terms [list $dummy $dummy $dummy]
            set unit "${leaf}_dummy"
        } elseif {[dict exists $nets_of $slot]} {
            set terms [dict get $nets_of $slot]
            set unit "${leaf}_$name$slot"
        } else {
            set terms [lindex [device_row $leaf $slot] 5]
            set unit "${leaf}_$slot"
        }
        foreach t [lrange $terms 0 2] { lappend nets [core_net $leaf $t] }
        set x0 [expr {$cursor + $unit_gap + $width / 2.0}]
        mos $kind $w $l $nf $nets $x0 [expr {$band_y + $below}] "${unit}_u[incr unit_count]" 0
        set cursor [expr {$x0 + $width / 2.0}]
    }
}

# Top of the diffusion of an array's units in the current band
proc array_top {leaf name} {
    global band_y
    lassign [device_row $leaf $name] kind w l nf count terms
    lassign [mos_geometry $kind] dy goff
    return [expr {$band_y + $w + $goff + 0.3}]
}

# Tap ring around an array, tied at its upper left corner
proc ring {leaf type x1 y1 x2 y2 net} {
    set net [core_net $leaf $net]
    box values [ongrid $x1]um [ongrid $y1]um [ongrid $x2]um [ongrid $y2]um
    if {$type eq "nwell"} { sky130::nwell_draw } else { sky130::subconn_guard_draw }
    mcon $x1 $y2
    via1 $x1 $y2
    strap $net $x1 $y2
}

# CORE
load lipreg_erramp

# COMP
# Cm as eight 25 um MIM units, top plates on RC and bottom plates on VOUT,
# with the feedforward leaf's MIM capacitors at the ends of its rows. XCH
# and XCX sit next to the spine, which keeps the tracks of H and X short;
# XCX is below the feedforward band, far from N1. The track orders keep VSS
# between RM and GF, and a free track between FD and RC.
band
place ffwd XCH
place comp XCM 0 3
place comp XRM
place ffwd XCC
end_band 0.6 {ffwd.H comp.RC VOUT comp.RM VSS ffwd.GF ffwd.FO}

band
place ffwd XCX
place comp XCM 4 7
end_band 0.6 {ffwd.X ffwd.FD - comp.RC VOUT}

# FFWD
# The reset timer has a band of its own above the amplifier, which keeps the
# core no wider than the Miller band.
band
foreach name {XM1 XM2 XT XM3 XM4 XRX XXS XMF XBR2 XBR3 XRS XBR XBA XBD} { place ffwd $name }
end_band

band
foreach name {XCIP XCIN XHC XHS XH1P XH1N XH2P XH2N XHK XEIP XEIN XHD} { place ffwd $name }
end_band

# STAGE 2
# The CAL load has a band of its own below the gain stage: its W=4 units
# stand higher than any device there and would raise that channel, which
# lengthens every strap of C. XPC comes first, next to the spine, which keeps
# its tap on PB short; the pull-up's halves flank their diode XPR. PR runs
# between VSS and VIN, and VIN takes the top track, right under the stripes
# of C in XIB.
band
foreach name {XPC XSC XNM XNR} { place stage2 $name }
place stage2 XPU 0 0
place stage2 XPR
place stage2 XPU 1 1
end_band 0.6 {stage2.PC stage2.NG stage2.CALN stage2.P PB VSS stage2.PR VIN}

# RC in a band right below the gain stage, next to the spine, which keeps
# C's column short, with the mirror's source resistors beside it
band
place stage2 XRC
place stage2 XRS9
place stage2 XRS10
place stage2 XRH
place stage2 XCH
end_band 0.6 {stage2.C}

# C takes the odd stripes of XIB, the last one next to XM9, and N2 the
# inner stripes of XM10; C has the lowest track with empty ones beside it.
# At 50 uA each 10 fF on C costs about 2.5 degrees of phase margin in the
# inner loop. XPS is three W=2 units: one of W=6 would raise the channel
# above XM5, and fingers of L=0.15 take alternating gate contacts.
# While CAL is high this stage is the latch's preamplifier, and P and N2
# swing in phase with N1 at a gain of about 70. A few fF from either onto
# N1 makes it oscillate near the trip point, so P's track must stay away
# from N1's (three tracks apart here, 0.05 fF in the extraction).
band
foreach name {XIB XM9 XBO XM5 XM10 XPS XCIP XCIN} { place stage2 $name }
end_band 0.6 {stage2.C - VSS N2}

# STEP DETECTOR
# The three lvt devices sit side by side in wells on VOUT, so a gradient
# adds little to the trip levels. XBM sits beside its diode, since BD's
# swing sets the boost's delay and N2 is a strong node. VB's hold resistor
# and capacitor share the band of RC.
band
foreach name {XREP XCGU XCGO XBU XBB XBD XBM XBL} { place stage2 $name }
end_band

band
foreach name {XSR XSU XSO} { place stage2 $name }
end_band

# STAGE 1
# The pair is a cross-coupled array of W=10 units with dummies at both ends,
# inside a p-tap ring. Its own n-well takes the body of the XM1 and XM2 rows
# in the table, so the well tie is changed there alone.
band
set pair_bottom $band_y
set band_y [expr {$band_y + 2.0}]
set cursor 1.5
array_units stage1 XM1 {dummy XM1 XM2 XM1 XM2 XM1 XM2 XM1 XM2 XM1 XM2 dummy} S
set pair_right [expr {$cursor + 0.8}]

# mirror interdigitated with dummies
set cursor [expr {$pair_right + 3.0}]
set mirror_left $cursor
array_units stage1 XM3 {dummy XM3 XM4 XM4 XM3 dummy} VSS
set mirror_right [expr {$cursor + 0.8}]
ring stage1 psub $mirror_left [expr {$band_y - 0.5}] $mirror_right [expr {[array_top stage1 XM3] + 0.8}] VSS
set cursor [expr {$mirror_right + $gap}]
place stage1 XT
end_band

band
set cursor 1.5
array_units stage1 XM1 {dummy XM2 XM1 XM2 XM1 XM2 XM1 XM2 XM1 XM2 XM1 dummy} S
set pair_top [expr {[array_top stage1 XM1] + 0.8}]
ring stage1 nwell 1.5 [expr {$pair_bottom + 1.5}] $pair_right $pair_top [well_net stage1 {XM1 XM2}]
ring stage1 psub 0.3 [expr {$pair_bottom + 0.3}] [expr {$pair_right + 1.2}] [expr {$pair_top + 1.2}] VSS
set cursor [expr {$pair_right + 1.2 + $gap}]

# CALSW
# beside the pair, which keeps FB short
foreach name {XS1N XS1P XS2N XS2P XCIP XCIN} { place calsw $name }

# COMP
# Miller switches and the RM hold beside the pair, which keeps N1 short
foreach name {XSWN XSWP XHOLD XHD XHS XHP XCIP XCIN} { place comp $name }
end_band 1.5

# TRIMDAC
band
foreach name {XA0 XB0 XA1 XB1 XA2 XB2 XA3 XB3 XA4 XB4 XAH XBH} { place trimdac $name }
foreach name {XI0P XI0N XI1P XI1N XI2P XI2N XI3P XI3N XI4P XI4N XCIP XCIN} { place trimdac $name }
end_band

# Unit sources in four rows of eight between dummies: the MSB units on
# every other slot, then U3 and U2, with the smaller bits in the middle.
set unit_nets {0 {U0 NTRIM VSS} 1 {U1 NTRIM VSS} 2 {U2 NTRIM VSS} 3 {U3 NTRIM VSS}
               4 {U4 NTRIM VSS} H {UH NTRIM VSS}}
set dac_rows {
    {dummy 4 3 4 1 2 4 3 4 dummy}
    {dummy 4 3 4 0 2 4 3 4 dummy}
    {dummy 4 3 4 H 2 4 3 4 dummy}
    {dummy 4 3 4 1 2 4 3 4 dummy}
}
set dac_bottom $band_y
set dac_right 0
set last [expr {[llength $dac_rows] - 1}]
for {set row 0} {$row <= $last} {incr row} {
    band
    if {$row == 0} { set band_y [expr {$band_y + 1.0}] }
    set cursor 1.5
    array_units trimdac XU [lindex $dac_rows $row] VSS $unit_nets
    set dac_right [expr {max($dac_right, $cursor + 0.8)}]
    if {$row == $last} {
        ring trimdac psub 1.5 [expr {$dac_bottom + 0.5}] $dac_right [expr {[array_top trimdac XU] + 0.8}] VSS
    }
    end_band
}

# BIAS
band
place bias XD2 0 0
foreach name {XI1P XI1N XD0 XS0} { place bias $name }
end_band

band
place bias XD2 1 1
foreach name {XS1 XN1 XP1} { place bias $name }
end_band

band
place bias XD2 2 2
foreach name {XS2 XP2} { place bias $name }
end_band

band
place bias XD2 3 3
end_band

# SPINE AND PORTS
spine

file mkdir build/layout
gds write build/layout/lipreg_erramp.gds
quit -noprompt
