v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {LIPREG_STAGE2} 20 -1100 0 0 0.6 0.6 {}
T {GAIN STAGE} 260 -880 0 0 0.4 0.4 {}
T {Ib 12 uA into C
12 fingers of the W=2 L=4 unit
shared drains keep C small} 700 -740 0 0 0.25 0.25 {}
T {M5 on N1 takes part of Ib
M9 and M10 sink the rest x24 from N2
M5 lvt sets N1 about 0.15 V lower
for drain headroom in the pair
M5 W=3 holds N1 there at about 10 uA} 300 -120 0 0 0.25 0.25 {}
T {gate sink falls as N1 rises
so the stage is non-inverting
about 180 uA at most, so the output
limits near 4 mA at ss, 0 C
RC sets C's resistance at light load,
where M9 carries 0.1 uA in weak inversion,
so the inner loop's gain follows RC and the
load more than M9's threshold
RC takes about 4 uA at full sink, from Ib} 860 -120 0 0 0.25 0.25 {}
T {CAL LOAD} 1000 -880 0 0 0.4 0.4 {}
T {PU 12 x 4 uA = 48 uA on N2 while CAL is high
between the gate sinks at 1 mA (44 uA at ff_hot,
49 at tt, 52 at ss_cold), so the search trips
near the 1 mA operating point
PU takes its gate from PR, not PB, because N2
swings rail to rail and a PU on PB kicked the tail} 1120 -680 0 0 0.25 0.25 {}
T {CAL LOAD BIAS} 1740 -880 0 0 0.4 0.4 {}
T {PC: 4 uA from PB, on only while CAL is high
NM, NR: 1:1 NMOS mirror
PR: one PU unit as the diode
W=4 L=2 units at 4 uA keep PU small
PS W=6 leaves PU saturated at ss, 0 C, 1.62 V} 2160 -680 0 0 0.25 0.25 {}
T {SWITCH DRIVE} 1400 -880 0 0 0.4 0.4 {}
N 260 -800 1640 -800 {}
N 260 -160 1640 -160 {}
N 600 -700 600 -730 {}
N 600 -730 600 -800 {}
N 420 -260 420 -230 {}
N 420 -230 420 -160 {}
N 600 -670 600 -480 {}
N 420 -480 600 -480 {}
N 600 -480 800 -480 {}
N 420 -290 420 -480 {}
N 800 -290 800 -340 {}
N 800 -340 800 -480 {}
N 840 -260 900 -260 {}
N 900 -260 980 -260 {}
N 900 -260 900 -340 {}
N 900 -340 800 -340 {}
N 600 -480 600 -440 {}
N 1020 -700 1020 -730 {}
N 1020 -730 1020 -800 {}
N 1020 -560 1120 -560 {}
N 1020 -670 1020 -590 {}
N 1020 -630 980 -630 {}
N 1020 -530 1020 -420 {}
N 1020 -420 1020 -290 {}
N 1020 -420 1080 -420 {}
N 1520 -580 1520 -610 {}
N 1520 -380 1520 -350 {}
N 1520 -610 1520 -800 {}
N 1520 -350 1520 -160 {}
N 1520 -550 1520 -480 {}
N 1520 -480 1520 -410 {}
N 1480 -580 1480 -480 {}
N 1480 -480 1480 -380 {}
N 1480 -480 1440 -480 {}
N 1520 -480 1560 -480 {}
N 1740 -800 2100 -800 {}
N 1740 -160 2100 -160 {}
N 1800 -730 1800 -800 {}
N 1800 -700 1800 -730 {}
N 1800 -670 1800 -590 {}
N 1800 -560 1880 -560 {}
N 1800 -530 1800 -420 {}
N 1800 -420 1800 -330 {}
N 1800 -420 1860 -420 {}
N 1800 -300 1800 -270 {}
N 1800 -270 1800 -160 {}
N 2040 -730 2040 -800 {}
N 2040 -700 2040 -730 {}
N 2040 -670 2040 -500 {}
N 2040 -500 2040 -330 {}
N 2040 -500 2100 -500 {}
N 2040 -300 2040 -270 {}
N 2040 -270 2040 -160 {}
C {devices/iopin.sym} 120 -1000 0 0 {name=p1 lab=VIN sim_pinnumber=1}
C {devices/iopin.sym} 120 -960 0 0 {name=p2 lab=VSS sim_pinnumber=2}
C {devices/ipin.sym} 100 -920 0 0 {name=p3 lab=N1 sim_pinnumber=3}
C {devices/opin.sym} 120 -880 0 0 {name=p4 lab=N2 sim_pinnumber=4}
C {devices/ipin.sym} 100 -840 0 0 {name=p5 lab=PB sim_pinnumber=5}
C {devices/ipin.sym} 100 -800 0 0 {name=p6 lab=CAL sim_pinnumber=6}
C {devices/lab_pin.sym} 260 -800 0 0 {name=l1 sig_type=std_logic lab=VIN}
C {devices/lab_pin.sym} 260 -160 0 0 {name=l2 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 580 -700 0 0 {name=IB
L=4
W=24
nf=12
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
C {devices/lab_pin.sym} 560 -700 0 0 {name=l3 sig_type=std_logic lab=PB}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 -260 0 0 {name=M5
L=2
W=3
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
C {sky130_fd_pr/nfet_01v8.sym} 820 -260 0 1 {name=M9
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
C {sky130_fd_pr/nfet_01v8.sym} 1000 -260 0 0 {name=M10
L=0.5
W=0.5
nf=1
mult=24
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.14 / W'" nrs="'0.14 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 380 -260 0 0 {name=l4 sig_type=std_logic lab=N1}
C {devices/lab_pin.sym} 600 -440 0 1 {name=l5 sig_type=std_logic lab=C}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -700 0 0 {name=PU
L=2
W=4
nf=1
mult=12
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.14 / W'" nrs="'0.14 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -560 0 0 {name=PS
L=0.15
W=6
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
C {devices/lab_pin.sym} 980 -700 0 0 {name=l6 sig_type=std_logic lab=PR}
C {devices/lab_pin.sym} 980 -560 0 0 {name=l7 sig_type=std_logic lab=CALN}
C {devices/lab_pin.sym} 1120 -560 0 1 {name=l8 sig_type=std_logic lab=VIN}
C {devices/lab_pin.sym} 980 -630 0 0 {name=l9 sig_type=std_logic lab=P}
C {devices/lab_pin.sym} 1080 -420 0 1 {name=l10 sig_type=std_logic lab=N2}
C {sky130_fd_pr/pfet_01v8.sym} 1500 -580 0 0 {name=CIP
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
C {sky130_fd_pr/nfet_01v8.sym} 1500 -380 0 0 {name=CIN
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
C {devices/lab_pin.sym} 1440 -480 0 0 {name=l11 sig_type=std_logic lab=CAL}
C {devices/lab_pin.sym} 1560 -480 0 1 {name=l12 sig_type=std_logic lab=CALN}
C {devices/lab_pin.sym} 1740 -800 0 0 {name=l13 sig_type=std_logic lab=VIN}
C {devices/lab_pin.sym} 1740 -160 0 0 {name=l14 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1780 -700 0 0 {name=PC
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
C {devices/lab_pin.sym} 1760 -700 0 0 {name=l15 sig_type=std_logic lab=PB}
C {sky130_fd_pr/pfet_01v8.sym} 1780 -560 0 0 {name=SC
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
C {devices/lab_pin.sym} 1760 -560 0 0 {name=l16 sig_type=std_logic lab=CALN}
C {devices/lab_pin.sym} 1880 -560 0 1 {name=l17 sig_type=std_logic lab=VIN}
C {sky130_fd_pr/nfet_01v8.sym} 1780 -300 0 0 {name=NM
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
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1760 -300 0 0 {name=l18 sig_type=std_logic lab=NG}
C {devices/lab_pin.sym} 1860 -420 0 1 {name=l19 sig_type=std_logic lab=NG}
C {sky130_fd_pr/nfet_01v8.sym} 2020 -300 0 0 {name=NR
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
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2000 -300 0 0 {name=l20 sig_type=std_logic lab=NG}
C {sky130_fd_pr/pfet_01v8.sym} 2020 -700 0 0 {name=PR
L=2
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
C {devices/lab_pin.sym} 2000 -700 0 0 {name=l21 sig_type=std_logic lab=PR}
C {devices/lab_pin.sym} 2100 -500 0 1 {name=l22 sig_type=std_logic lab=PR}
C {sky130_fd_pr/res_high_po_0p35.sym} 700 -300 0 0 {name=RC
L=237.27
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 700 -330 0 1 {name=l22 sig_type=std_logic lab=C}
C {devices/lab_pin.sym} 700 -270 0 1 {name=l23 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 680 -300 0 0 {name=l24 sig_type=std_logic lab=VSS}
T {RC: 12-stripe snake of 20 um,
L as Magic extracts it} 720 -360 0 0 0.25 0.25 {}
C {devices/lab_pin.sym} 800 -230 0 0 {name=l25 sig_type=std_logic lab=S9}
C {devices/lab_pin.sym} 800 -260 0 0 {name=l26 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1020 -230 0 1 {name=l27 sig_type=std_logic lab=S10}
C {devices/lab_pin.sym} 1020 -260 0 1 {name=l28 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1250 -250 0 0 {name=RS9
L=20
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1250 -280 0 1 {name=l29 sig_type=std_logic lab=S9}
C {devices/lab_pin.sym} 1250 -220 0 1 {name=l30 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1230 -250 0 0 {name=l31 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1370 -250 0 0 {name=RS10[23:0]
L=20
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1370 -280 0 1 {name=l32 sig_type=std_logic lab=S10}
C {devices/lab_pin.sym} 1370 -220 0 1 {name=l33 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1350 -250 0 0 {name=l34 sig_type=std_logic lab=VSS}
T {RS9, RS10: one unit under M9 and 24 in parallel
under M10, so the ratio holds. RS10 is an array
of 24 instances, because m= on the kit's resistor
does not put copies in parallel. 18 kOhm drops
under 2 mV at light load and about 0.15 V at the
largest sink, where it cuts the mirror's spread
from M9's threshold by half} 1180 -420 0 0 0.25 0.25 {}
