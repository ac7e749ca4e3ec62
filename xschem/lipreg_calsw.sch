v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {LIPREG_CALSW} 20 -1100 0 0 0.6 0.6 {}
T {SWITCH DRIVE} 260 -760 0 0 0.4 0.4 {}
T {FB SELECT} 700 -760 0 0 0.4 0.4 {}
T {FB from the divider
while CAL is low} 700 -360 0 0 0.25 0.25 {}
T {FB from VREF
while CAL is high} 1280 -360 0 0 0.25 0.25 {}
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
N 1360 -510 1360 -550 {}
N 1360 -450 1360 -410 {}
N 1640 -510 1640 -550 {}
N 1640 -450 1640 -410 {}
N 1360 -480 1460 -480 {}
N 1640 -480 1740 -480 {}
C {devices/iopin.sym} 120 -1000 0 0 {name=p1 lab=VIN sim_pinnumber=1}
C {devices/iopin.sym} 120 -960 0 0 {name=p2 lab=VSS sim_pinnumber=2}
C {devices/ipin.sym} 100 -920 0 0 {name=p3 lab=FBDIV sim_pinnumber=3}
C {devices/ipin.sym} 100 -880 0 0 {name=p4 lab=VREF sim_pinnumber=4}
C {devices/opin.sym} 120 -840 0 0 {name=p5 lab=FB sim_pinnumber=5}
C {devices/ipin.sym} 100 -800 0 0 {name=p6 lab=CAL sim_pinnumber=6}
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
C {sky130_fd_pr/nfet_01v8.sym} 760 -480 0 0 {name=S1N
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
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 1040 -480 0 0 {name=S1P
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
C {devices/lab_pin.sym} 780 -550 0 1 {name=l7 sig_type=std_logic lab=FBDIV}
C {devices/lab_pin.sym} 780 -410 0 1 {name=l8 sig_type=std_logic lab=FB}
C {devices/lab_pin.sym} 1060 -550 0 1 {name=l9 sig_type=std_logic lab=FB}
C {devices/lab_pin.sym} 1060 -410 0 1 {name=l10 sig_type=std_logic lab=FBDIV}
C {devices/lab_pin.sym} 880 -480 0 1 {name=l11 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1160 -480 0 1 {name=l12 sig_type=std_logic lab=VIN}
C {sky130_fd_pr/nfet_01v8.sym} 1340 -480 0 0 {name=S2N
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
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 1620 -480 0 0 {name=S2P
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
C {devices/lab_pin.sym} 1320 -480 0 0 {name=l13 sig_type=std_logic lab=CAL}
C {devices/lab_pin.sym} 1600 -480 0 0 {name=l14 sig_type=std_logic lab=CALN}
C {devices/lab_pin.sym} 1360 -550 0 1 {name=l15 sig_type=std_logic lab=VREF}
C {devices/lab_pin.sym} 1360 -410 0 1 {name=l16 sig_type=std_logic lab=FB}
C {devices/lab_pin.sym} 1640 -550 0 1 {name=l17 sig_type=std_logic lab=FB}
C {devices/lab_pin.sym} 1640 -410 0 1 {name=l18 sig_type=std_logic lab=VREF}
C {devices/lab_pin.sym} 1460 -480 0 1 {name=l19 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1740 -480 0 1 {name=l20 sig_type=std_logic lab=VIN}
