v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {LIPREG_DIVIDER} 20 -1100 0 0 0.6 0.6 {}
T {FB is exactly half of VOUT. PGTAP has 14 units below it and 12 above,
so power-good rises at 0.6 V x 26/14 = 1.114 V. Both legs are thirteen
equal units, interleaved in layout about one centroid, 2370 um2 a leg
for 0.1 % of FB's ratio at three sigma.} 300 -1060 0 0 0.3 0.3 {}
T {UPPER LEG} 320 -960 0 0 0.4 0.4 {}
T {LOWER LEG} 720 -960 0 0 0.4 0.4 {}
T {units W=1.41 L=129.23, 8/13 of 210 um,
so each leg keeps its area and FB's spread
0.78 MOhm in all, 1.54 uA at 1.2 V
tap pole near 3.0 MHz at tt, drawn,
with 50 fF on FB (divider_ratio bench)} 1000 -860 0 0 0.25 0.25 {}
T {R13: the one unit between
PGTAP and FB sits at the
centroid of the row} 550 560 0 0 0.25 0.25 {}
N 400 -890 400 -920 {}
N 400 -830 400 -770 {}
N 400 -710 400 -650 {}
N 400 -590 400 -530 {}
N 400 -470 400 -410 {}
N 400 -350 400 -290 {}
N 400 -230 400 -170 {}
N 400 -110 400 -50 {}
N 400 10 400 70 {}
N 400 130 400 190 {}
N 400 250 400 310 {}
N 400 370 400 430 {}
N 400 490 400 550 {}
N 400 610 400 640 {}
N 800 -890 800 -920 {}
N 800 -830 800 -770 {}
N 800 -710 800 -650 {}
N 800 -590 800 -530 {}
N 800 -470 800 -410 {}
N 800 -350 800 -290 {}
N 800 -230 800 -170 {}
N 800 -110 800 -50 {}
N 800 10 800 70 {}
N 800 130 800 190 {}
N 800 250 800 310 {}
N 800 370 800 430 {}
N 800 490 800 550 {}
N 800 610 800 640 {}
C {devices/iopin.sym} 120 -1000 0 0 {name=p1 lab=VOUT sim_pinnumber=1}
C {devices/opin.sym} 120 -960 0 0 {name=p2 lab=FB sim_pinnumber=2}
C {devices/opin.sym} 120 -920 0 0 {name=p3 lab=PGTAP sim_pinnumber=3}
C {devices/iopin.sym} 120 -880 0 0 {name=p4 lab=VSS sim_pinnumber=4}
C {sky130_fd_pr/res_high_po.sym} 400 -860 0 0 {name=R1 W=1.41 L=129.23 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 380 -860 0 0 {name=l1 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 400 -920 0 1 {name=l2 sig_type=std_logic lab=VOUT}
C {sky130_fd_pr/res_high_po.sym} 400 -740 0 0 {name=R2 W=1.41 L=129.23 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 380 -740 0 0 {name=l3 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 400 -800 0 1 {name=l4 sig_type=std_logic lab=upper_1}
C {sky130_fd_pr/res_high_po.sym} 400 -620 0 0 {name=R3 W=1.41 L=129.23 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 380 -620 0 0 {name=l5 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 400 -680 0 1 {name=l6 sig_type=std_logic lab=upper_2}
C {sky130_fd_pr/res_high_po.sym} 400 -500 0 0 {name=R4 W=1.41 L=129.23 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 380 -500 0 0 {name=l7 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 400 -560 0 1 {name=l8 sig_type=std_logic lab=upper_3}
C {sky130_fd_pr/res_high_po.sym} 400 -380 0 0 {name=R5 W=1.41 L=129.23 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 380 -380 0 0 {name=l9 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 400 -440 0 1 {name=l10 sig_type=std_logic lab=upper_4}
C {sky130_fd_pr/res_high_po.sym} 400 -260 0 0 {name=R6 W=1.41 L=129.23 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 380 -260 0 0 {name=l11 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 400 -320 0 1 {name=l12 sig_type=std_logic lab=upper_5}
C {sky130_fd_pr/res_high_po.sym} 400 -140 0 0 {name=R7 W=1.41 L=129.23 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 380 -140 0 0 {name=l13 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 400 -200 0 1 {name=l14 sig_type=std_logic lab=upper_6}
C {sky130_fd_pr/res_high_po.sym} 400 -20 0 0 {name=R8 W=1.41 L=129.23 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 380 -20 0 0 {name=l15 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 400 -80 0 1 {name=l16 sig_type=std_logic lab=upper_7}
C {sky130_fd_pr/res_high_po.sym} 400 100 0 0 {name=R9 W=1.41 L=129.23 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 380 100 0 0 {name=l17 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 400 40 0 1 {name=l18 sig_type=std_logic lab=upper_8}
C {sky130_fd_pr/res_high_po.sym} 400 220 0 0 {name=R10 W=1.41 L=129.23 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 380 220 0 0 {name=l19 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 400 160 0 1 {name=l20 sig_type=std_logic lab=upper_9}
C {sky130_fd_pr/res_high_po.sym} 400 340 0 0 {name=R11 W=1.41 L=129.23 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 380 340 0 0 {name=l21 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 400 280 0 1 {name=l22 sig_type=std_logic lab=upper_10}
C {sky130_fd_pr/res_high_po.sym} 400 460 0 0 {name=R12 W=1.41 L=129.23 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 380 460 0 0 {name=l23 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 400 400 0 1 {name=l24 sig_type=std_logic lab=upper_11}
C {sky130_fd_pr/res_high_po.sym} 400 580 0 0 {name=R13 W=1.41 L=129.23 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 380 580 0 0 {name=l25 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 400 520 0 1 {name=l26 sig_type=std_logic lab=PGTAP}
C {devices/lab_pin.sym} 400 640 0 1 {name=l27 sig_type=std_logic lab=FB}
C {sky130_fd_pr/res_high_po.sym} 800 -860 0 0 {name=R14 W=1.41 L=129.23 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 780 -860 0 0 {name=l28 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 800 -920 0 1 {name=l29 sig_type=std_logic lab=FB}
C {sky130_fd_pr/res_high_po.sym} 800 -740 0 0 {name=R15 W=1.41 L=129.23 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 780 -740 0 0 {name=l30 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 800 -800 0 1 {name=l31 sig_type=std_logic lab=lower_1}
C {sky130_fd_pr/res_high_po.sym} 800 -620 0 0 {name=R16 W=1.41 L=129.23 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 780 -620 0 0 {name=l32 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 800 -680 0 1 {name=l33 sig_type=std_logic lab=lower_2}
C {sky130_fd_pr/res_high_po.sym} 800 -500 0 0 {name=R17 W=1.41 L=129.23 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 780 -500 0 0 {name=l34 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 800 -560 0 1 {name=l35 sig_type=std_logic lab=lower_3}
C {sky130_fd_pr/res_high_po.sym} 800 -380 0 0 {name=R18 W=1.41 L=129.23 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 780 -380 0 0 {name=l36 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 800 -440 0 1 {name=l37 sig_type=std_logic lab=lower_4}
C {sky130_fd_pr/res_high_po.sym} 800 -260 0 0 {name=R19 W=1.41 L=129.23 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 780 -260 0 0 {name=l38 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 800 -320 0 1 {name=l39 sig_type=std_logic lab=lower_5}
C {sky130_fd_pr/res_high_po.sym} 800 -140 0 0 {name=R20 W=1.41 L=129.23 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 780 -140 0 0 {name=l40 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 800 -200 0 1 {name=l41 sig_type=std_logic lab=lower_6}
C {sky130_fd_pr/res_high_po.sym} 800 -20 0 0 {name=R21 W=1.41 L=129.23 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 780 -20 0 0 {name=l42 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 800 -80 0 1 {name=l43 sig_type=std_logic lab=lower_7}
C {sky130_fd_pr/res_high_po.sym} 800 100 0 0 {name=R22 W=1.41 L=129.23 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 780 100 0 0 {name=l44 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 800 40 0 1 {name=l45 sig_type=std_logic lab=lower_8}
C {sky130_fd_pr/res_high_po.sym} 800 220 0 0 {name=R23 W=1.41 L=129.23 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 780 220 0 0 {name=l46 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 800 160 0 1 {name=l47 sig_type=std_logic lab=lower_9}
C {sky130_fd_pr/res_high_po.sym} 800 340 0 0 {name=R24 W=1.41 L=129.23 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 780 340 0 0 {name=l48 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 800 280 0 1 {name=l49 sig_type=std_logic lab=lower_10}
C {sky130_fd_pr/res_high_po.sym} 800 460 0 0 {name=R25 W=1.41 L=129.23 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 780 460 0 0 {name=l50 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 800 400 0 1 {name=l51 sig_type=std_logic lab=lower_11}
C {sky130_fd_pr/res_high_po.sym} 800 580 0 0 {name=R26 W=1.41 L=129.23 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 780 580 0 0 {name=l52 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 800 520 0 1 {name=l53 sig_type=std_logic lab=lower_12}
C {devices/lab_pin.sym} 800 640 0 1 {name=l54 sig_type=std_logic lab=VSS}
