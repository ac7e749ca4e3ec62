v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {LIPREG_PASS} 20 -1100 0 0 0.6 0.6 {}
T {SWITCH DRIVE} 260 -880 0 0 0.4 0.4 {}
T {GATE SWITCH} 700 -880 0 0 0.4 0.4 {}
T {open while CAL is high
W=4 keeps the switch resistance
well below that of G} 700 -360 0 0 0.25 0.25 {}
T {GATE NODE} 1280 -880 0 0 0.4 0.4 {}
T {PA, PB hold G at VIN while CAL
is high or BIAS_EN is low} 1300 -500 0 0 0.25 0.25 {}
T {replica diode, two units of the pass device
written out one by one, each with its own mismatch
ratio 48:2, so G resistance follows the load
and the G pole stays above the inner loop crossover} 1840 -440 0 0 0.25 0.25 {}
T {pass device, 48 units of W=4 L=0.2
L=0.2 holds the ratio to the replica from
1.62 to 1.98 V (at 0.15 it doubled at 50 uA)
W=192 keeps it saturated (VDS 0.42, VDSAT 0.25)
at 2 mA, ss, 0 C, 1.62 V, gate near 0.39 V} 2480 -640 0 0 0.25 0.25 {}
N 260 -800 2520 -800 {}
N 260 -280 520 -280 {}
N 400 -580 400 -610 {}
N 400 -380 400 -350 {}
N 400 -610 400 -800 {}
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
N 1400 -700 1400 -730 {}
N 1400 -730 1400 -800 {}
N 1660 -700 1660 -730 {}
N 1660 -730 1660 -800 {}
N 1920 -700 1920 -730 {}
N 1920 -730 1920 -800 {}
N 2160 -700 2160 -730 {}
N 2160 -730 2160 -800 {}
N 2440 -700 2440 -730 {}
N 2440 -730 2440 -800 {}
N 1880 -700 1860 -700 {}
N 1860 -700 1860 -640 {}
N 1860 -640 1920 -640 {}
N 1920 -670 1920 -640 {}
N 1920 -640 1920 -560 {}
N 2120 -700 2100 -700 {}
N 2100 -700 2100 -640 {}
N 2100 -640 2160 -640 {}
N 2160 -670 2160 -640 {}
N 2160 -640 2160 -560 {}
N 1400 -560 1660 -560 {}
N 1660 -560 1920 -560 {}
N 1920 -560 2160 -560 {}
N 2160 -560 2360 -560 {}
N 2360 -560 2360 -700 {}
N 2360 -700 2400 -700 {}
N 1400 -670 1400 -560 {}
N 1660 -670 1660 -560 {}
N 1400 -560 1340 -560 {}
N 2440 -670 2440 -570 {}
C {devices/iopin.sym} 120 -1000 0 0 {name=p1 lab=VIN sim_pinnumber=1}
C {devices/iopin.sym} 120 -960 0 0 {name=p2 lab=VSS sim_pinnumber=2}
C {devices/opin.sym} 120 -920 0 0 {name=p3 lab=VOUT sim_pinnumber=3}
C {devices/ipin.sym} 100 -880 0 0 {name=p4 lab=N2 sim_pinnumber=4}
C {devices/ipin.sym} 100 -840 0 0 {name=p5 lab=CAL sim_pinnumber=5}
C {devices/ipin.sym} 100 -800 0 0 {name=p6 lab=BIAS_EN sim_pinnumber=6}
C {devices/lab_pin.sym} 260 -800 0 0 {name=l1 sig_type=std_logic lab=VIN}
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
C {sky130_fd_pr/nfet_01v8.sym} 760 -480 0 0 {name=SWN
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
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 1040 -480 0 0 {name=SWP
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
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 740 -480 0 0 {name=l5 sig_type=std_logic lab=CALN}
C {devices/lab_pin.sym} 1020 -480 0 0 {name=l6 sig_type=std_logic lab=CAL}
C {devices/lab_pin.sym} 780 -550 0 1 {name=l7 sig_type=std_logic lab=N2}
C {devices/lab_pin.sym} 780 -410 0 1 {name=l8 sig_type=std_logic lab=G}
C {devices/lab_pin.sym} 1060 -550 0 1 {name=l9 sig_type=std_logic lab=G}
C {devices/lab_pin.sym} 1060 -410 0 1 {name=l10 sig_type=std_logic lab=N2}
C {devices/lab_pin.sym} 880 -480 0 1 {name=l11 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1160 -480 0 1 {name=l12 sig_type=std_logic lab=VIN}
C {sky130_fd_pr/pfet_01v8.sym} 1380 -700 0 0 {name=PA
L=0.15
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
C {sky130_fd_pr/pfet_01v8.sym} 1640 -700 0 0 {name=PB
L=0.15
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
C {sky130_fd_pr/pfet_01v8.sym} 1900 -700 0 0 {name=RD1
L=0.2
W=4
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
C {sky130_fd_pr/pfet_01v8.sym} 2140 -700 0 0 {name=RD2
L=0.2
W=4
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
C {sky130_fd_pr/pfet_01v8.sym} 2420 -700 0 0 {name=MP
L=0.2
W=192
nf=48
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
C {devices/lab_pin.sym} 1360 -700 0 0 {name=l13 sig_type=std_logic lab=CALN}
C {devices/lab_pin.sym} 1620 -700 0 0 {name=l14 sig_type=std_logic lab=BIAS_EN}
C {devices/lab_pin.sym} 1340 -560 0 0 {name=l15 sig_type=std_logic lab=G}
C {devices/lab_pin.sym} 2440 -570 0 1 {name=l16 sig_type=std_logic lab=VOUT}
