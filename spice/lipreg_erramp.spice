* lipreg_erramp: error amplifier core of lipreg-autotrim
.include build/xschem/lipreg_bias.spice
.include build/xschem/lipreg_calsw.spice
.include build/xschem/lipreg_stage1.spice
.include build/xschem/lipreg_trimdac.spice
.include build/xschem/lipreg_stage2.spice
.include build/xschem/lipreg_ffwd.spice
.include build/xschem/lipreg_comp.spice

.subckt lipreg_erramp VIN VSS VREF FBDIV IBIAS BIAS_EN CAL T0 T1 T2 T3 T4 VOUT N2
xbias VIN VSS IBIAS BIAS_EN PB NB NTRIM lipreg_bias
xsw VIN VSS FBDIV VREF FB CAL lipreg_calsw
xs1 VIN VSS VREF FB N1 ND PB lipreg_stage1
xdac VIN VSS ND N1 NTRIM T0 T1 T2 T3 T4 CAL lipreg_trimdac
xs2 VIN VSS N1 N2 PB CAL lipreg_stage2
xff VIN VSS VREF FB VOUT PB CAL lipreg_ffwd
xcm VIN VSS VOUT N1 CAL VREF lipreg_comp

* WIRE LOADS
* Estimated from the floorplan until the core is drawn: short local nets 5 fF,
* n1 and fb across the core 10 fF, n2 and VOUT to the block edge 20 fF.
cw_n1 N1 VSS 10f
cw_nd ND VSS 5f
cw_fb FB VSS 10f
cw_n2 N2 VSS 20f
cw_vout VOUT VSS 20f
cw_pb PB VSS 5f
cw_ntrim NTRIM VSS 5f
.ends
