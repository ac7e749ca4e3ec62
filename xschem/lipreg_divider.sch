v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {LIPREG_DIVIDER} -400 -1320 0 0 0.6 0.6 {}
T {FB is exactly half of VOUT. Both legs are eight equal res_high_po units, interdigitated in layout.} -400 -1260 0 0 0.3 0.3 {}
C {devices/iopin.sym} -360 -1160 0 0 {name=p1 lab=VOUT}
C {devices/opin.sym} -380 -1120 0 0 {name=p2 lab=FB}
C {devices/iopin.sym} -360 -1080 0 0 {name=p3 lab=VSS}
T {UPPER LEG} 0 -1160 0 0 0.5 0.5 {}
T {LOWER LEG} 400 -1160 0 0 0.5 0.5 {}
C {sky130_fd_pr/res_high_po.sym} 20 -1040 0 0 {name=R1 W=0.69 L=182 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 20 -1070 0 1 {name=l1 lab=VOUT}
C {devices/lab_pin.sym} 20 -1010 0 1 {name=l2 lab=upper_1}
C {devices/lab_pin.sym} 0 -1040 0 0 {name=l3 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 20 -920 0 0 {name=R2 W=0.69 L=182 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 20 -950 0 1 {name=l4 lab=upper_1}
C {devices/lab_pin.sym} 20 -890 0 1 {name=l5 lab=upper_2}
C {devices/lab_pin.sym} 0 -920 0 0 {name=l6 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 20 -800 0 0 {name=R3 W=0.69 L=182 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 20 -830 0 1 {name=l7 lab=upper_2}
C {devices/lab_pin.sym} 20 -770 0 1 {name=l8 lab=upper_3}
C {devices/lab_pin.sym} 0 -800 0 0 {name=l9 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 20 -680 0 0 {name=R4 W=0.69 L=182 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 20 -710 0 1 {name=l10 lab=upper_3}
C {devices/lab_pin.sym} 20 -650 0 1 {name=l11 lab=upper_4}
C {devices/lab_pin.sym} 0 -680 0 0 {name=l12 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 20 -560 0 0 {name=R5 W=0.69 L=182 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 20 -590 0 1 {name=l13 lab=upper_4}
C {devices/lab_pin.sym} 20 -530 0 1 {name=l14 lab=upper_5}
C {devices/lab_pin.sym} 0 -560 0 0 {name=l15 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 20 -440 0 0 {name=R6 W=0.69 L=182 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 20 -470 0 1 {name=l16 lab=upper_5}
C {devices/lab_pin.sym} 20 -410 0 1 {name=l17 lab=upper_6}
C {devices/lab_pin.sym} 0 -440 0 0 {name=l18 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 20 -320 0 0 {name=R7 W=0.69 L=182 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 20 -350 0 1 {name=l19 lab=upper_6}
C {devices/lab_pin.sym} 20 -290 0 1 {name=l20 lab=upper_7}
C {devices/lab_pin.sym} 0 -320 0 0 {name=l21 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 20 -200 0 0 {name=R8 W=0.69 L=182 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 20 -230 0 1 {name=l22 lab=upper_7}
C {devices/lab_pin.sym} 20 -170 0 1 {name=l23 lab=FB}
C {devices/lab_pin.sym} 0 -200 0 0 {name=l24 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 420 -1040 0 0 {name=R9 W=0.69 L=182 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 420 -1070 0 1 {name=l25 lab=FB}
C {devices/lab_pin.sym} 420 -1010 0 1 {name=l26 lab=lower_1}
C {devices/lab_pin.sym} 400 -1040 0 0 {name=l27 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 420 -920 0 0 {name=R10 W=0.69 L=182 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 420 -950 0 1 {name=l28 lab=lower_1}
C {devices/lab_pin.sym} 420 -890 0 1 {name=l29 lab=lower_2}
C {devices/lab_pin.sym} 400 -920 0 0 {name=l30 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 420 -800 0 0 {name=R11 W=0.69 L=182 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 420 -830 0 1 {name=l31 lab=lower_2}
C {devices/lab_pin.sym} 420 -770 0 1 {name=l32 lab=lower_3}
C {devices/lab_pin.sym} 400 -800 0 0 {name=l33 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 420 -680 0 0 {name=R12 W=0.69 L=182 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 420 -710 0 1 {name=l34 lab=lower_3}
C {devices/lab_pin.sym} 420 -650 0 1 {name=l35 lab=lower_4}
C {devices/lab_pin.sym} 400 -680 0 0 {name=l36 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 420 -560 0 0 {name=R13 W=0.69 L=182 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 420 -590 0 1 {name=l37 lab=lower_4}
C {devices/lab_pin.sym} 420 -530 0 1 {name=l38 lab=lower_5}
C {devices/lab_pin.sym} 400 -560 0 0 {name=l39 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 420 -440 0 0 {name=R14 W=0.69 L=182 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 420 -470 0 1 {name=l40 lab=lower_5}
C {devices/lab_pin.sym} 420 -410 0 1 {name=l41 lab=lower_6}
C {devices/lab_pin.sym} 400 -440 0 0 {name=l42 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 420 -320 0 0 {name=R15 W=0.69 L=182 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 420 -350 0 1 {name=l43 lab=lower_6}
C {devices/lab_pin.sym} 420 -290 0 1 {name=l44 lab=lower_7}
C {devices/lab_pin.sym} 400 -320 0 0 {name=l45 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 420 -200 0 0 {name=R16 W=0.69 L=182 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 420 -230 0 1 {name=l46 lab=lower_7}
C {devices/lab_pin.sym} 420 -170 0 1 {name=l47 lab=VSS}
C {devices/lab_pin.sym} 400 -200 0 0 {name=l48 lab=VSS}
T {R1 to R16: W=0.69 L=182, about 86 kOhm each at 325 Ohm/sq.
A leg is 690 kOhm and covers 1005 um2, just above the 1000 um2
of the mismatch budget, so 1.38 MOhm draws 0.87 uA from 1.2 V.
The narrow width keeps the substrate capacitance small. The pole
at FB is near 2 MHz, against 0.8 MHz for 600 kOhm legs at W=1.41.} 800 -1040 0 0 0.25 0.25 {}
