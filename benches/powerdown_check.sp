* lipreg power-down: leaf currents in the DC state after a long power-down
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include build/xschem/lipreg_bias.spice
.include build/xschem/lipreg_calsw.spice
.include build/xschem/lipreg_stage1.spice
.include build/xschem/lipreg_trimdac.spice
.include build/xschem/lipreg_stage2.spice
.include build/xschem/lipreg_ffwd.spice
.include build/xschem/lipreg_comp.spice
.include build/xschem/lipreg_pass.spice
.include build/xschem/lipreg_divider.spice
.include build/xschem/lipreg_latch.spice
.param vdd=1.8

* SUPPLY OF EACH LEAF
* A transient of tens of microseconds cannot show a floating node that leaks
* to mid-rail over seconds, so the power-down state is also solved at DC.
vbias_supply vin_bias 0 {vdd}
vcalsw_supply vin_calsw 0 {vdd}
vstage1_supply vin_stage1 0 {vdd}
vtrimdac_supply vin_trimdac 0 {vdd}
vstage2_supply vin_stage2 0 {vdd}
vffwd_supply vin_ffwd 0 {vdd}
vcomp_supply vin_comp 0 {vdd}
vpass_supply vin_pass 0 {vdd}
vlatch_supply vin_latch 0 {vdd}

* POWER-DOWN INPUTS
* BIAS_EN, CAL and STROBE low, the kept code 10000b on the trim lines
vref vref 0 0.6
vibias_supply ibias_supply 0 {vdd}
ibias ibias_supply ibias 1u
vt4 t4 0 {vdd}
vt3 t3 0 0
vt2 t2 0 0
vt1 t1 0 0
vt0 t0 0 0
vcal cal 0 0
vbias_en bias_en 0 0
vstrobe strobe 0 0

* LEAVES
xbias vin_bias 0 ibias bias_en pb nb ntrim lipreg_bias
xsw vin_calsw 0 fbdiv vref fb cal lipreg_calsw
xs1 vin_stage1 0 vref fb n1 nd pb lipreg_stage1
xdac vin_trimdac 0 nd n1 ntrim t0 t1 t2 t3 t4 cal lipreg_trimdac
xs2 vin_stage2 0 n1 n2 pb cal vout nb lipreg_stage2
xff vin_ffwd 0 vref fb vout pb cal bias_en lipreg_ffwd
xcm vin_comp 0 vout n1 cal pb lipreg_comp
xpass vin_pass 0 vout n2 cal bias_en lipreg_pass
xdiv vout fbdiv pgtap 0 lipreg_divider
xlatch vin_latch 0 n2 strobe cal cmp lipreg_latch
* about 24 kOhm, the 50 uA load at 1.2 V
xload vout 0 0 sky130_fd_pr__res_high_po W=0.69 L=52

.control
set num_threads=1
foreach temperature 0 27 85
  option temp = $temperature
  op
  let bias_na = -1e9 * i(vbias_supply)
  let calsw_na = -1e9 * i(vcalsw_supply)
  let stage1_na = -1e9 * i(vstage1_supply)
  let trimdac_na = -1e9 * i(vtrimdac_supply)
  let stage2_na = -1e9 * i(vstage2_supply)
  let ffwd_na = -1e9 * i(vffwd_supply)
  let comp_na = -1e9 * i(vcomp_supply)
  let pass_na = -1e9 * i(vpass_supply)
  let latch_na = -1e9 * i(vlatch_supply)
  let total_na = bias_na + calsw_na + stage1_na + trimdac_na + stage2_na + ffwd_na + comp_na + pass_na + latch_na
  let timer_v = v(xff.h)
  let temperature_c = $temperature
  print temperature_c bias_na calsw_na stage1_na trimdac_na stage2_na ffwd_na comp_na pass_na latch_na total_na timer_v
end
.endc
.end
