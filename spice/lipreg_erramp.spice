* lipreg_erramp: error amplifier core of lipreg-autotrim
.include build/xschem/lipreg_bias.spice
.include build/xschem/lipreg_calsw.spice
.include build/xschem/lipreg_stage1.spice
.include build/xschem/lipreg_trimdac.spice
.include build/xschem/lipreg_stage2.spice
.include build/xschem/lipreg_ffwd.spice
.include build/xschem/lipreg_comp.spice

.subckt lipreg_erramp VIN VSS VREF FBDIV IBIAS BIAS_EN CAL T0 T1 T2 T3 T4 VOUT N2 NB
xbias VIN VSS IBIAS BIAS_EN PB NB NTRIM lipreg_bias
xsw VIN VSS FBDIV VREF FB CAL lipreg_calsw
xs1 VIN VSS VREF FB N1 ND PB lipreg_stage1
xdac VIN VSS ND N1 NTRIM T0 T1 T2 T3 T4 CAL lipreg_trimdac
xs2 VIN VSS N1 N2 PB CAL VOUT NB lipreg_stage2
xff VIN VSS VREF FB VOUT PB CAL BIAS_EN lipreg_ffwd
xcm VIN VSS VOUT N1 CAL PB lipreg_comp

.ends
