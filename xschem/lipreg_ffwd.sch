v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {LIPREG_FFWD} 20 -1100 0 0 0.6 0.6 {}
T {AV* AMPLIFIER} 260 -880 0 0 0.4 0.4 {}
T {tail 2 uA} 720 -710 0 0 0.25 0.25 {}
T {Av* 20 to 40 at FO} 300 -120 0 0 0.25 0.25 {}
T {COUPLING} 960 -880 0 0 0.4 0.4 {}
T {0.8 pF keeps the
Av* offset off GF} 1020 -460 0 0 0.25 0.25 {}
T {GMF SINK} 1280 -880 0 0 0.4 0.4 {}
T {gmf sink on VOUT
2 uA, twice BD} 1340 -120 0 0 0.25 0.25 {}
T {GMF BIAS} 1480 -880 0 0 0.4 0.4 {}
T {back-to-back PMOS pseudo-resistor} 1480 -720 0 0 0.25 0.25 {}
T {GF bias from a 1 uA diode} 1800 -120 0 0 0.25 0.25 {}
N 260 -800 2000 -800 {}
N 260 -160 2000 -160 {}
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
N 780 -420 1000 -420 {}
N 1000 -420 1000 -490 {}
N 900 -420 900 -380 {}
N 1000 -550 1000 -640 {}
N 1440 -260 1440 -230 {}
N 1440 -230 1440 -160 {}
N 1440 -290 1440 -350 {}
N 1000 -640 1360 -640 {}
N 1360 -640 1360 -260 {}
N 1360 -260 1400 -260 {}
N 1280 -640 1280 -680 {}
N 1740 -520 1740 -550 {}
N 1540 -520 1540 -550 {}
N 1500 -520 1480 -520 {}
N 1480 -520 1480 -460 {}
N 1480 -460 1540 -460 {}
N 1540 -490 1540 -460 {}
N 1540 -460 1540 -420 {}
N 1540 -420 1360 -420 {}
N 1700 -520 1680 -520 {}
N 1680 -520 1680 -460 {}
N 1680 -460 1740 -460 {}
N 1740 -490 1740 -460 {}
N 1740 -460 1740 -420 {}
N 1540 -550 1540 -620 {}
N 1540 -620 1640 -620 {}
N 1640 -620 1740 -620 {}
N 1740 -620 1740 -550 {}
N 1640 -620 1640 -660 {}
N 1900 -700 1900 -730 {}
N 1900 -260 1900 -230 {}
N 1900 -730 1900 -800 {}
N 1900 -230 1900 -160 {}
N 1860 -260 1840 -260 {}
N 1840 -260 1840 -320 {}
N 1840 -320 1900 -320 {}
N 1900 -670 1900 -420 {}
N 1900 -420 1900 -320 {}
N 1900 -320 1900 -290 {}
N 1740 -420 1900 -420 {}
N 1900 -380 1960 -380 {}
C {devices/iopin.sym} 120 -1000 0 0 {name=p1 lab=VIN sim_pinnumber=1}
C {devices/iopin.sym} 120 -960 0 0 {name=p2 lab=VSS sim_pinnumber=2}
C {devices/ipin.sym} 100 -920 0 0 {name=p3 lab=VREF sim_pinnumber=3}
C {devices/ipin.sym} 100 -880 0 0 {name=p4 lab=FB sim_pinnumber=4}
C {devices/iopin.sym} 120 -840 0 0 {name=p5 lab=VOUT sim_pinnumber=5}
C {devices/ipin.sym} 100 -800 0 0 {name=p6 lab=PB sim_pinnumber=6}
C {devices/lab_pin.sym} 260 -800 0 0 {name=l1 sig_type=std_logic lab=VIN}
C {devices/lab_pin.sym} 260 -160 0 0 {name=l2 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 580 -700 0 0 {name=T
L=4
W=2
nf=1
mult=2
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
L=1
W=10
nf=2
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
L=1
W=10
nf=2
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
C {sky130_fd_pr/nfet_01v8.sym} 760 -260 0 0 {name=M4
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
C {devices/lab_pin.sym} 360 -420 0 0 {name=l7 sig_type=std_logic lab=FD}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 -520 0 0 {name=CC model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 900 -380 0 1 {name=l8 sig_type=std_logic lab=FO}
C {sky130_fd_pr/nfet_01v8.sym} 1420 -260 0 0 {name=MF
L=1
W=5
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
C {devices/lab_pin.sym} 1440 -350 0 1 {name=l9 sig_type=std_logic lab=VOUT}
C {devices/lab_pin.sym} 1280 -680 0 1 {name=l10 sig_type=std_logic lab=GF}
C {sky130_fd_pr/pfet_01v8.sym} 1520 -520 0 0 {name=R2
L=1
W=0.5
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
C {sky130_fd_pr/pfet_01v8.sym} 1720 -520 0 0 {name=R1
L=1
W=0.5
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
C {devices/lab_pin.sym} 1640 -660 0 1 {name=l11 sig_type=std_logic lab=MR}
C {sky130_fd_pr/pfet_01v8.sym} 1880 -700 0 0 {name=BR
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
C {sky130_fd_pr/nfet_01v8.sym} 1880 -260 0 0 {name=BD
L=1
W=5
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
C {devices/lab_pin.sym} 1860 -700 0 0 {name=l12 sig_type=std_logic lab=PB}
C {devices/lab_pin.sym} 1960 -380 0 1 {name=l13 sig_type=std_logic lab=BF}
