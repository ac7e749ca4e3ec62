v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {LIPREG_FFWD} 20 -1100 0 0 0.6 0.6 {}
T {typed out by xschem/draw/draw_leaves.py} 20 -1062 0 0 0.2 0.2 {}
T {AV* AMPLIFIER} 260 -880 0 0 0.4 0.4 {}
T {tail 2 uA} 720 -710 0 0 0.25 0.25 {}
T {Av* 20 to 40 at FO} 300 -120 0 0 0.25 0.25 {}
T {COUPLING} 960 -880 0 0 0.4 0.4 {}
T {0.8 pF keeps the
Av* offset off GF} 1020 -460 0 0 0.25 0.25 {}
T {GMF SINK} 1280 -880 0 0 0.4 0.4 {}
T {gmf sink on VOUT
2 uA, twice BD} 1340 -120 0 0 0.25 0.25 {}
T {GMF BIAS} 1560 -880 0 0 0.4 0.4 {}
T {triode pair at the BA Vgs, about 5 MOhm
at every corner, high-pass near 35 kHz with CC
W=0.5 as W=0.42 L=20 has no ss model bin
a diode pseudo-resistor let junction leakage
set GF, and the sink drew up to 230 uA} 1560 -780 0 0 0.25 0.25 {}
T {resets GF while
HOLD is high} 1920 -480 0 0 0.25 0.25 {}
T {GF bias from a 1 uA diode
BA holds BG one Vgs above BF} 2060 -120 0 0 0.25 0.25 {}
T {RESET TIMER} 2400 -880 0 0 0.4 0.4 {}
T {CH is charged while CAL is high and drained by 0.1 uA after,
so GF stays reset for about 9 us while VOUT comes up.
The start-up swing of FO had clipped GF high and left
the sink at up to 5 uA for tens of us.} 2400 -100 0 0 0.25 0.25 {}
N 260 -800 3340 -800 {}
N 260 -160 3340 -160 {}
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
N 1660 -540 1760 -540 {}
N 1660 -400 1760 -400 {}
N 1900 -540 2000 -540 {}
N 1360 -640 1660 -640 {}
N 1660 -640 1900 -640 {}
N 1660 -570 1660 -640 {}
N 1900 -570 1900 -640 {}
N 1660 -510 1660 -430 {}
N 1660 -470 1700 -470 {}
N 2160 -700 2160 -730 {}
N 2160 -260 2160 -230 {}
N 2160 -540 2260 -540 {}
N 2160 -730 2160 -800 {}
N 2160 -230 2160 -160 {}
N 2120 -540 2100 -540 {}
N 2100 -540 2100 -600 {}
N 2100 -600 2160 -600 {}
N 2160 -670 2160 -600 {}
N 2160 -600 2160 -570 {}
N 2160 -640 2220 -640 {}
N 2120 -260 2100 -260 {}
N 2100 -260 2100 -320 {}
N 2100 -320 2160 -320 {}
N 2160 -510 2160 -360 {}
N 2160 -360 2160 -320 {}
N 2160 -320 2160 -290 {}
N 1660 -370 1660 -360 {}
N 1660 -360 1900 -360 {}
N 1900 -360 2160 -360 {}
N 1900 -510 1900 -360 {}
N 2160 -420 2220 -420 {}
N 2500 -700 2500 -730 {}
N 2500 -260 2500 -230 {}
N 2500 -730 2500 -800 {}
N 2500 -230 2500 -160 {}
N 2500 -670 2500 -480 {}
N 2500 -480 2500 -290 {}
N 2460 -700 2460 -480 {}
N 2460 -480 2460 -260 {}
N 2460 -480 2420 -480 {}
N 2500 -480 2540 -480 {}
N 2720 -700 2720 -730 {}
N 2720 -260 2720 -230 {}
N 2720 -730 2720 -800 {}
N 2720 -230 2720 -160 {}
N 2720 -670 2720 -480 {}
N 2720 -480 2720 -290 {}
N 2720 -480 2860 -480 {}
N 2860 -480 2860 -430 {}
N 2860 -370 2860 -160 {}
N 2800 -480 2800 -520 {}
N 3060 -700 3060 -730 {}
N 3060 -260 3060 -230 {}
N 3060 -730 3060 -800 {}
N 3060 -230 3060 -160 {}
N 3060 -670 3060 -480 {}
N 3060 -480 3060 -290 {}
N 3020 -700 3020 -480 {}
N 3020 -480 3020 -260 {}
N 3020 -480 2980 -480 {}
N 3060 -480 3100 -480 {}
N 3260 -700 3260 -730 {}
N 3260 -260 3260 -230 {}
N 3260 -730 3260 -800 {}
N 3260 -230 3260 -160 {}
N 3260 -670 3260 -480 {}
N 3260 -480 3260 -290 {}
N 3220 -700 3220 -480 {}
N 3220 -480 3220 -260 {}
N 3220 -480 3180 -480 {}
N 3260 -480 3300 -480 {}
C {devices/iopin.sym} 120 -1000 0 0 {name=p1 lab=VIN sim_pinnumber=1}
C {devices/iopin.sym} 120 -960 0 0 {name=p2 lab=VSS sim_pinnumber=2}
C {devices/ipin.sym} 100 -920 0 0 {name=p3 lab=VREF sim_pinnumber=3}
C {devices/ipin.sym} 100 -880 0 0 {name=p4 lab=FB sim_pinnumber=4}
C {devices/iopin.sym} 120 -840 0 0 {name=p5 lab=VOUT sim_pinnumber=5}
C {devices/ipin.sym} 100 -800 0 0 {name=p6 lab=PB sim_pinnumber=6}
C {devices/ipin.sym} 100 -760 0 0 {name=p7 lab=CAL sim_pinnumber=7}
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
C {sky130_fd_pr/nfet_01v8.sym} 1640 -540 0 0 {name=BR2
L=20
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
C {sky130_fd_pr/nfet_01v8.sym} 1640 -400 0 0 {name=BR3
L=20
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
C {sky130_fd_pr/nfet_01v8.sym} 1880 -540 0 0 {name=RS
L=0.15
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
C {devices/lab_pin.sym} 1620 -540 0 0 {name=l11 sig_type=std_logic lab=BG}
C {devices/lab_pin.sym} 1760 -540 0 1 {name=l12 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1620 -400 0 0 {name=l13 sig_type=std_logic lab=BG}
C {devices/lab_pin.sym} 1760 -400 0 1 {name=l14 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1860 -540 0 0 {name=l15 sig_type=std_logic lab=HOLD}
C {devices/lab_pin.sym} 2000 -540 0 1 {name=l16 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1700 -470 0 1 {name=l17 sig_type=std_logic lab=RB}
C {sky130_fd_pr/pfet_01v8.sym} 2140 -700 0 0 {name=BR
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
C {sky130_fd_pr/nfet_01v8.sym} 2140 -540 0 0 {name=BA
L=1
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
C {sky130_fd_pr/nfet_01v8.sym} 2140 -260 0 0 {name=BD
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
C {devices/lab_pin.sym} 2260 -540 0 1 {name=l18 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2120 -700 0 0 {name=l19 sig_type=std_logic lab=PB}
C {devices/lab_pin.sym} 2220 -640 0 1 {name=l20 sig_type=std_logic lab=BG}
C {devices/lab_pin.sym} 2220 -420 0 1 {name=l21 sig_type=std_logic lab=BF}
C {sky130_fd_pr/pfet_01v8.sym} 2480 -700 0 0 {name=CIP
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
C {sky130_fd_pr/nfet_01v8.sym} 2480 -260 0 0 {name=CIN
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
C {devices/lab_pin.sym} 2420 -480 0 0 {name=l22 sig_type=std_logic lab=CAL}
C {devices/lab_pin.sym} 2540 -480 0 1 {name=l23 sig_type=std_logic lab=CALN}
C {sky130_fd_pr/pfet_01v8.sym} 2700 -700 0 0 {name=HC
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
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 2700 -260 0 0 {name=HS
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
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2680 -700 0 0 {name=l24 sig_type=std_logic lab=CALN}
C {devices/lab_pin.sym} 2680 -260 0 0 {name=l25 sig_type=std_logic lab=BF}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2860 -400 0 0 {name=CH model=cap_mim_m3_1 W=22.4 L=22.4 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2800 -520 0 1 {name=l26 sig_type=std_logic lab=H}
C {sky130_fd_pr/pfet_01v8.sym} 3040 -700 0 0 {name=H1P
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
C {sky130_fd_pr/nfet_01v8.sym} 3040 -260 0 0 {name=H1N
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
C {devices/lab_pin.sym} 2980 -480 0 0 {name=l27 sig_type=std_logic lab=H}
C {devices/lab_pin.sym} 3100 -480 0 1 {name=l28 sig_type=std_logic lab=HN}
C {sky130_fd_pr/pfet_01v8.sym} 3240 -700 0 0 {name=H2P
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
C {sky130_fd_pr/nfet_01v8.sym} 3240 -260 0 0 {name=H2N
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
C {devices/lab_pin.sym} 3180 -480 0 0 {name=l29 sig_type=std_logic lab=HN}
C {devices/lab_pin.sym} 3300 -480 0 1 {name=l30 sig_type=std_logic lab=HOLD}
