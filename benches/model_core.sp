lipreg model core: first stage and gate node of the extracted core in the closed loop
* The model bench inserts the corner and the cells here. The loop is closed at
* DC. For AC, 1 F capacitors hold VOUT, n2 and fb, and the source in series
* with each drives its node or reads its current.
.param iload=1m msb=1 vout_ac=0 gate_ac=0 fb_ac=0 fb_hold=1 n1_ac=0 rc_hold=1e-21
vin vin_source 0 {vdd}
rin vin_source vin 0.5
vref vref_source 0 0.6
rref vref_source vref 1k
vbias_supply bias_supply 0 {vdd}
ibias bias_supply ibias 1u
vhigh high_source 0 {vdd}
rhigh high_source high 1k
rlow low 0 1k

* TRIM CODE 16, OR 15 WITH MSB=0
vmsb t4 0 {vdd * msb}
vlsb t0 0 {vdd * (1 - msb)}

xcore vin 0 vref fbdiv ibias high low t0 t0 t0 t0 t4 vout n2 nb lipreg_erramp
xpass vin 0 vout n2 low high lipreg_pass
xdiv vout fbdiv pgtap 0 lipreg_divider
xlatch vin 0 n2 low low cmp lipreg_latch
xcload vout 0 sky130_fd_pr__cap_mim_m3_1 W=49.85 L=49.85 MF=100 m=100
iload vout 0 {iload}

* WIRE LOADS
cw_fbdiv fbdiv 0 10f
cw_n2 n2 0 10f

* AC HOLDS
vout_meter vout vout_hold dc 0 ac {vout_ac}
cout vout_hold 0 1
vgate_meter n2 gate_hold dc 0 ac {gate_ac}
cgate gate_hold 0 1
vfb_meter fbdiv fb_hold dc 0 ac {fb_ac}
cfb fb_hold 0 {fb_hold}

* N1 DRIVE
* n1 and the Rm-Cm node are nets inside the core, reached by their extracted
* names.
in1_drive 0 xcore.n1 dc 0 ac {n1_ac}
crc_hold xcore.xcm_rc 0 {rc_hold}

.control
set wr_singlescale
set wr_vecnames
save v(xcore.n1) v(xcore.xcm_rc) v(fbdiv) v(vref) v(vout) v(n2) i(vgate_meter) i(vfb_meter)

* OPERATING POINT, CODES 16 AND 15
op
let n1_level = v(xcore.n1)
let fb_level = v(fbdiv)
let vref_level = v(vref)
let vout_level = v(vout)
let gate_level = v(n2)
print n1_level fb_level vref_level vout_level gate_level
alterparam msb=0
reset
op
let fb_code15 = v(fbdiv)
print fb_code15

* N1 AGAINST FB
* The extracted core names the leaf's net rc of xcm as xcm_rc. Cm's current is
* taken from it, so Rm's value does not enter the fit.
alterparam msb=1
alterparam fb_ac=1
reset
ac dec 20 1 100meg
let n1 = v(xcore.n1)
let branch_node = v(xcore.xcm_rc)
wrdata model_core_fb.txt n1 branch_node

* GATE NODE
alterparam fb_ac=0
alterparam gate_ac=1
reset
ac dec 20 1 100meg
let gate = i(vgate_meter)
wrdata model_core_gate.txt gate

* DIVIDER TAP, LOADED BY THE CORE
alterparam gate_ac=0
alterparam vout_ac=1
alterparam fb_hold=1e-21
reset
ac dec 20 1 100meg
let tap = v(fbdiv)
wrdata model_core_tap.txt tap

* N1 NODE
* 1 A into n1 with fb, n2, VOUT and the Rm-Cm node held. Cm's branch is then
* Rm alone to AC ground, so the imaginary part of 1/v(n1) is n1's own
* capacitance: wiring, the second stage's input and the drains on n1.
alterparam vout_ac=0
alterparam fb_hold=1
alterparam rc_hold=1
alterparam n1_ac=1
reset
ac dec 20 1 100meg
let n1 = v(xcore.n1)
wrdata model_core_n1.txt n1
.endc
.end
