v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {LIPREG_TRIMDAC} 20 -1500 0 0 0.6 0.6 {}
T {SWITCH DRIVE} 260 -1160 0 0 0.4 0.4 {}
T {STEERING CELLS} 260 -660 0 0 0.4 0.4 {}
T {unit L=4 W=1, as the 29 NTRIM diode units, bit high sinks its weight from N1, low from ND} 660 -650 0 0 0.25 0.25 {}
T {bit 0, 1 unit
LSB about 35 nA} 300 -120 0 0 0.25 0.25 {}
T {bit 1, 2 units} 740 -120 0 0 0.25 0.25 {}
T {bit 2, 4 units} 1180 -120 0 0 0.25 0.25 {}
T {bit 3, 8 units
W=1 switches for 0.28 uA} 1620 -120 0 0 0.25 0.25 {}
T {bit 4, 16 units
W=1 switches for 0.55 uA} 2060 -120 0 0 0.25 0.25 {}
T {half LSB into ND while CAL
is high, else to VIN} 2500 -120 0 0 0.25 0.25 {}
N 260 -1080 2920 -1080 {}
N 260 -720 2920 -720 {}
N 260 -160 2920 -160 {}
N 500 -980 500 -1010 {}
N 500 -820 500 -790 {}
N 500 -1010 500 -1080 {}
N 500 -790 500 -720 {}
N 500 -950 500 -900 {}
N 500 -900 500 -850 {}
N 460 -980 460 -900 {}
N 460 -900 460 -820 {}
N 460 -900 420 -900 {}
N 500 -900 540 -900 {}
N 380 -510 380 -550 {}
N 640 -510 640 -550 {}
N 380 -480 500 -480 {}
N 500 -480 640 -480 {}
N 500 -480 500 -550 {}
N 380 -450 380 -420 {}
N 380 -420 500 -420 {}
N 500 -420 640 -420 {}
N 640 -420 640 -450 {}
N 500 -420 500 -290 {}
N 500 -370 540 -370 {}
N 500 -260 500 -230 {}
N 500 -230 500 -160 {}
N 940 -980 940 -1010 {}
N 940 -820 940 -790 {}
N 940 -1010 940 -1080 {}
N 940 -790 940 -720 {}
N 940 -950 940 -900 {}
N 940 -900 940 -850 {}
N 900 -980 900 -900 {}
N 900 -900 900 -820 {}
N 900 -900 860 -900 {}
N 940 -900 980 -900 {}
N 820 -510 820 -550 {}
N 1080 -510 1080 -550 {}
N 820 -480 940 -480 {}
N 940 -480 1080 -480 {}
N 940 -480 940 -550 {}
N 820 -450 820 -420 {}
N 820 -420 940 -420 {}
N 940 -420 1080 -420 {}
N 1080 -420 1080 -450 {}
N 940 -420 940 -290 {}
N 940 -370 980 -370 {}
N 940 -260 940 -230 {}
N 940 -230 940 -160 {}
N 1380 -980 1380 -1010 {}
N 1380 -820 1380 -790 {}
N 1380 -1010 1380 -1080 {}
N 1380 -790 1380 -720 {}
N 1380 -950 1380 -900 {}
N 1380 -900 1380 -850 {}
N 1340 -980 1340 -900 {}
N 1340 -900 1340 -820 {}
N 1340 -900 1300 -900 {}
N 1380 -900 1420 -900 {}
N 1260 -510 1260 -550 {}
N 1520 -510 1520 -550 {}
N 1260 -480 1380 -480 {}
N 1380 -480 1520 -480 {}
N 1380 -480 1380 -550 {}
N 1260 -450 1260 -420 {}
N 1260 -420 1380 -420 {}
N 1380 -420 1520 -420 {}
N 1520 -420 1520 -450 {}
N 1380 -420 1380 -290 {}
N 1380 -370 1420 -370 {}
N 1380 -260 1380 -230 {}
N 1380 -230 1380 -160 {}
N 1820 -980 1820 -1010 {}
N 1820 -820 1820 -790 {}
N 1820 -1010 1820 -1080 {}
N 1820 -790 1820 -720 {}
N 1820 -950 1820 -900 {}
N 1820 -900 1820 -850 {}
N 1780 -980 1780 -900 {}
N 1780 -900 1780 -820 {}
N 1780 -900 1740 -900 {}
N 1820 -900 1860 -900 {}
N 1700 -510 1700 -550 {}
N 1960 -510 1960 -550 {}
N 1700 -480 1820 -480 {}
N 1820 -480 1960 -480 {}
N 1820 -480 1820 -550 {}
N 1700 -450 1700 -420 {}
N 1700 -420 1820 -420 {}
N 1820 -420 1960 -420 {}
N 1960 -420 1960 -450 {}
N 1820 -420 1820 -290 {}
N 1820 -370 1860 -370 {}
N 1820 -260 1820 -230 {}
N 1820 -230 1820 -160 {}
N 2260 -980 2260 -1010 {}
N 2260 -820 2260 -790 {}
N 2260 -1010 2260 -1080 {}
N 2260 -790 2260 -720 {}
N 2260 -950 2260 -900 {}
N 2260 -900 2260 -850 {}
N 2220 -980 2220 -900 {}
N 2220 -900 2220 -820 {}
N 2220 -900 2180 -900 {}
N 2260 -900 2300 -900 {}
N 2140 -510 2140 -550 {}
N 2400 -510 2400 -550 {}
N 2140 -480 2260 -480 {}
N 2260 -480 2400 -480 {}
N 2260 -480 2260 -550 {}
N 2140 -450 2140 -420 {}
N 2140 -420 2260 -420 {}
N 2260 -420 2400 -420 {}
N 2400 -420 2400 -450 {}
N 2260 -420 2260 -290 {}
N 2260 -370 2300 -370 {}
N 2260 -260 2260 -230 {}
N 2260 -230 2260 -160 {}
N 2700 -980 2700 -1010 {}
N 2700 -820 2700 -790 {}
N 2700 -1010 2700 -1080 {}
N 2700 -790 2700 -720 {}
N 2700 -950 2700 -900 {}
N 2700 -900 2700 -850 {}
N 2660 -980 2660 -900 {}
N 2660 -900 2660 -820 {}
N 2660 -900 2620 -900 {}
N 2700 -900 2740 -900 {}
N 2580 -510 2580 -550 {}
N 2840 -510 2840 -550 {}
N 2580 -480 2700 -480 {}
N 2700 -480 2840 -480 {}
N 2700 -480 2700 -550 {}
N 2580 -450 2580 -420 {}
N 2580 -420 2700 -420 {}
N 2700 -420 2840 -420 {}
N 2840 -420 2840 -450 {}
N 2700 -420 2700 -290 {}
N 2700 -370 2740 -370 {}
N 2700 -260 2700 -230 {}
N 2700 -230 2700 -160 {}
C {devices/iopin.sym} 120 -1400 0 0 {name=p1 lab=VIN sim_pinnumber=1}
C {devices/iopin.sym} 120 -1360 0 0 {name=p2 lab=VSS sim_pinnumber=2}
C {devices/iopin.sym} 120 -1320 0 0 {name=p3 lab=ND sim_pinnumber=3}
C {devices/iopin.sym} 120 -1280 0 0 {name=p4 lab=N1 sim_pinnumber=4}
C {devices/ipin.sym} 100 -1240 0 0 {name=p5 lab=NTRIM sim_pinnumber=5}
C {devices/ipin.sym} 100 -1200 0 0 {name=p6 lab=T0 sim_pinnumber=6}
C {devices/ipin.sym} 100 -1160 0 0 {name=p7 lab=T1 sim_pinnumber=7}
C {devices/ipin.sym} 100 -1120 0 0 {name=p8 lab=T2 sim_pinnumber=8}
C {devices/ipin.sym} 100 -1080 0 0 {name=p9 lab=T3 sim_pinnumber=9}
C {devices/ipin.sym} 100 -1040 0 0 {name=p10 lab=T4 sim_pinnumber=10}
C {devices/ipin.sym} 100 -1000 0 0 {name=p11 lab=CAL sim_pinnumber=11}
C {devices/lab_pin.sym} 260 -1080 0 0 {name=l1 sig_type=std_logic lab=VIN}
C {devices/lab_pin.sym} 260 -720 0 0 {name=l2 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 260 -160 0 0 {name=l3 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 480 -980 0 0 {name=I0P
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
C {sky130_fd_pr/nfet_01v8.sym} 480 -820 0 0 {name=I0N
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
C {devices/lab_pin.sym} 420 -900 0 0 {name=l4 sig_type=std_logic lab=T0}
C {devices/lab_pin.sym} 540 -900 0 1 {name=l5 sig_type=std_logic lab=T0N}
C {sky130_fd_pr/nfet_01v8.sym} 360 -480 0 0 {name=A0
L=0.5
W=0.5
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
C {sky130_fd_pr/nfet_01v8.sym} 660 -480 0 1 {name=B0
L=0.5
W=0.5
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
C {sky130_fd_pr/nfet_01v8.sym} 480 -260 0 0 {name=U0
L=4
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
C {devices/lab_pin.sym} 340 -480 0 0 {name=l6 sig_type=std_logic lab=T0}
C {devices/lab_pin.sym} 680 -480 0 1 {name=l7 sig_type=std_logic lab=T0N}
C {devices/lab_pin.sym} 380 -550 0 1 {name=l8 sig_type=std_logic lab=N1}
C {devices/lab_pin.sym} 640 -550 0 0 {name=l9 sig_type=std_logic lab=ND}
C {devices/lab_pin.sym} 500 -550 0 1 {name=l10 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 540 -370 0 1 {name=l11 sig_type=std_logic lab=U0}
C {devices/lab_pin.sym} 460 -260 0 0 {name=l12 sig_type=std_logic lab=NTRIM}
C {sky130_fd_pr/pfet_01v8.sym} 920 -980 0 0 {name=I1P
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
C {sky130_fd_pr/nfet_01v8.sym} 920 -820 0 0 {name=I1N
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
C {devices/lab_pin.sym} 860 -900 0 0 {name=l13 sig_type=std_logic lab=T1}
C {devices/lab_pin.sym} 980 -900 0 1 {name=l14 sig_type=std_logic lab=T1N}
C {sky130_fd_pr/nfet_01v8.sym} 800 -480 0 0 {name=A1
L=0.5
W=0.5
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
C {sky130_fd_pr/nfet_01v8.sym} 1100 -480 0 1 {name=B1
L=0.5
W=0.5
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
C {sky130_fd_pr/nfet_01v8.sym} 920 -260 0 0 {name=U1
L=4
W=1
nf=1
mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.14 / W'" nrs="'0.14 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 780 -480 0 0 {name=l15 sig_type=std_logic lab=T1}
C {devices/lab_pin.sym} 1120 -480 0 1 {name=l16 sig_type=std_logic lab=T1N}
C {devices/lab_pin.sym} 820 -550 0 1 {name=l17 sig_type=std_logic lab=N1}
C {devices/lab_pin.sym} 1080 -550 0 0 {name=l18 sig_type=std_logic lab=ND}
C {devices/lab_pin.sym} 940 -550 0 1 {name=l19 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 980 -370 0 1 {name=l20 sig_type=std_logic lab=U1}
C {devices/lab_pin.sym} 900 -260 0 0 {name=l21 sig_type=std_logic lab=NTRIM}
C {sky130_fd_pr/pfet_01v8.sym} 1360 -980 0 0 {name=I2P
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
C {sky130_fd_pr/nfet_01v8.sym} 1360 -820 0 0 {name=I2N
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
C {devices/lab_pin.sym} 1300 -900 0 0 {name=l22 sig_type=std_logic lab=T2}
C {devices/lab_pin.sym} 1420 -900 0 1 {name=l23 sig_type=std_logic lab=T2N}
C {sky130_fd_pr/nfet_01v8.sym} 1240 -480 0 0 {name=A2
L=0.5
W=0.5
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
C {sky130_fd_pr/nfet_01v8.sym} 1540 -480 0 1 {name=B2
L=0.5
W=0.5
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
C {sky130_fd_pr/nfet_01v8.sym} 1360 -260 0 0 {name=U2
L=4
W=1
nf=1
mult=4
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.14 / W'" nrs="'0.14 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 -480 0 0 {name=l24 sig_type=std_logic lab=T2}
C {devices/lab_pin.sym} 1560 -480 0 1 {name=l25 sig_type=std_logic lab=T2N}
C {devices/lab_pin.sym} 1260 -550 0 1 {name=l26 sig_type=std_logic lab=N1}
C {devices/lab_pin.sym} 1520 -550 0 0 {name=l27 sig_type=std_logic lab=ND}
C {devices/lab_pin.sym} 1380 -550 0 1 {name=l28 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1420 -370 0 1 {name=l29 sig_type=std_logic lab=U2}
C {devices/lab_pin.sym} 1340 -260 0 0 {name=l30 sig_type=std_logic lab=NTRIM}
C {sky130_fd_pr/pfet_01v8.sym} 1800 -980 0 0 {name=I3P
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
C {sky130_fd_pr/nfet_01v8.sym} 1800 -820 0 0 {name=I3N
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
C {devices/lab_pin.sym} 1740 -900 0 0 {name=l31 sig_type=std_logic lab=T3}
C {devices/lab_pin.sym} 1860 -900 0 1 {name=l32 sig_type=std_logic lab=T3N}
C {sky130_fd_pr/nfet_01v8.sym} 1680 -480 0 0 {name=A3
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
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 1980 -480 0 1 {name=B3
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
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 1800 -260 0 0 {name=U3
L=4
W=1
nf=1
mult=8
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.14 / W'" nrs="'0.14 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1660 -480 0 0 {name=l33 sig_type=std_logic lab=T3}
C {devices/lab_pin.sym} 2000 -480 0 1 {name=l34 sig_type=std_logic lab=T3N}
C {devices/lab_pin.sym} 1700 -550 0 1 {name=l35 sig_type=std_logic lab=N1}
C {devices/lab_pin.sym} 1960 -550 0 0 {name=l36 sig_type=std_logic lab=ND}
C {devices/lab_pin.sym} 1820 -550 0 1 {name=l37 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1860 -370 0 1 {name=l38 sig_type=std_logic lab=U3}
C {devices/lab_pin.sym} 1780 -260 0 0 {name=l39 sig_type=std_logic lab=NTRIM}
C {sky130_fd_pr/pfet_01v8.sym} 2240 -980 0 0 {name=I4P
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
C {sky130_fd_pr/nfet_01v8.sym} 2240 -820 0 0 {name=I4N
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
C {devices/lab_pin.sym} 2180 -900 0 0 {name=l40 sig_type=std_logic lab=T4}
C {devices/lab_pin.sym} 2300 -900 0 1 {name=l41 sig_type=std_logic lab=T4N}
C {sky130_fd_pr/nfet_01v8.sym} 2120 -480 0 0 {name=A4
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
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 2420 -480 0 1 {name=B4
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
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 2240 -260 0 0 {name=U4
L=4
W=1
nf=1
mult=16
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.14 / W'" nrs="'0.14 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2100 -480 0 0 {name=l42 sig_type=std_logic lab=T4}
C {devices/lab_pin.sym} 2440 -480 0 1 {name=l43 sig_type=std_logic lab=T4N}
C {devices/lab_pin.sym} 2140 -550 0 1 {name=l44 sig_type=std_logic lab=N1}
C {devices/lab_pin.sym} 2400 -550 0 0 {name=l45 sig_type=std_logic lab=ND}
C {devices/lab_pin.sym} 2260 -550 0 1 {name=l46 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2300 -370 0 1 {name=l47 sig_type=std_logic lab=U4}
C {devices/lab_pin.sym} 2220 -260 0 0 {name=l48 sig_type=std_logic lab=NTRIM}
C {sky130_fd_pr/pfet_01v8.sym} 2680 -980 0 0 {name=CIP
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
C {sky130_fd_pr/nfet_01v8.sym} 2680 -820 0 0 {name=CIN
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
C {devices/lab_pin.sym} 2620 -900 0 0 {name=l49 sig_type=std_logic lab=CAL}
C {devices/lab_pin.sym} 2740 -900 0 1 {name=l50 sig_type=std_logic lab=CALN}
C {sky130_fd_pr/nfet_01v8.sym} 2560 -480 0 0 {name=AH
L=0.5
W=0.5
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
C {sky130_fd_pr/nfet_01v8.sym} 2860 -480 0 1 {name=BH
L=0.5
W=0.5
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
C {sky130_fd_pr/nfet_01v8.sym} 2680 -260 0 0 {name=UH
L=4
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
C {devices/lab_pin.sym} 2540 -480 0 0 {name=l51 sig_type=std_logic lab=CAL}
C {devices/lab_pin.sym} 2880 -480 0 1 {name=l52 sig_type=std_logic lab=CALN}
C {devices/lab_pin.sym} 2580 -550 0 1 {name=l53 sig_type=std_logic lab=ND}
C {devices/lab_pin.sym} 2840 -550 0 0 {name=l54 sig_type=std_logic lab=VIN}
C {devices/lab_pin.sym} 2700 -550 0 1 {name=l55 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2740 -370 0 1 {name=l56 sig_type=std_logic lab=UH}
C {devices/lab_pin.sym} 2660 -260 0 0 {name=l57 sig_type=std_logic lab=NTRIM}
