* closed loops at trim codes 0, 15, 16 and 31, for the trim reach
vin vin_source 0 {vdd}
rin vin_source vin 0.5
vref vref_source 0 0.6
rref vref_source vref 1k
vbias_supply bias_supply 0 {vdd}
vhigh high 0 {vdd}

.subckt span_loop VIN VREF IBIAS HIGH T4 T3 T2 T1 T0 VOUT
xcore VIN 0 VREF FBDIV IBIAS HIGH 0 T0 T1 T2 T3 T4 VOUT N2 NB lipreg_erramp
xpass VIN 0 VOUT N2 0 HIGH lipreg_pass
xdiv VOUT FBDIV PGTAP 0 lipreg_divider
xcload VOUT 0 sky130_fd_pr__cap_mim_m3_1 W=49.85 L=49.85 MF=100 m=100
iload VOUT 0 {iload}
.ends
ibias0 bias_supply ibias0 1u
ibias15 bias_supply ibias15 1u
ibias16 bias_supply ibias16 1u
ibias31 bias_supply ibias31 1u
xcode0 vin vref ibias0 high 0 0 0 0 0 vout0 span_loop
xcode15 vin vref ibias15 high 0 high high high high vout15 span_loop
xcode16 vin vref ibias16 high high 0 0 0 0 vout16 span_loop
xcode31 vin vref ibias31 high high high high high high vout31 span_loop

.control
op
* Mid-scale is code 16, the reset code. The divider halves VOUT at the input.
let up_mv = 1000 * (v(vout31) - v(vout16)) / 2
let down_mv = 1000 * (v(vout16) - v(vout0)) / 2
let step_mv = 1000 * (v(vout16) - v(vout15))
let span_mv = min(up_mv, down_mv)
.endc
