v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {LIPREG_STAGE1} 20 -1100 0 0 0.6 0.6 {}
T {tail 4 uA in four W=2 reference units
one W=8 device gives 26 % less
from the narrow-width effect} 960 -760 0 0 0.25 0.25 {}
T {pfet_01v8_lvt pair, well on S
for tail headroom at 1.62 V
gm1 about 35 uS at 2 uA a side
W*L for 3 sigma offset inside 12 mV} 960 -620 0 0 0.25 0.25 {}
T {FB on the diode side, N1 follows FB} 960 -430 0 0 0.25 0.25 {}
T {L=8 for output resistance
A1 above 45 dB} 960 -280 0 0 0.25 0.25 {}
N 260 -800 900 -800 {}
N 260 -160 900 -160 {}
N 600 -700 600 -730 {}
N 600 -730 600 -800 {}
N 420 -540 420 -570 {}
N 780 -540 780 -570 {}
N 600 -670 600 -620 {}
N 420 -620 600 -620 {}
N 600 -620 780 -620 {}
N 420 -570 420 -620 {}
N 780 -570 780 -620 {}
N 600 -620 600 -580 {}
N 420 -260 420 -230 {}
N 780 -260 780 -230 {}
N 420 -230 420 -160 {}
N 780 -230 780 -160 {}
N 460 -260 600 -260 {}
N 600 -260 740 -260 {}
N 420 -510 420 -420 {}
N 420 -420 420 -340 {}
N 420 -340 420 -290 {}
N 600 -260 600 -340 {}
N 600 -340 420 -340 {}
N 780 -510 780 -420 {}
N 780 -420 780 -290 {}
N 420 -420 360 -420 {}
N 780 -420 840 -420 {}
C {devices/iopin.sym} 120 -1000 0 0 {name=p1 lab=VIN sim_pinnumber=1}
C {devices/iopin.sym} 120 -960 0 0 {name=p2 lab=VSS sim_pinnumber=2}
C {devices/ipin.sym} 100 -920 0 0 {name=p3 lab=VREF sim_pinnumber=3}
C {devices/ipin.sym} 100 -880 0 0 {name=p4 lab=FB sim_pinnumber=4}
C {devices/opin.sym} 120 -840 0 0 {name=p5 lab=N1 sim_pinnumber=5}
C {devices/iopin.sym} 120 -800 0 0 {name=p6 lab=ND sim_pinnumber=6}
C {devices/ipin.sym} 100 -760 0 0 {name=p7 lab=PB sim_pinnumber=7}
C {devices/lab_pin.sym} 260 -800 0 0 {name=l1 sig_type=std_logic lab=VIN}
C {devices/lab_pin.sym} 260 -160 0 0 {name=l2 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 580 -700 0 0 {name=T
L=4
W=2
nf=1
mult=4
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.14 / W'" nrs="'0.14 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 560 -700 0 0 {name=l3 sig_type=std_logic lab=PB}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 -540 0 0 {name=M1
L=2
W=100
nf=10
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.14 / W'" nrs="'0.14 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 -540 0 1 {name=M2
L=2
W=100
nf=10
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.14 / W'" nrs="'0.14 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 600 -580 0 1 {name=l4 sig_type=std_logic lab=S}
C {devices/lab_pin.sym} 380 -540 0 0 {name=l5 sig_type=std_logic lab=FB}
C {devices/lab_pin.sym} 820 -540 0 1 {name=l6 sig_type=std_logic lab=VREF}
C {sky130_fd_pr/nfet_01v8.sym} 440 -260 0 1 {name=M3
L=8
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
C {sky130_fd_pr/nfet_01v8.sym} 760 -260 0 0 {name=M4
L=8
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
C {devices/lab_pin.sym} 360 -420 0 0 {name=l7 sig_type=std_logic lab=ND}
C {devices/lab_pin.sym} 840 -420 0 1 {name=l8 sig_type=std_logic lab=N1}
