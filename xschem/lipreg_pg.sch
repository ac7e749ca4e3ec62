v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {LIPREG_PG} -600 -1640 0 0 0.6 0.6 {}
T {PGCMP is high when PGTAP is above VREF. While PGCMP is high, M4 takes a fixed share of the tail from stage1,
so PGTAP must fall about 9 mV below VREF before PGCMP falls. The rising trip has no such share.
With BIAS_EN low, NB is at VSS, no branch conducts and PGCMP is held low.} -600 -1580 0 0 0.3 0.3 {}
C {devices/iopin.sym} -560 -1460 0 0 {name=p1 lab=VIN}
C {devices/iopin.sym} -560 -1420 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -560 -1380 0 0 {name=p3 lab=VREF}
C {devices/ipin.sym} -560 -1340 0 0 {name=p4 lab=PGTAP}
C {devices/ipin.sym} -560 -1300 0 0 {name=p5 lab=NB}
C {devices/ipin.sym} -560 -1260 0 0 {name=p6 lab=BIAS_EN}
C {devices/opin.sym} -580 -1220 0 0 {name=p7 lab=PGCMP}

T {INPUT PAIR AND TAIL} -600 -1180 0 0 0.5 0.5 {}
C {sky130_fd_pr/nfet_01v8.sym} -500 -1040 0 0 {name=M1 W=22 L=0.5 nf=1 mult=6 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -480 -1070 0 1 {name=l1 lab=mirror}
C {devices/lab_pin.sym} -520 -1040 0 0 {name=l2 lab=VREF}
C {devices/lab_pin.sym} -480 -1010 0 1 {name=l3 lab=tail}
C {devices/lab_pin.sym} -480 -1040 0 1 {name=l4 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} -200 -1040 0 0 {name=M2 W=22 L=0.5 nf=1 mult=2 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -180 -1070 0 1 {name=l5 lab=stage1}
C {devices/lab_pin.sym} -220 -1040 0 0 {name=l6 lab=PGTAP}
C {devices/lab_pin.sym} -180 -1010 0 1 {name=l7 lab=tail}
C {devices/lab_pin.sym} -180 -1040 0 1 {name=l8 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} -350 -880 0 0 {name=M3 W=2 L=18 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -330 -910 0 1 {name=l9 lab=tail}
C {devices/lab_pin.sym} -370 -880 0 0 {name=l10 lab=NB}
C {devices/lab_pin.sym} -330 -850 0 1 {name=l11 lab=VSS}
C {devices/lab_pin.sym} -330 -880 0 1 {name=l12 lab=VSS}
T {M1: six units on VREF at M2's density, so M1 carries three quarters
of the tail and M2's own mismatch is most of the pair's.
M2: two W=22 units, 22 um2 on PGTAP: 0.8 mV of the 1.0 mV one sigma
at the tap, for about 90 fF on PGTAP in regulation. At 16 um2 the
30 mismatch samples reached 4.6 mV at three sigma, against 4.2 mV.
L=0.5 keeps the pair in weak inversion, so the tail sits 140 mV
above VSS at ss_cold.
M3: tail 0.25 uA, the NB diode's W at 4.5 times its length.} -600 -760 0 0 0.25 0.25 {}

T {HYSTERESIS} 400 -1180 0 0 0.5 0.5 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 -1040 0 0 {name=M4 W=9.5 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 -1070 0 1 {name=l13 lab=hyst}
C {devices/lab_pin.sym} 480 -1040 0 0 {name=l14 lab=VREF}
C {devices/lab_pin.sym} 520 -1010 0 1 {name=l15 lab=tail}
C {devices/lab_pin.sym} 520 -1040 0 1 {name=l16 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 500 -900 0 0 {name=M5 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 -930 0 1 {name=l17 lab=stage1}
C {devices/lab_pin.sym} 480 -900 0 0 {name=l18 lab=PGCMP}
C {devices/lab_pin.sym} 520 -870 0 1 {name=l19 lab=hyst}
C {devices/lab_pin.sym} 520 -900 0 1 {name=l20 lab=VSS}
T {M4: 9.5/44 of M2, at the pair's L. While PGCMP is high it sinks that
share of M2's current from stage1, which moves the falling trip
about 9 mV below VREF, 7 to 11 mV over the corners.
M5: switch, minimum size, for the least charge into stage1 as it opens.
M4 stays on the tail, and while M5 is open hyst settles at the tail,
so closing M5 pulls stage1 down.} 400 -760 0 0 0.25 0.25 {}

T {CLAMP} 1100 -1180 0 0 0.5 0.5 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 -1040 0 0 {name=M6 W=12 L=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 -1070 0 1 {name=l21 lab=clamp}
C {devices/lab_pin.sym} 1180 -1040 0 0 {name=l22 lab=VREF}
C {devices/lab_pin.sym} 1220 -1010 0 1 {name=l23 lab=stage1}
C {devices/lab_pin.sym} 1220 -1040 0 1 {name=l24 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -900 0 0 {name=M7 W=0.42 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -930 0 1 {name=l25 lab=VIN}
C {devices/lab_pin.sym} 1180 -900 0 0 {name=l26 lab=pg_b}
C {devices/lab_pin.sym} 1220 -870 0 1 {name=l27 lab=clamp}
C {devices/lab_pin.sym} 1220 -900 0 1 {name=l28 lab=VIN}
T {M6: lvt, W=12 L=1. In regulation it holds stage1 about 50 mV
above the tail, so M2 stays saturated and the tail follows PGTAP.
Without it M2 falls into triode and PGTAP carries a third more.
M7: switch, minimum width. The clamp is off while PGCMP is low,
so its leakage cannot move the rising trip.} 1100 -760 0 0 0.25 0.25 {}

T {LOAD MIRROR} 1800 -1180 0 0 0.5 0.5 {}
C {sky130_fd_pr/pfet_01v8.sym} 1900 -1040 0 0 {name=M8 W=0.62 L=20 nf=1 mult=3 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1920 -1070 0 1 {name=l29 lab=VIN}
C {devices/lab_pin.sym} 1880 -1040 0 0 {name=l30 lab=mirror}
C {devices/lab_pin.sym} 1920 -1010 0 1 {name=l31 lab=mirror_mid}
C {devices/lab_pin.sym} 1920 -1040 0 1 {name=l32 lab=VIN}
C {sky130_fd_pr/pfet_01v8.sym} 1900 -900 0 0 {name=M9 W=0.62 L=20 nf=1 mult=3 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1920 -930 0 1 {name=l33 lab=mirror_mid}
C {devices/lab_pin.sym} 1880 -900 0 0 {name=l34 lab=mirror}
C {devices/lab_pin.sym} 1920 -870 0 1 {name=l35 lab=mirror}
C {devices/lab_pin.sym} 1920 -900 0 1 {name=l36 lab=VIN}
C {sky130_fd_pr/pfet_01v8.sym} 2200 -1040 0 0 {name=M10 W=0.62 L=20 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2220 -1070 0 1 {name=l37 lab=VIN}
C {devices/lab_pin.sym} 2180 -1040 0 0 {name=l38 lab=mirror}
C {devices/lab_pin.sym} 2220 -1010 0 1 {name=l39 lab=stage1_mid}
C {devices/lab_pin.sym} 2220 -1040 0 1 {name=l40 lab=VIN}
C {sky130_fd_pr/pfet_01v8.sym} 2200 -900 0 0 {name=M11 W=0.62 L=20 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2220 -930 0 1 {name=l41 lab=stage1_mid}
C {devices/lab_pin.sym} 2180 -900 0 0 {name=l42 lab=mirror}
C {devices/lab_pin.sym} 2220 -870 0 1 {name=l43 lab=stage1}
C {devices/lab_pin.sym} 2220 -900 0 1 {name=l44 lab=VIN}
T {M8 to M11: stacks of two W=0.62 L=20, 40 um long in all. In strong
inversion the mirror adds 0.3 mV to the pair's offset, and the narrow
width keeps the mirror node's gates under 1 pF.
M8, M9: three units for M1's three quarters of the tail.} 1800 -760 0 0 0.25 0.25 {}

T {SECOND STAGE} 2600 -1180 0 0 0.5 0.5 {}
C {sky130_fd_pr/pfet_01v8.sym} 2700 -1040 0 0 {name=M12 W=0.42 L=17 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2720 -1070 0 1 {name=l45 lab=VIN}
C {devices/lab_pin.sym} 2680 -1040 0 0 {name=l46 lab=stage1}
C {devices/lab_pin.sym} 2720 -1010 0 1 {name=l47 lab=stage2}
C {devices/lab_pin.sym} 2720 -1040 0 1 {name=l48 lab=VIN}
C {sky130_fd_pr/nfet_01v8.sym} 2700 -900 0 0 {name=M13 W=2 L=18 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2720 -930 0 1 {name=l49 lab=stage2}
C {devices/lab_pin.sym} 2680 -900 0 0 {name=l50 lab=NB}
C {devices/lab_pin.sym} 2720 -870 0 1 {name=l51 lab=sink}
C {devices/lab_pin.sym} 2720 -900 0 1 {name=l52 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2700 -760 0 0 {name=M14 W=2 L=18 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2720 -790 0 1 {name=l53 lab=sink}
C {devices/lab_pin.sym} 2680 -760 0 0 {name=l54 lab=NB}
C {devices/lab_pin.sym} 2720 -730 0 1 {name=l55 lab=VSS}
C {devices/lab_pin.sym} 2720 -760 0 1 {name=l56 lab=VSS}
T {M12: W=0.42 L=17. With stage1 at the mirror's level it carries twice
a stack's current, which is what M13 and M14 sink, in all three corners
to within 0.1 mV of offset. Its gate is most of stage1's load, so it is
the smallest that does: at W=0.55 L=20 PGCMP fell 0.7 us later at ff_hot.
M13, M14: two tail units in series, half the tail.} 2600 -620 0 0 0.25 0.25 {}

T {POWER-DOWN} 3400 -1180 0 0 0.5 0.5 {}
C {sky130_fd_pr/pfet_01v8.sym} 3500 -1040 0 0 {name=M15 W=0.42 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3520 -1070 0 1 {name=l57 lab=VIN}
C {devices/lab_pin.sym} 3480 -1040 0 0 {name=l58 lab=BIAS_EN}
C {devices/lab_pin.sym} 3520 -1010 0 1 {name=l59 lab=mirror}
C {devices/lab_pin.sym} 3520 -1040 0 1 {name=l60 lab=VIN}
C {sky130_fd_pr/pfet_01v8.sym} 3500 -900 0 0 {name=M16 W=0.42 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3520 -930 0 1 {name=l61 lab=VIN}
C {devices/lab_pin.sym} 3480 -900 0 0 {name=l62 lab=BIAS_EN}
C {devices/lab_pin.sym} 3520 -870 0 1 {name=l63 lab=stage1}
C {devices/lab_pin.sym} 3520 -900 0 1 {name=l64 lab=VIN}
C {sky130_fd_pr/nfet_01v8.sym} 3500 -760 0 0 {name=M17 W=0.42 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3520 -790 0 1 {name=l65 lab=stage2}
C {devices/lab_pin.sym} 3480 -760 0 0 {name=l66 lab=en_b}
C {devices/lab_pin.sym} 3520 -730 0 1 {name=l67 lab=VSS}
C {devices/lab_pin.sym} 3520 -760 0 1 {name=l68 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 3800 -1040 0 0 {name=M18 W=0.42 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3820 -1070 0 1 {name=l69 lab=VIN}
C {devices/lab_pin.sym} 3780 -1040 0 0 {name=l70 lab=BIAS_EN}
C {devices/lab_pin.sym} 3820 -1010 0 1 {name=l71 lab=en_b}
C {devices/lab_pin.sym} 3820 -1040 0 1 {name=l72 lab=VIN}
C {sky130_fd_pr/nfet_01v8.sym} 3800 -900 0 0 {name=M19 W=0.42 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3820 -930 0 1 {name=l73 lab=en_b}
C {devices/lab_pin.sym} 3780 -900 0 0 {name=l74 lab=BIAS_EN}
C {devices/lab_pin.sym} 3820 -870 0 1 {name=l75 lab=VSS}
C {devices/lab_pin.sym} 3820 -900 0 1 {name=l76 lab=VSS}
T {M15, M16: mirror and stage1 to VIN, so M12 is off.
L=1 keeps their leakage into the load under 0.1 %.
M17: stage2 to VSS, which holds PGCMP low.
M18, M19: BIAS_EN inverter, minimum width.} 3400 -620 0 0 0.25 0.25 {}

T {SCHMITT TRIGGER AND OUTPUT} 4200 -1180 0 0 0.5 0.5 {}
T {stage2 crosses mid-rail slowly at 0.1 uA. With a plain inverter there, its own Miller
charge turned stage2 back at each trip and PGCMP toggled a few times.} 4200 -1140 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 4300 -1000 0 0 {name=M20 W=0.42 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4320 -1030 0 1 {name=l77 lab=VIN}
C {devices/lab_pin.sym} 4280 -1000 0 0 {name=l78 lab=stage2}
C {devices/lab_pin.sym} 4320 -970 0 1 {name=l79 lab=schmitt_p}
C {devices/lab_pin.sym} 4320 -1000 0 1 {name=l80 lab=VIN}
C {sky130_fd_pr/pfet_01v8.sym} 4300 -860 0 0 {name=M21 W=0.42 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4320 -890 0 1 {name=l81 lab=schmitt_p}
C {devices/lab_pin.sym} 4280 -860 0 0 {name=l82 lab=stage2}
C {devices/lab_pin.sym} 4320 -830 0 1 {name=l83 lab=pg_b}
C {devices/lab_pin.sym} 4320 -860 0 1 {name=l84 lab=VIN}
C {sky130_fd_pr/nfet_01v8.sym} 4300 -720 0 0 {name=M22 W=0.42 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4320 -750 0 1 {name=l85 lab=pg_b}
C {devices/lab_pin.sym} 4280 -720 0 0 {name=l86 lab=stage2}
C {devices/lab_pin.sym} 4320 -690 0 1 {name=l87 lab=schmitt_n}
C {devices/lab_pin.sym} 4320 -720 0 1 {name=l88 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 4300 -580 0 0 {name=M23 W=0.42 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4320 -610 0 1 {name=l89 lab=schmitt_n}
C {devices/lab_pin.sym} 4280 -580 0 0 {name=l90 lab=stage2}
C {devices/lab_pin.sym} 4320 -550 0 1 {name=l91 lab=VSS}
C {devices/lab_pin.sym} 4320 -580 0 1 {name=l92 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 4600 -1000 0 0 {name=M24 W=0.42 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4620 -1030 0 1 {name=l93 lab=schmitt_p}
C {devices/lab_pin.sym} 4580 -1000 0 0 {name=l94 lab=pg_b}
C {devices/lab_pin.sym} 4620 -970 0 1 {name=l95 lab=VSS}
C {devices/lab_pin.sym} 4620 -1000 0 1 {name=l96 lab=VIN}
C {sky130_fd_pr/nfet_01v8.sym} 4600 -720 0 0 {name=M25 W=0.42 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4620 -750 0 1 {name=l97 lab=VIN}
C {devices/lab_pin.sym} 4580 -720 0 0 {name=l98 lab=pg_b}
C {devices/lab_pin.sym} 4620 -690 0 1 {name=l99 lab=schmitt_n}
C {devices/lab_pin.sym} 4620 -720 0 1 {name=l100 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 4900 -1000 0 0 {name=M26 W=0.42 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4920 -1030 0 1 {name=l101 lab=VIN}
C {devices/lab_pin.sym} 4880 -1000 0 0 {name=l102 lab=pg_b}
C {devices/lab_pin.sym} 4920 -970 0 1 {name=l103 lab=PGCMP}
C {devices/lab_pin.sym} 4920 -1000 0 1 {name=l104 lab=VIN}
C {sky130_fd_pr/nfet_01v8.sym} 4900 -860 0 0 {name=M27 W=0.42 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4920 -890 0 1 {name=l105 lab=PGCMP}
C {devices/lab_pin.sym} 4880 -860 0 0 {name=l106 lab=pg_b}
C {devices/lab_pin.sym} 4920 -830 0 1 {name=l107 lab=VSS}
C {devices/lab_pin.sym} 4920 -860 0 1 {name=l108 lab=VSS}
T {M20 to M25: Schmitt trigger, minimum width at L=0.5, which
draws no current once stage2 is at a rail.
M26, M27: output inverter for one gate input.} 4200 -480 0 0 0.25 0.25 {}
