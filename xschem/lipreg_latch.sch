v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {LIPREG_LATCH} -600 -1640 0 0 0.6 0.6 {}
T {CMP is high when INP is above the VIN/2 tap at the rising edge of STROBE while CAL is high.
With CAL low the tap is off, the latch is held in reset and the hold nodes sit at VSS.} -600 -1580 0 0 0.3 0.3 {}
C {devices/iopin.sym} -560 -1460 0 0 {name=p1 lab=VIN}
C {devices/iopin.sym} -560 -1420 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -560 -1380 0 0 {name=p3 lab=INP}
C {devices/ipin.sym} -560 -1340 0 0 {name=p4 lab=STROBE}
C {devices/ipin.sym} -560 -1300 0 0 {name=p5 lab=CAL}
C {devices/opin.sym} -580 -1260 0 0 {name=p6 lab=CMP}

T {CONTROL} -600 -1180 0 0 0.5 0.5 {}
T {clk is taken from track, so the hold switches open before the tail turns on.
Every gate in the cell has L=0.25, because at L=0.15 the off devices leak 0.57 uA in all at ff, 1.98 V, 85 C.} -600 -1140 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} -500 -1040 0 0 {name=M1 W=1 L=0.25 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -480 -1070 0 1 {name=l1 lab=VIN}
C {devices/lab_pin.sym} -520 -1040 0 0 {name=l2 lab=CAL}
C {devices/lab_pin.sym} -480 -1010 0 1 {name=l3 lab=cal_b}
C {devices/lab_pin.sym} -480 -1040 0 1 {name=l4 lab=VIN}
C {sky130_fd_pr/nfet_01v8.sym} -500 -900 0 0 {name=M2 W=0.5 L=0.25 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -480 -930 0 1 {name=l5 lab=cal_b}
C {devices/lab_pin.sym} -520 -900 0 0 {name=l6 lab=CAL}
C {devices/lab_pin.sym} -480 -870 0 1 {name=l7 lab=VSS}
C {devices/lab_pin.sym} -480 -900 0 1 {name=l8 lab=VSS}
T {M1, M2: CAL inverter, minimum width} -500 -800 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} -100 -1040 0 0 {name=M3 W=1 L=0.25 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -80 -1070 0 1 {name=l9 lab=VIN}
C {devices/lab_pin.sym} -120 -1040 0 0 {name=l10 lab=STROBE}
C {devices/lab_pin.sym} -80 -1010 0 1 {name=l11 lab=track_nor}
C {devices/lab_pin.sym} -80 -1040 0 1 {name=l12 lab=VIN}
C {sky130_fd_pr/pfet_01v8.sym} -100 -900 0 0 {name=M4 W=1 L=0.25 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -80 -930 0 1 {name=l13 lab=track_nor}
C {devices/lab_pin.sym} -120 -900 0 0 {name=l14 lab=cal_b}
C {devices/lab_pin.sym} -80 -870 0 1 {name=l15 lab=track}
C {devices/lab_pin.sym} -80 -900 0 1 {name=l16 lab=VIN}
C {sky130_fd_pr/nfet_01v8.sym} -100 -760 0 0 {name=M5 W=0.5 L=0.25 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -80 -790 0 1 {name=l17 lab=track}
C {devices/lab_pin.sym} -120 -760 0 0 {name=l18 lab=STROBE}
C {devices/lab_pin.sym} -80 -730 0 1 {name=l19 lab=VSS}
C {devices/lab_pin.sym} -80 -760 0 1 {name=l20 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} -100 -620 0 0 {name=M6 W=0.5 L=0.25 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -80 -650 0 1 {name=l21 lab=track}
C {devices/lab_pin.sym} -120 -620 0 0 {name=l22 lab=cal_b}
C {devices/lab_pin.sym} -80 -590 0 1 {name=l23 lab=VSS}
C {devices/lab_pin.sym} -80 -620 0 1 {name=l24 lab=VSS}
T {M3 to M6: track = NOR(STROBE, cal_b),
minimum width} -100 -520 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 -1040 0 0 {name=M7 W=2 L=0.25 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -1070 0 1 {name=l25 lab=VIN}
C {devices/lab_pin.sym} 280 -1040 0 0 {name=l26 lab=track}
C {devices/lab_pin.sym} 320 -1010 0 1 {name=l27 lab=clk_nor}
C {devices/lab_pin.sym} 320 -1040 0 1 {name=l28 lab=VIN}
C {sky130_fd_pr/pfet_01v8.sym} 300 -900 0 0 {name=M8 W=2 L=0.25 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -930 0 1 {name=l29 lab=clk_nor}
C {devices/lab_pin.sym} 280 -900 0 0 {name=l30 lab=cal_b}
C {devices/lab_pin.sym} 320 -870 0 1 {name=l31 lab=clk}
C {devices/lab_pin.sym} 320 -900 0 1 {name=l32 lab=VIN}
C {sky130_fd_pr/nfet_01v8.sym} 300 -760 0 0 {name=M9 W=0.5 L=0.25 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -790 0 1 {name=l33 lab=clk}
C {devices/lab_pin.sym} 280 -760 0 0 {name=l34 lab=track}
C {devices/lab_pin.sym} 320 -730 0 1 {name=l35 lab=VSS}
C {devices/lab_pin.sym} 320 -760 0 1 {name=l36 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 300 -620 0 0 {name=M10 W=0.5 L=0.25 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -650 0 1 {name=l37 lab=clk}
C {devices/lab_pin.sym} 280 -620 0 0 {name=l38 lab=cal_b}
C {devices/lab_pin.sym} 320 -590 0 1 {name=l39 lab=VSS}
C {devices/lab_pin.sym} 320 -620 0 1 {name=l40 lab=VSS}
T {M7 to M10: clk = NOR(track, cal_b),
series PMOS W=2 to drive the tail
and the four reset gates} 300 -520 0 0 0.25 0.25 {}

T {TAP} 800 -1180 0 0 0.5 0.5 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 -1040 0 0 {name=M11 W=2 L=0.25 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 -1070 0 1 {name=l41 lab=VIN}
C {devices/lab_pin.sym} 780 -1040 0 0 {name=l42 lab=cal_b}
C {devices/lab_pin.sym} 820 -1010 0 1 {name=l43 lab=tap_top}
C {devices/lab_pin.sym} 820 -1040 0 1 {name=l44 lab=VIN}
T {M11: tap switch, about 3 kOhm on,
so the tap sits 4 mV below VIN/2} 960 -1060 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 820 -900 0 0 {name=R1 W=0.35 L=150 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 820 -930 0 1 {name=l45 lab=tap_top}
C {devices/lab_pin.sym} 820 -870 0 1 {name=l46 lab=tap_upper}
C {devices/lab_pin.sym} 800 -900 0 0 {name=l47 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 820 -780 0 0 {name=R2 W=0.35 L=150 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 820 -810 0 1 {name=l48 lab=tap_upper}
C {devices/lab_pin.sym} 820 -750 0 1 {name=l49 lab=tap}
C {devices/lab_pin.sym} 800 -780 0 0 {name=l50 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 820 -660 0 0 {name=R3 W=0.35 L=150 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 820 -690 0 1 {name=l51 lab=tap}
C {devices/lab_pin.sym} 820 -630 0 1 {name=l52 lab=tap_lower}
C {devices/lab_pin.sym} 800 -660 0 0 {name=l53 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 820 -540 0 0 {name=R4 W=0.35 L=150 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 820 -570 0 1 {name=l54 lab=tap_lower}
C {devices/lab_pin.sym} 820 -510 0 1 {name=l55 lab=VSS}
C {devices/lab_pin.sym} 800 -540 0 0 {name=l56 lab=VSS}
T {R1 to R4: equal units of about 150 kOhm,
600 kOhm in all for 3 uA at 1.8 V.
The tap needs no precision, so the
narrowest width keeps it small.} 960 -800 0 0 0.25 0.25 {}

T {TRACK AND HOLD} 1500 -1180 0 0 0.5 0.5 {}
T {The pair evaluates on two equal hold capacitors, so its kickback is common mode
whatever the source impedance of INP and the tap.} 1500 -1140 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 -1040 0 0 {name=M12 W=1 L=0.25 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 -1070 0 1 {name=l57 lab=INP}
C {devices/lab_pin.sym} 1480 -1040 0 0 {name=l58 lab=track}
C {devices/lab_pin.sym} 1520 -1010 0 1 {name=l59 lab=hold_in}
C {devices/lab_pin.sym} 1520 -1040 0 1 {name=l60 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1500 -900 0 0 {name=M13 W=1 L=0.25 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 -930 0 1 {name=l61 lab=tap}
C {devices/lab_pin.sym} 1480 -900 0 0 {name=l62 lab=track}
C {devices/lab_pin.sym} 1520 -870 0 1 {name=l63 lab=hold_ref}
C {devices/lab_pin.sym} 1520 -900 0 1 {name=l64 lab=VSS}
T {M12, M13: NMOS only, since decisions
are made near VIN/2. Each injects
about 0.4 fC, the same on both sides.} 1640 -1060 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 -760 0 0 {name=M14 W=0.42 L=0.25 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 -790 0 1 {name=l65 lab=hold_in}
C {devices/lab_pin.sym} 1480 -760 0 0 {name=l66 lab=cal_b}
C {devices/lab_pin.sym} 1520 -730 0 1 {name=l67 lab=VSS}
C {devices/lab_pin.sym} 1520 -760 0 1 {name=l68 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1500 -620 0 0 {name=M15 W=0.42 L=0.25 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 -650 0 1 {name=l69 lab=hold_ref}
C {devices/lab_pin.sym} 1480 -620 0 0 {name=l70 lab=cal_b}
C {devices/lab_pin.sym} 1520 -590 0 1 {name=l71 lab=VSS}
C {devices/lab_pin.sym} 1520 -620 0 1 {name=l72 lab=VSS}
T {M14, M15: hold nodes to VSS while
CAL is low, so no gate floats} 1640 -780 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1520 -480 0 0 {name=C1 W=10 L=10 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 1520 -510 0 1 {name=l73 lab=hold_in}
C {devices/lab_pin.sym} 1520 -450 0 1 {name=l74 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1520 -360 0 0 {name=C2 W=10 L=10 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 1520 -390 0 1 {name=l75 lab=hold_ref}
C {devices/lab_pin.sym} 1520 -330 0 1 {name=l76 lab=VSS}
T {C1, C2: 0.2 pF each. The pair's channel
charge (about 10 fC) moves both holds
by about 50 mV together.} 1640 -480 0 0 0.25 0.25 {}

T {STRONGARM LATCH} 2200 -1340 0 0 0.5 0.5 {}
T {Reset to VIN while clk is low. out_in falls first when hold_in is above hold_ref.} 2200 -1300 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 2200 -1200 0 0 {name=M23 W=1 L=0.25 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2220 -1230 0 1 {name=l77 lab=VIN}
C {devices/lab_pin.sym} 2180 -1200 0 0 {name=l78 lab=clk}
C {devices/lab_pin.sym} 2220 -1170 0 1 {name=l79 lab=out_in}
C {devices/lab_pin.sym} 2220 -1200 0 1 {name=l80 lab=VIN}
C {sky130_fd_pr/pfet_01v8.sym} 2500 -1200 0 0 {name=M21 W=2 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2520 -1230 0 1 {name=l81 lab=VIN}
C {devices/lab_pin.sym} 2480 -1200 0 0 {name=l82 lab=out_ref}
C {devices/lab_pin.sym} 2520 -1170 0 1 {name=l83 lab=out_in}
C {devices/lab_pin.sym} 2520 -1200 0 1 {name=l84 lab=VIN}
C {sky130_fd_pr/pfet_01v8.sym} 2800 -1200 0 0 {name=M22 W=2 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2820 -1230 0 1 {name=l85 lab=VIN}
C {devices/lab_pin.sym} 2780 -1200 0 0 {name=l86 lab=out_in}
C {devices/lab_pin.sym} 2820 -1170 0 1 {name=l87 lab=out_ref}
C {devices/lab_pin.sym} 2820 -1200 0 1 {name=l88 lab=VIN}
C {sky130_fd_pr/pfet_01v8.sym} 3100 -1200 0 0 {name=M24 W=1 L=0.25 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3120 -1230 0 1 {name=l89 lab=VIN}
C {devices/lab_pin.sym} 3080 -1200 0 0 {name=l90 lab=clk}
C {devices/lab_pin.sym} 3120 -1170 0 1 {name=l91 lab=out_ref}
C {devices/lab_pin.sym} 3120 -1200 0 1 {name=l92 lab=VIN}
C {sky130_fd_pr/nfet_01v8.sym} 2500 -1040 0 0 {name=M19 W=2 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2520 -1070 0 1 {name=l93 lab=out_in}
C {devices/lab_pin.sym} 2480 -1040 0 0 {name=l94 lab=out_ref}
C {devices/lab_pin.sym} 2520 -1010 0 1 {name=l95 lab=drain_in}
C {devices/lab_pin.sym} 2520 -1040 0 1 {name=l96 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2800 -1040 0 0 {name=M20 W=2 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2820 -1070 0 1 {name=l97 lab=out_ref}
C {devices/lab_pin.sym} 2780 -1040 0 0 {name=l98 lab=out_in}
C {devices/lab_pin.sym} 2820 -1010 0 1 {name=l99 lab=drain_ref}
C {devices/lab_pin.sym} 2820 -1040 0 1 {name=l100 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2200 -880 0 0 {name=M25 W=1 L=0.25 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2220 -910 0 1 {name=l101 lab=VIN}
C {devices/lab_pin.sym} 2180 -880 0 0 {name=l102 lab=clk}
C {devices/lab_pin.sym} 2220 -850 0 1 {name=l103 lab=drain_in}
C {devices/lab_pin.sym} 2220 -880 0 1 {name=l104 lab=VIN}
C {sky130_fd_pr/nfet_01v8.sym} 2500 -880 0 0 {name=M17 W=4 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2520 -910 0 1 {name=l105 lab=drain_in}
C {devices/lab_pin.sym} 2480 -880 0 0 {name=l106 lab=hold_in}
C {devices/lab_pin.sym} 2520 -850 0 1 {name=l107 lab=tail}
C {devices/lab_pin.sym} 2520 -880 0 1 {name=l108 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2800 -880 0 0 {name=M18 W=4 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2820 -910 0 1 {name=l109 lab=drain_ref}
C {devices/lab_pin.sym} 2780 -880 0 0 {name=l110 lab=hold_ref}
C {devices/lab_pin.sym} 2820 -850 0 1 {name=l111 lab=tail}
C {devices/lab_pin.sym} 2820 -880 0 1 {name=l112 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 3100 -880 0 0 {name=M26 W=1 L=0.25 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3120 -910 0 1 {name=l113 lab=VIN}
C {devices/lab_pin.sym} 3080 -880 0 0 {name=l114 lab=clk}
C {devices/lab_pin.sym} 3120 -850 0 1 {name=l115 lab=drain_ref}
C {devices/lab_pin.sym} 3120 -880 0 1 {name=l116 lab=VIN}
C {sky130_fd_pr/nfet_01v8.sym} 2650 -720 0 0 {name=M16 W=0.5 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2670 -750 0 1 {name=l117 lab=tail}
C {devices/lab_pin.sym} 2630 -720 0 0 {name=l118 lab=clk}
C {devices/lab_pin.sym} 2670 -690 0 1 {name=l119 lab=VSS}
C {devices/lab_pin.sym} 2670 -720 0 1 {name=l120 lab=VSS}
T {M17, M18: input pair W=4 L=1. The kit's mismatch gives
2.4 mV of one-sigma threshold difference, 7 mV at three sigma.
M19 to M22: L=0.5 for matching. Their offset is divided by
the gain of the pair during integration.
M16: weak tail, so the pair integrates for a few ns
before regeneration and kicks its gates gently.
M23 to M26: reset devices, minimum width.} 2200 -620 0 0 0.25 0.25 {}

T {BUFFERS} 3500 -1180 0 0 0.5 0.5 {}
T {Each latch output drives one inverter, which starts from the same state at
every strobe. With the NAND inputs on the latch outputs, their load followed
the last decision and the latch repeated it at 2 mV of input.} 3500 -1140 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 3500 -1000 0 0 {name=M27 W=1 L=0.25 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3520 -1030 0 1 {name=l121 lab=VIN}
C {devices/lab_pin.sym} 3480 -1000 0 0 {name=l122 lab=out_in}
C {devices/lab_pin.sym} 3520 -970 0 1 {name=l123 lab=buffer_in}
C {devices/lab_pin.sym} 3520 -1000 0 1 {name=l124 lab=VIN}
C {sky130_fd_pr/nfet_01v8.sym} 3500 -880 0 0 {name=M28 W=0.5 L=0.25 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3520 -910 0 1 {name=l125 lab=buffer_in}
C {devices/lab_pin.sym} 3480 -880 0 0 {name=l126 lab=out_in}
C {devices/lab_pin.sym} 3520 -850 0 1 {name=l127 lab=VSS}
C {devices/lab_pin.sym} 3520 -880 0 1 {name=l128 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 3800 -1000 0 0 {name=M29 W=1 L=0.25 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3820 -1030 0 1 {name=l129 lab=VIN}
C {devices/lab_pin.sym} 3780 -1000 0 0 {name=l130 lab=buffer_in}
C {devices/lab_pin.sym} 3820 -970 0 1 {name=l131 lab=set_n}
C {devices/lab_pin.sym} 3820 -1000 0 1 {name=l132 lab=VIN}
C {sky130_fd_pr/nfet_01v8.sym} 3800 -880 0 0 {name=M30 W=0.5 L=0.25 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3820 -910 0 1 {name=l133 lab=set_n}
C {devices/lab_pin.sym} 3780 -880 0 0 {name=l134 lab=buffer_in}
C {devices/lab_pin.sym} 3820 -850 0 1 {name=l135 lab=VSS}
C {devices/lab_pin.sym} 3820 -880 0 1 {name=l136 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 3500 -740 0 0 {name=M31 W=1 L=0.25 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3520 -770 0 1 {name=l137 lab=VIN}
C {devices/lab_pin.sym} 3480 -740 0 0 {name=l138 lab=out_ref}
C {devices/lab_pin.sym} 3520 -710 0 1 {name=l139 lab=buffer_ref}
C {devices/lab_pin.sym} 3520 -740 0 1 {name=l140 lab=VIN}
C {sky130_fd_pr/nfet_01v8.sym} 3500 -620 0 0 {name=M32 W=0.5 L=0.25 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3520 -650 0 1 {name=l141 lab=buffer_ref}
C {devices/lab_pin.sym} 3480 -620 0 0 {name=l142 lab=out_ref}
C {devices/lab_pin.sym} 3520 -590 0 1 {name=l143 lab=VSS}
C {devices/lab_pin.sym} 3520 -620 0 1 {name=l144 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 3800 -740 0 0 {name=M33 W=1 L=0.25 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3820 -770 0 1 {name=l145 lab=VIN}
C {devices/lab_pin.sym} 3780 -740 0 0 {name=l146 lab=buffer_ref}
C {devices/lab_pin.sym} 3820 -710 0 1 {name=l147 lab=reset_n}
C {devices/lab_pin.sym} 3820 -740 0 1 {name=l148 lab=VIN}
C {sky130_fd_pr/nfet_01v8.sym} 3800 -620 0 0 {name=M34 W=0.5 L=0.25 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3820 -650 0 1 {name=l149 lab=reset_n}
C {devices/lab_pin.sym} 3780 -620 0 0 {name=l150 lab=buffer_ref}
C {devices/lab_pin.sym} 3820 -590 0 1 {name=l151 lab=VSS}
C {devices/lab_pin.sym} 3820 -620 0 1 {name=l152 lab=VSS}
T {M27 to M34: minimum width} 3500 -520 0 0 0.25 0.25 {}

T {SR LATCH AND OUTPUT} 4300 -1180 0 0 0.5 0.5 {}
T {q = NAND(set_n, q_b) and q_b = NAND(reset_n, q) hold the decision while the latch resets.} 4300 -1140 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 4300 -1000 0 0 {name=M35 W=1 L=0.25 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4320 -1030 0 1 {name=l153 lab=VIN}
C {devices/lab_pin.sym} 4280 -1000 0 0 {name=l154 lab=set_n}
C {devices/lab_pin.sym} 4320 -970 0 1 {name=l155 lab=q}
C {devices/lab_pin.sym} 4320 -1000 0 1 {name=l156 lab=VIN}
C {sky130_fd_pr/pfet_01v8.sym} 4600 -1000 0 0 {name=M36 W=1 L=0.25 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4620 -1030 0 1 {name=l157 lab=VIN}
C {devices/lab_pin.sym} 4580 -1000 0 0 {name=l158 lab=q_b}
C {devices/lab_pin.sym} 4620 -970 0 1 {name=l159 lab=q}
C {devices/lab_pin.sym} 4620 -1000 0 1 {name=l160 lab=VIN}
C {sky130_fd_pr/nfet_01v8.sym} 4300 -880 0 0 {name=M37 W=1 L=0.25 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4320 -910 0 1 {name=l161 lab=q}
C {devices/lab_pin.sym} 4280 -880 0 0 {name=l162 lab=set_n}
C {devices/lab_pin.sym} 4320 -850 0 1 {name=l163 lab=nand_q}
C {devices/lab_pin.sym} 4320 -880 0 1 {name=l164 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 4300 -760 0 0 {name=M38 W=1 L=0.25 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4320 -790 0 1 {name=l165 lab=nand_q}
C {devices/lab_pin.sym} 4280 -760 0 0 {name=l166 lab=q_b}
C {devices/lab_pin.sym} 4320 -730 0 1 {name=l167 lab=VSS}
C {devices/lab_pin.sym} 4320 -760 0 1 {name=l168 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 4300 -620 0 0 {name=M39 W=1 L=0.25 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4320 -650 0 1 {name=l169 lab=VIN}
C {devices/lab_pin.sym} 4280 -620 0 0 {name=l170 lab=reset_n}
C {devices/lab_pin.sym} 4320 -590 0 1 {name=l171 lab=q_b}
C {devices/lab_pin.sym} 4320 -620 0 1 {name=l172 lab=VIN}
C {sky130_fd_pr/pfet_01v8.sym} 4600 -620 0 0 {name=M40 W=1 L=0.25 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4620 -650 0 1 {name=l173 lab=VIN}
C {devices/lab_pin.sym} 4580 -620 0 0 {name=l174 lab=q}
C {devices/lab_pin.sym} 4620 -590 0 1 {name=l175 lab=q_b}
C {devices/lab_pin.sym} 4620 -620 0 1 {name=l176 lab=VIN}
C {sky130_fd_pr/nfet_01v8.sym} 4300 -500 0 0 {name=M41 W=1 L=0.25 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4320 -530 0 1 {name=l177 lab=q_b}
C {devices/lab_pin.sym} 4280 -500 0 0 {name=l178 lab=reset_n}
C {devices/lab_pin.sym} 4320 -470 0 1 {name=l179 lab=nand_q_b}
C {devices/lab_pin.sym} 4320 -500 0 1 {name=l180 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 4300 -380 0 0 {name=M42 W=1 L=0.25 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4320 -410 0 1 {name=l181 lab=nand_q_b}
C {devices/lab_pin.sym} 4280 -380 0 0 {name=l182 lab=q}
C {devices/lab_pin.sym} 4320 -350 0 1 {name=l183 lab=VSS}
C {devices/lab_pin.sym} 4320 -380 0 1 {name=l184 lab=VSS}
T {M35 to M42: series NMOS W=1} 4300 -300 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 4900 -1000 0 0 {name=M43 W=2 L=0.25 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4920 -1030 0 1 {name=l185 lab=VIN}
C {devices/lab_pin.sym} 4880 -1000 0 0 {name=l186 lab=q_b}
C {devices/lab_pin.sym} 4920 -970 0 1 {name=l187 lab=CMP}
C {devices/lab_pin.sym} 4920 -1000 0 1 {name=l188 lab=VIN}
C {sky130_fd_pr/nfet_01v8.sym} 4900 -880 0 0 {name=M44 W=1 L=0.25 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4920 -910 0 1 {name=l189 lab=CMP}
C {devices/lab_pin.sym} 4880 -880 0 0 {name=l190 lab=q_b}
C {devices/lab_pin.sym} 4920 -850 0 1 {name=l191 lab=VSS}
C {devices/lab_pin.sym} 4920 -880 0 1 {name=l192 lab=VSS}
T {M43, M44: output inverter for a
logic input and 20 fF} 4900 -780 0 0 0.25 0.25 {}
