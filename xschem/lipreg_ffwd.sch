v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {LIPREG_FFWD} 20 -1100 0 0 0.6 0.6 {}
T {AV* AMPLIFIER} 260 -880 0 0 0.4 0.4 {}
T {tail 2 uA} 720 -710 0 0 0.25 0.25 {}
T {Av* 20 to 40 at FO above 50 kHz
M3, M4 W=0.5 L=1 lift FO and X
so that RX runs in weak inversion} 300 -120 0 0 0.25 0.25 {}
T {FO LEVEL} 960 -880 0 0 0.4 0.4 {}
T {X follows FD through CX above a few kHz
and FO through RX at DC, so FO sits
at the M4 Vgs whatever the offset
XS sets X while HOLD is high} 960 -120 0 0 0.25 0.25 {}
T {COUPLING} 1280 -880 0 0 0.4 0.4 {}
T {0.8 pF keeps the
Av* offset off GF} 1290 -300 0 0 0.25 0.25 {}
T {GMF SINK} 1600 -880 0 0 0.4 0.4 {}
T {gmf sink on VOUT
2 uA, twice BD} 1660 -120 0 0 0.25 0.25 {}
T {GMF BIAS} 1760 -880 0 0 0.4 0.4 {}
T {triode pair at the BA Vgs, about 5 MOhm
at every corner, high-pass near 35 kHz with CC
W=0.5 as W=0.42 L=20 has no ss model bin
a diode pseudo-resistor let junction leakage
set GF, and the sink drew up to 230 uA} 1760 -780 0 0 0.25 0.25 {}
T {resets GF while
HOLD is high} 2120 -480 0 0 0.25 0.25 {}
T {GF bias from a 1 uA diode
BA holds BG one Vgs above BF} 2260 -120 0 0 0.25 0.25 {}
T {RESET TIMER} 2600 -880 0 0 0.4 0.4 {}
T {CH is charged while CAL is high and drained by 0.1 uA after,
so GF stays reset for about 9 us while VOUT comes up.
The start-up swing of FO had clipped GF high and left
the sink at up to 5 uA for tens of us.} 2600 -100 0 0 0.25 0.25 {}
T {HK snaps H low as the timer ends.
L=8 keeps it weaker than XHC, which
charges H while CAL is high.} 3560 -100 0 0 0.25 0.25 {}
T {HD pulls H low while BIAS_EN is low, where
BF no longer drains it. A power-down entered
before the timer ran out left H floating high,
free to drift to mid-rail.} 4200 -100 0 0 0.25 0.25 {}
N 260 -800 3540 -800 {}
N 260 -160 3540 -160 {}
N 3540 -160 3660 -160 {}
N 3540 -800 3860 -800 {}
N 3660 -160 4060 -160 {}
N 3860 -700 3860 -730 {}
N 3860 -730 3860 -800 {}
N 3860 -670 3860 -480 {}
N 3860 -480 3860 -290 {}
N 3860 -260 3860 -230 {}
N 3860 -230 3860 -160 {}
N 3820 -700 3820 -480 {}
N 3820 -480 3820 -260 {}
N 3820 -480 3780 -480 {}
N 3860 -480 3900 -480 {}
N 4060 -260 4060 -230 {}
N 4060 -230 4060 -160 {}
N 3660 -230 3660 -160 {}
N 3660 -260 3660 -230 {}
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
N 420 -510 420 -420 {}
N 420 -420 420 -340 {}
N 420 -340 420 -290 {}
N 460 -260 500 -260 {}
N 500 -260 500 -340 {}
N 500 -340 420 -340 {}
N 420 -420 360 -420 {}
N 780 -510 780 -420 {}
N 780 -420 780 -290 {}
N 780 -420 840 -420 {}
N 1000 -550 1000 -590 {}
N 1000 -490 1000 -450 {}
N 1180 -700 1240 -700 {}
N 1180 -730 1180 -770 {}
N 1180 -670 1180 -630 {}
N 1180 -300 1240 -300 {}
N 1180 -330 1180 -370 {}
N 1180 -270 1180 -230 {}
N 1440 -490 1440 -450 {}
N 1440 -550 1440 -640 {}
N 1640 -260 1640 -230 {}
N 1640 -230 1640 -160 {}
N 1640 -290 1640 -350 {}
N 1440 -640 1560 -640 {}
N 1560 -640 1560 -260 {}
N 1560 -260 1600 -260 {}
N 1500 -640 1500 -680 {}
N 1860 -540 1960 -540 {}
N 1860 -400 1960 -400 {}
N 2100 -540 2200 -540 {}
N 1560 -640 1860 -640 {}
N 1860 -640 2100 -640 {}
N 1860 -570 1860 -640 {}
N 2100 -570 2100 -640 {}
N 1860 -510 1860 -430 {}
N 1860 -470 1900 -470 {}
N 2360 -700 2360 -730 {}
N 2360 -260 2360 -230 {}
N 2360 -540 2460 -540 {}
N 2360 -730 2360 -800 {}
N 2360 -230 2360 -160 {}
N 2320 -540 2300 -540 {}
N 2300 -540 2300 -600 {}
N 2300 -600 2360 -600 {}
N 2360 -670 2360 -600 {}
N 2360 -600 2360 -570 {}
N 2360 -640 2420 -640 {}
N 2320 -260 2300 -260 {}
N 2300 -260 2300 -320 {}
N 2300 -320 2360 -320 {}
N 2360 -510 2360 -360 {}
N 2360 -360 2360 -320 {}
N 2360 -320 2360 -290 {}
N 1860 -370 1860 -360 {}
N 1860 -360 2100 -360 {}
N 2100 -360 2360 -360 {}
N 2100 -510 2100 -360 {}
N 2360 -420 2420 -420 {}
N 2700 -700 2700 -730 {}
N 2700 -260 2700 -230 {}
N 2700 -730 2700 -800 {}
N 2700 -230 2700 -160 {}
N 2700 -670 2700 -480 {}
N 2700 -480 2700 -290 {}
N 2660 -700 2660 -480 {}
N 2660 -480 2660 -260 {}
N 2660 -480 2620 -480 {}
N 2700 -480 2740 -480 {}
N 2920 -700 2920 -730 {}
N 2920 -260 2920 -230 {}
N 2920 -730 2920 -800 {}
N 2920 -230 2920 -160 {}
N 2920 -670 2920 -480 {}
N 2920 -480 2920 -290 {}
N 2920 -480 3060 -480 {}
N 3060 -480 3060 -430 {}
N 3060 -370 3060 -160 {}
N 3000 -480 3000 -520 {}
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
N 3460 -700 3460 -730 {}
N 3460 -260 3460 -230 {}
N 3460 -730 3460 -800 {}
N 3460 -230 3460 -160 {}
N 3460 -670 3460 -480 {}
N 3460 -480 3460 -290 {}
N 3420 -700 3420 -480 {}
N 3420 -480 3420 -260 {}
N 3420 -480 3380 -480 {}
N 3460 -480 3500 -480 {}
C {devices/iopin.sym} 120 -1000 0 0 {name=p1 lab=VIN sim_pinnumber=1}
C {devices/iopin.sym} 120 -960 0 0 {name=p2 lab=VSS sim_pinnumber=2}
C {devices/ipin.sym} 100 -920 0 0 {name=p3 lab=VREF sim_pinnumber=3}
C {devices/ipin.sym} 100 -880 0 0 {name=p4 lab=FB sim_pinnumber=4}
C {devices/iopin.sym} 120 -840 0 0 {name=p5 lab=VOUT sim_pinnumber=5}
C {devices/ipin.sym} 100 -800 0 0 {name=p6 lab=PB sim_pinnumber=6}
C {devices/ipin.sym} 100 -760 0 0 {name=p7 lab=CAL sim_pinnumber=7}
C {devices/ipin.sym} 100 -720 0 0 {name=p8 lab=BIAS_EN sim_pinnumber=8}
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
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 760 -260 0 0 {name=M4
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
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 360 -420 0 0 {name=l7 sig_type=std_logic lab=FD}
C {devices/lab_pin.sym} 740 -260 0 0 {name=l8 sig_type=std_logic lab=X}
C {devices/lab_pin.sym} 840 -420 0 1 {name=l9 sig_type=std_logic lab=FO}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 -520 0 0 {name=CX model=cap_mim_m3_1 W=39 L=39 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1000 -590 0 1 {name=l10 sig_type=std_logic lab=X}
C {devices/lab_pin.sym} 1000 -450 0 1 {name=l11 sig_type=std_logic lab=FD}
C {sky130_fd_pr/nfet_01v8.sym} 1160 -700 0 0 {name=RX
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
C {devices/lab_pin.sym} 1140 -700 0 0 {name=l12 sig_type=std_logic lab=BG}
C {devices/lab_pin.sym} 1240 -700 0 1 {name=l13 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1180 -770 0 1 {name=l14 sig_type=std_logic lab=FO}
C {devices/lab_pin.sym} 1180 -630 0 1 {name=l15 sig_type=std_logic lab=X}
C {sky130_fd_pr/nfet_01v8.sym} 1160 -300 0 0 {name=XS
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
C {devices/lab_pin.sym} 1140 -300 0 0 {name=l16 sig_type=std_logic lab=HOLD}
C {devices/lab_pin.sym} 1240 -300 0 1 {name=l17 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1180 -370 0 1 {name=l18 sig_type=std_logic lab=FO}
C {devices/lab_pin.sym} 1180 -230 0 1 {name=l19 sig_type=std_logic lab=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1440 -520 0 0 {name=CC model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1440 -450 0 1 {name=l20 sig_type=std_logic lab=FO}
C {sky130_fd_pr/nfet_01v8.sym} 1620 -260 0 0 {name=MF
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
C {devices/lab_pin.sym} 1640 -350 0 1 {name=l21 sig_type=std_logic lab=VOUT}
C {devices/lab_pin.sym} 1500 -680 0 1 {name=l22 sig_type=std_logic lab=GF}
C {sky130_fd_pr/nfet_01v8.sym} 1840 -540 0 0 {name=BR2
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
C {sky130_fd_pr/nfet_01v8.sym} 1840 -400 0 0 {name=BR3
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
C {sky130_fd_pr/nfet_01v8.sym} 2080 -540 0 0 {name=RS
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
C {devices/lab_pin.sym} 1820 -540 0 0 {name=l23 sig_type=std_logic lab=BG}
C {devices/lab_pin.sym} 1960 -540 0 1 {name=l24 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1820 -400 0 0 {name=l25 sig_type=std_logic lab=BG}
C {devices/lab_pin.sym} 1960 -400 0 1 {name=l26 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2060 -540 0 0 {name=l27 sig_type=std_logic lab=HOLD}
C {devices/lab_pin.sym} 2200 -540 0 1 {name=l28 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1900 -470 0 1 {name=l29 sig_type=std_logic lab=RB}
C {sky130_fd_pr/pfet_01v8.sym} 2340 -700 0 0 {name=BR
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
C {sky130_fd_pr/nfet_01v8.sym} 2340 -540 0 0 {name=BA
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
C {sky130_fd_pr/nfet_01v8.sym} 2340 -260 0 0 {name=BD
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
C {devices/lab_pin.sym} 2460 -540 0 1 {name=l30 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2320 -700 0 0 {name=l31 sig_type=std_logic lab=PB}
C {devices/lab_pin.sym} 2420 -640 0 1 {name=l32 sig_type=std_logic lab=BG}
C {devices/lab_pin.sym} 2420 -420 0 1 {name=l33 sig_type=std_logic lab=BF}
C {sky130_fd_pr/pfet_01v8.sym} 2680 -700 0 0 {name=CIP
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
C {sky130_fd_pr/nfet_01v8.sym} 2680 -260 0 0 {name=CIN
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
C {devices/lab_pin.sym} 2620 -480 0 0 {name=l34 sig_type=std_logic lab=CAL}
C {devices/lab_pin.sym} 2740 -480 0 1 {name=l35 sig_type=std_logic lab=CALN}
C {sky130_fd_pr/pfet_01v8.sym} 2900 -700 0 0 {name=HC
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
C {sky130_fd_pr/nfet_01v8.sym} 2900 -260 0 0 {name=HS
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
C {devices/lab_pin.sym} 2880 -700 0 0 {name=l36 sig_type=std_logic lab=CALN}
C {devices/lab_pin.sym} 2880 -260 0 0 {name=l37 sig_type=std_logic lab=BF}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3060 -400 0 0 {name=CH model=cap_mim_m3_1 W=22.4 L=22.4 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 3000 -520 0 1 {name=l38 sig_type=std_logic lab=H}
C {sky130_fd_pr/pfet_01v8.sym} 3240 -700 0 0 {name=H1P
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
C {sky130_fd_pr/nfet_01v8.sym} 3240 -260 0 0 {name=H1N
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
C {devices/lab_pin.sym} 3180 -480 0 0 {name=l39 sig_type=std_logic lab=H}
C {devices/lab_pin.sym} 3300 -480 0 1 {name=l40 sig_type=std_logic lab=HN}
C {sky130_fd_pr/pfet_01v8.sym} 3440 -700 0 0 {name=H2P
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
C {sky130_fd_pr/nfet_01v8.sym} 3440 -260 0 0 {name=H2N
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
C {devices/lab_pin.sym} 3380 -480 0 0 {name=l41 sig_type=std_logic lab=HN}
C {devices/lab_pin.sym} 3500 -480 0 1 {name=l42 sig_type=std_logic lab=HOLD}
C {sky130_fd_pr/nfet_01v8.sym} 3640 -260 0 0 {name=HK
L=8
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
C {devices/lab_pin.sym} 3660 -290 3 0 {name=l43 sig_type=std_logic lab=H}
C {devices/lab_pin.sym} 3620 -260 0 0 {name=l44 sig_type=std_logic lab=HN}
C {sky130_fd_pr/pfet_01v8.sym} 3840 -700 0 0 {name=EIP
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
C {sky130_fd_pr/nfet_01v8.sym} 3840 -260 0 0 {name=EIN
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
C {devices/lab_pin.sym} 3780 -480 0 0 {name=l45 sig_type=std_logic lab=BIAS_EN}
C {devices/lab_pin.sym} 3900 -480 0 1 {name=l46 sig_type=std_logic lab=EN_N}
C {sky130_fd_pr/nfet_01v8.sym} 4040 -260 0 0 {name=HD
L=1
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
C {devices/lab_pin.sym} 4060 -290 3 0 {name=l47 sig_type=std_logic lab=H}
C {devices/lab_pin.sym} 4020 -260 0 0 {name=l48 sig_type=std_logic lab=EN_N}
