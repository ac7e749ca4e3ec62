v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {LIPREG_COMP} 20 -1100 0 0 0.6 0.6 {}
T {SWITCH DRIVE} 260 -760 0 0 0.4 0.4 {}
T {MILLER BRANCH} 700 -760 0 0 0.4 0.4 {}
T {switch at the N1 end
open while CAL is high
SWN lvt W=4, as a standard nfet
left 55 kOhm in series with Rm
at ss, 0 C, 1.62 V with N1 at 0.76 V} 700 -360 0 0 0.25 0.25 {}
T {Rm about 3.5 kOhm
below 1/(beta gm1)} 1500 -600 0 0 0.25 0.25 {}
T {RM HOLD} 1700 -760 0 0 0.4 0.4 {}
T {HOLD LEVEL} 2100 -760 0 0 0.4 0.4 {}
T {lvt diode at about the current density
of the second stage's input device,
so LEVEL follows N1 in closed loop.
3 uA from PB, only while CAL is high.
VREF drives gates alone.} 2100 -300 0 0 0.25 0.25 {}
T {holds RM at LEVEL while CAL is high,
so VOUT cannot pull it below VSS
and the open switch cannot leak from N1} 1700 -360 0 0 0.25 0.25 {}
T {Cm 10 pF
bottom plate on VOUT} 1500 -420 0 0 0.25 0.25 {}
N 260 -680 520 -680 {}
N 260 -280 520 -280 {}
N 400 -580 400 -610 {}
N 400 -380 400 -350 {}
N 400 -610 400 -680 {}
N 400 -350 400 -280 {}
N 400 -550 400 -480 {}
N 400 -480 400 -410 {}
N 360 -580 360 -480 {}
N 360 -480 360 -380 {}
N 360 -480 320 -480 {}
N 400 -480 440 -480 {}
N 780 -510 780 -550 {}
N 780 -450 780 -410 {}
N 1060 -510 1060 -550 {}
N 1060 -450 1060 -410 {}
N 780 -480 880 -480 {}
N 1060 -480 1160 -480 {}
N 1380 -590 1380 -630 {}
N 1380 -530 1380 -430 {}
N 1380 -480 1320 -480 {}
N 1380 -370 1380 -330 {}
N 1780 -510 1780 -550 {}
N 1780 -450 1780 -410 {}
N 1780 -480 1880 -480 {}
N 2180 -630 2180 -670 {}
N 2180 -600 2280 -600 {}
N 2180 -570 2180 -530 {}
N 2180 -500 2280 -500 {}
N 2180 -470 2180 -410 {}
N 2180 -380 2280 -380 {}
N 2180 -350 2180 -320 {}
N 2140 -380 2100 -380 {}
N 2100 -380 2100 -440 {}
N 2100 -440 2180 -440 {}
C {devices/iopin.sym} 120 -1000 0 0 {name=p1 lab=VIN sim_pinnumber=1}
C {devices/iopin.sym} 120 -960 0 0 {name=p2 lab=VSS sim_pinnumber=2}
C {devices/iopin.sym} 120 -920 0 0 {name=p3 lab=VOUT sim_pinnumber=3}
C {devices/iopin.sym} 120 -880 0 0 {name=p4 lab=N1 sim_pinnumber=4}
C {devices/ipin.sym} 100 -840 0 0 {name=p5 lab=CAL sim_pinnumber=5}
C {devices/ipin.sym} 100 -800 0 0 {name=p6 lab=PB sim_pinnumber=6}
C {devices/lab_pin.sym} 260 -680 0 0 {name=l1 sig_type=std_logic lab=VIN}
C {devices/lab_pin.sym} 260 -280 0 0 {name=l2 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 380 -580 0 0 {name=CIP
L=0.15
W=0.84
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.14 / W'" nrs="'0.14 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 380 -380 0 0 {name=CIN
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.14 / W'" nrs="'0.14 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 320 -480 0 0 {name=l3 sig_type=std_logic lab=CAL}
C {devices/lab_pin.sym} 440 -480 0 1 {name=l4 sig_type=std_logic lab=CALN}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 760 -480 0 0 {name=SWN
L=0.15
W=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.14 / W'" nrs="'0.14 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 1040 -480 0 0 {name=SWP
L=0.15
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.14 / W'" nrs="'0.14 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 740 -480 0 0 {name=l5 sig_type=std_logic lab=CALN}
C {devices/lab_pin.sym} 1020 -480 0 0 {name=l6 sig_type=std_logic lab=CAL}
C {devices/lab_pin.sym} 780 -550 0 1 {name=l7 sig_type=std_logic lab=RM}
C {devices/lab_pin.sym} 780 -410 0 1 {name=l8 sig_type=std_logic lab=N1}
C {devices/lab_pin.sym} 1060 -550 0 1 {name=l9 sig_type=std_logic lab=N1}
C {devices/lab_pin.sym} 1060 -410 0 1 {name=l10 sig_type=std_logic lab=RM}
C {devices/lab_pin.sym} 880 -480 0 1 {name=l11 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1160 -480 0 1 {name=l12 sig_type=std_logic lab=VIN}
C {sky130_fd_pr/res_high_po_1p41.sym} 1380 -560 0 0 {name=RM
L=14
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1360 -560 0 0 {name=l13 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1380 -630 0 1 {name=l14 sig_type=std_logic lab=RM}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1380 -400 0 0 {name=CM model=cap_mim_m3_1 W=50 L=50 MF=2 spiceprefix=X}
C {devices/lab_pin.sym} 1320 -480 0 0 {name=l15 sig_type=std_logic lab=RC}
C {devices/lab_pin.sym} 1380 -330 0 1 {name=l16 sig_type=std_logic lab=VOUT}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1760 -480 0 0 {name=HOLD
L=0.5
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.14 / W'" nrs="'0.14 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1740 -480 0 0 {name=l17 sig_type=std_logic lab=CAL}
C {devices/lab_pin.sym} 1780 -550 0 1 {name=l18 sig_type=std_logic lab=RM}
C {devices/lab_pin.sym} 1780 -410 0 1 {name=l19 sig_type=std_logic lab=LEVEL}
C {devices/lab_pin.sym} 1880 -480 0 1 {name=l20 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2160 -600 0 0 {name=HP
L=4
W=6
nf=3
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.14 / W'" nrs="'0.14 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 2160 -500 0 0 {name=HS
L=0.15
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.14 / W'" nrs="'0.14 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2160 -380 0 0 {name=HD
L=2
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.14 / W'" nrs="'0.14 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 2180 -670 0 1 {name=l21 sig_type=std_logic lab=VIN}
C {devices/lab_pin.sym} 2280 -600 0 1 {name=l22 sig_type=std_logic lab=VIN}
C {devices/lab_pin.sym} 2140 -600 0 0 {name=l23 sig_type=std_logic lab=PB}
C {devices/lab_pin.sym} 2180 -550 0 1 {name=l24 sig_type=std_logic lab=LS}
C {devices/lab_pin.sym} 2280 -500 0 1 {name=l25 sig_type=std_logic lab=VIN}
C {devices/lab_pin.sym} 2140 -500 0 0 {name=l26 sig_type=std_logic lab=CALN}
C {devices/lab_pin.sym} 2180 -440 0 1 {name=l27 sig_type=std_logic lab=LEVEL}
C {devices/lab_pin.sym} 2280 -380 0 1 {name=l28 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2180 -320 0 1 {name=l29 sig_type=std_logic lab=VSS}
