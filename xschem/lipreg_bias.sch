v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {LIPREG_BIAS} 20 -1100 0 0 0.6 0.6 {}
T {ENABLE} 260 -720 0 0 0.4 0.4 {}
T {enable inverter
logic size} 260 -40 0 0 0.25 0.25 {}
T {INPUT} 540 -720 0 0 0.4 0.4 {}
T {1 uA input diode
L=4 as in the PB mirrors} 520 -40 0 0 0.25 0.25 {}
T {S0, S1 hold NB at VSS
while BIAS_EN is low} 780 -40 0 0 0.25 0.25 {}
T {PMOS REFERENCE} 1040 -720 0 0 0.4 0.4 {}
T {N1:P1 1:1, PB reference 1 uA
S2 holds PB at VIN while off} 1040 -40 0 0 0.25 0.25 {}
T {TRIM BIAS} 1480 -720 0 0 0.4 0.4 {}
T {1 uA into 40 units
trim unit about 25 nA
L=8 as the DAC units} 1480 -40 0 0 0.25 0.25 {}
N 260 -640 1700 -640 {}
N 260 -80 1700 -80 {}
N 400 -540 400 -570 {}
N 400 -180 400 -150 {}
N 400 -570 400 -640 {}
N 400 -150 400 -80 {}
N 400 -510 400 -360 {}
N 400 -360 400 -210 {}
N 360 -540 360 -360 {}
N 360 -360 360 -180 {}
N 360 -360 320 -360 {}
N 400 -360 440 -360 {}
N 620 -180 620 -150 {}
N 620 -150 620 -80 {}
N 580 -180 560 -180 {}
N 560 -180 560 -240 {}
N 560 -240 620 -240 {}
N 620 -210 620 -240 {}
N 620 -240 620 -420 {}
N 620 -420 880 -420 {}
N 880 -420 880 -370 {}
N 620 -420 560 -420 {}
N 880 -340 980 -340 {}
N 880 -180 880 -150 {}
N 880 -150 880 -80 {}
N 880 -310 880 -260 {}
N 880 -260 880 -210 {}
N 1140 -180 1140 -150 {}
N 1140 -150 1140 -80 {}
N 880 -260 1060 -260 {}
N 1060 -260 1060 -180 {}
N 1060 -180 1100 -180 {}
N 960 -260 960 -220 {}
N 1140 -540 1140 -570 {}
N 1140 -570 1140 -640 {}
N 1100 -540 1080 -540 {}
N 1080 -540 1080 -480 {}
N 1080 -480 1140 -480 {}
N 1140 -510 1140 -480 {}
N 1140 -480 1140 -400 {}
N 1140 -400 1140 -210 {}
N 1360 -540 1360 -570 {}
N 1360 -570 1360 -640 {}
N 1140 -400 1360 -400 {}
N 1360 -400 1360 -510 {}
N 1600 -540 1600 -570 {}
N 1600 -570 1600 -640 {}
N 1360 -400 1500 -400 {}
N 1500 -400 1500 -540 {}
N 1500 -540 1560 -540 {}
N 1420 -400 1420 -360 {}
N 1600 -180 1600 -150 {}
N 1600 -150 1600 -80 {}
N 1560 -180 1540 -180 {}
N 1540 -180 1540 -240 {}
N 1540 -240 1600 -240 {}
N 1600 -510 1600 -360 {}
N 1600 -360 1600 -240 {}
N 1600 -240 1600 -210 {}
N 1600 -360 1660 -360 {}
C {devices/iopin.sym} 120 -1000 0 0 {name=p1 lab=VIN sim_pinnumber=1}
C {devices/iopin.sym} 120 -960 0 0 {name=p2 lab=VSS sim_pinnumber=2}
C {devices/ipin.sym} 100 -920 0 0 {name=p3 lab=IBIAS sim_pinnumber=3}
C {devices/ipin.sym} 100 -880 0 0 {name=p4 lab=BIAS_EN sim_pinnumber=4}
C {devices/opin.sym} 120 -840 0 0 {name=p5 lab=PB sim_pinnumber=5}
C {devices/opin.sym} 120 -800 0 0 {name=p6 lab=NB sim_pinnumber=6}
C {devices/opin.sym} 120 -760 0 0 {name=p7 lab=NTRIM sim_pinnumber=7}
C {devices/lab_pin.sym} 260 -640 0 0 {name=l1 sig_type=std_logic lab=VIN}
C {devices/lab_pin.sym} 260 -80 0 0 {name=l2 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 380 -540 0 0 {name=I1P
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
C {sky130_fd_pr/nfet_01v8.sym} 380 -180 0 0 {name=I1N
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
C {devices/lab_pin.sym} 320 -360 0 0 {name=l3 sig_type=std_logic lab=BIAS_EN}
C {devices/lab_pin.sym} 440 -360 0 1 {name=l4 sig_type=std_logic lab=EN_N}
C {sky130_fd_pr/nfet_01v8.sym} 600 -180 0 0 {name=D0
L=4
W=2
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
C {sky130_fd_pr/nfet_01v8.sym} 860 -340 0 0 {name=S0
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
C {devices/lab_pin.sym} 560 -420 0 0 {name=l5 sig_type=std_logic lab=IBIAS}
C {devices/lab_pin.sym} 840 -340 0 0 {name=l6 sig_type=std_logic lab=BIAS_EN}
C {devices/lab_pin.sym} 980 -340 0 1 {name=l7 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 860 -180 0 0 {name=S1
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
C {devices/lab_pin.sym} 840 -180 0 0 {name=l8 sig_type=std_logic lab=EN_N}
C {sky130_fd_pr/nfet_01v8.sym} 1120 -180 0 0 {name=N1
L=4
W=2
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
C {devices/lab_pin.sym} 960 -220 0 1 {name=l9 sig_type=std_logic lab=NB}
C {sky130_fd_pr/pfet_01v8.sym} 1120 -540 0 0 {name=P1
L=4
W=2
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
C {sky130_fd_pr/pfet_01v8.sym} 1340 -540 0 0 {name=S2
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
C {devices/lab_pin.sym} 1320 -540 0 0 {name=l10 sig_type=std_logic lab=BIAS_EN}
C {sky130_fd_pr/pfet_01v8.sym} 1580 -540 0 0 {name=P2
L=4
W=2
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
C {devices/lab_pin.sym} 1420 -360 0 1 {name=l11 sig_type=std_logic lab=PB}
C {sky130_fd_pr/nfet_01v8.sym} 1580 -180 0 0 {name=D2
L=8
W=1
nf=1
mult=40
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.14 / W'" nrs="'0.14 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1660 -360 0 1 {name=l12 sig_type=std_logic lab=NTRIM}
