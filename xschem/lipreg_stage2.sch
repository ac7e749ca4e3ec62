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
C {devices/iopin.sym} 120 -760 0 0 {name=p7 lab=VOUT sim_pinnumber=7}
C {devices/ipin.sym} 100 -720 0 0 {name=p8 lab=NB sim_pinnumber=8}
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
T {STEP DETECTOR} 2560 -880 0 0 0.4 0.4 {}
T {REP, CGU, CGO: one lvt size in a well on VOUT
weak inversion at 0.8 to 1.1 uA, 64 um2 each,
so their offset is about 2 mV one sigma
VB holds VOUT less REP's Vsg for 8 us,
so CGU and CGO see only fast moves of VOUT
CGU trips 10 mV below (3 against 4 units),
five sigma of offset, CGO 8 mV above (5 against 4)
a well on VIN trips 30 % sooner but fires on
a line step of 150 mV, so the wells are on VOUT} 2560 -840 0 0 0.25 0.25 {}
T {RH 4 MOhm and CH 2 pF set the 8 us hold
units W=0.5 L=4 on NB, about 0.27 uA each,
enough to swing DU and DO through their wiring in 0.2 us} 2560 -260 0 0 0.25 0.25 {}
T {BU lvt in the VIN well: its threshold rises
with the well's bias
BB bleeds one unit from BD, so BU's leakage
at ff, 85 C with DU 60 mV under VOUT never
reaches BM; at no load the gate's pull-up is
weaker than BM would be and VOUT latched high
BD is one unit of BM's size, so BM mirrors it 1:12
BM x12 sinks up to about 100 uA from N2
while VOUT is more than 14 mV low
BO takes up to 3 uA (BL) from C while VOUT
is more than 10 mV high, never all of Ib,
so a fast rise at start-up still has its sink} 3420 -260 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2620 -640 0 0 {name=REP
L=2
W=32
nf=4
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
C {devices/lab_pin.sym} 2640 -670 0 1 {name=l100 sig_type=std_logic lab=VOUT}
C {devices/lab_pin.sym} 2600 -640 0 0 {name=l101 sig_type=std_logic lab=VR}
C {devices/lab_pin.sym} 2640 -610 0 1 {name=l102 sig_type=std_logic lab=VR}
C {devices/lab_pin.sym} 2640 -640 0 1 {name=l103 sig_type=std_logic lab=VOUT}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2900 -640 0 0 {name=CGU
L=2
W=32
nf=4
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
C {devices/lab_pin.sym} 2920 -670 0 1 {name=l104 sig_type=std_logic lab=VOUT}
C {devices/lab_pin.sym} 2880 -640 0 0 {name=l105 sig_type=std_logic lab=VB}
C {devices/lab_pin.sym} 2920 -610 0 1 {name=l106 sig_type=std_logic lab=DU}
C {devices/lab_pin.sym} 2920 -640 0 1 {name=l107 sig_type=std_logic lab=VOUT}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3180 -640 0 0 {name=CGO
L=2
W=32
nf=4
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
C {devices/lab_pin.sym} 3200 -670 0 1 {name=l108 sig_type=std_logic lab=VOUT}
C {devices/lab_pin.sym} 3160 -640 0 0 {name=l109 sig_type=std_logic lab=VB}
C {devices/lab_pin.sym} 3200 -610 0 1 {name=l110 sig_type=std_logic lab=DO}
C {devices/lab_pin.sym} 3200 -640 0 1 {name=l111 sig_type=std_logic lab=VOUT}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3460 -640 0 0 {name=BU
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
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 3480 -670 0 1 {name=l112 sig_type=std_logic lab=VOUT}
C {devices/lab_pin.sym} 3440 -640 0 0 {name=l113 sig_type=std_logic lab=DU}
C {devices/lab_pin.sym} 3480 -610 0 1 {name=l114 sig_type=std_logic lab=BD}
C {devices/lab_pin.sym} 3480 -640 0 1 {name=l115 sig_type=std_logic lab=VIN}
C {sky130_fd_pr/nfet_01v8.sym} 4020 -640 0 0 {name=BO
L=0.5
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
C {devices/lab_pin.sym} 4040 -670 0 1 {name=l116 sig_type=std_logic lab=C}
C {devices/lab_pin.sym} 4000 -640 0 0 {name=l117 sig_type=std_logic lab=DO}
C {devices/lab_pin.sym} 4040 -610 0 1 {name=l118 sig_type=std_logic lab=BL}
C {devices/lab_pin.sym} 4040 -640 0 1 {name=l119 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 2780 -500 0 0 {name=RH
L=710.17
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2780 -530 0 1 {name=l120 sig_type=std_logic lab=VR}
C {devices/lab_pin.sym} 2780 -470 0 1 {name=l121 sig_type=std_logic lab=VB}
C {devices/lab_pin.sym} 2760 -500 0 0 {name=l122 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3040 -500 0 0 {name=CH model=cap_mim_m3_1 W=31.6 L=31.6 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 3040 -530 0 1 {name=l123 sig_type=std_logic lab=VB}
C {devices/lab_pin.sym} 3040 -470 0 1 {name=l124 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2620 -360 0 0 {name=SR
L=4
W=0.5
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
C {devices/lab_pin.sym} 2640 -390 0 1 {name=l125 sig_type=std_logic lab=VR}
C {devices/lab_pin.sym} 2600 -360 0 0 {name=l126 sig_type=std_logic lab=NB}
C {devices/lab_pin.sym} 2640 -330 0 1 {name=l127 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2640 -360 0 1 {name=l128 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2900 -360 0 0 {name=SU
L=4
W=0.5
nf=1
mult=3
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.14 / W'" nrs="'0.14 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2920 -390 0 1 {name=l129 sig_type=std_logic lab=DU}
C {devices/lab_pin.sym} 2880 -360 0 0 {name=l130 sig_type=std_logic lab=NB}
C {devices/lab_pin.sym} 2920 -330 0 1 {name=l131 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2920 -360 0 1 {name=l132 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 3180 -360 0 0 {name=SO
L=4
W=0.5
nf=1
mult=5
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.14 / W'" nrs="'0.14 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 3200 -390 0 1 {name=l133 sig_type=std_logic lab=DO}
C {devices/lab_pin.sym} 3160 -360 0 0 {name=l134 sig_type=std_logic lab=NB}
C {devices/lab_pin.sym} 3200 -330 0 1 {name=l135 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3200 -360 0 1 {name=l136 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 3460 -360 0 0 {name=BD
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
C {devices/lab_pin.sym} 3480 -390 0 1 {name=l137 sig_type=std_logic lab=BD}
C {devices/lab_pin.sym} 3440 -360 0 0 {name=l138 sig_type=std_logic lab=BD}
C {devices/lab_pin.sym} 3480 -330 0 1 {name=l139 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3480 -360 0 1 {name=l140 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 3740 -360 0 0 {name=BM
L=0.5
W=0.5
nf=1
mult=12
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.14 / W'" nrs="'0.14 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 3760 -390 0 1 {name=l141 sig_type=std_logic lab=N2}
C {devices/lab_pin.sym} 3720 -360 0 0 {name=l142 sig_type=std_logic lab=BD}
C {devices/lab_pin.sym} 3760 -330 0 1 {name=l143 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3760 -360 0 1 {name=l144 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 4020 -360 0 0 {name=BL
L=4
W=2
nf=1
mult=3
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.14 / W'" nrs="'0.14 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 4040 -390 0 1 {name=l145 sig_type=std_logic lab=BL}
C {devices/lab_pin.sym} 4000 -360 0 0 {name=l146 sig_type=std_logic lab=NB}
C {devices/lab_pin.sym} 4040 -330 0 1 {name=l147 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 4040 -360 0 1 {name=l148 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 3460 -500 0 0 {name=BB
L=4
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
C {devices/lab_pin.sym} 3480 -530 0 1 {name=l149 sig_type=std_logic lab=BD}
C {devices/lab_pin.sym} 3440 -500 0 0 {name=l150 sig_type=std_logic lab=NB}
C {devices/lab_pin.sym} 3480 -470 0 1 {name=l151 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3480 -500 0 1 {name=l152 sig_type=std_logic lab=VSS}
