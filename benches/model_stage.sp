lipreg model stage: gate sink against n1, calibration pull-up and first-stage tail, from the leaves
* The model bench inserts the corner, the cells and .param gate_light and
* gate_heavy (the gate at 50 uA and 1 mA) and n1_level here.
vin vin 0 {vdd}
vref vref 0 0.6
vhigh high 0 {vdd}
vbias_supply bias_supply 0 {vdd}
ibias bias_supply ibias 1u
xbias vin 0 ibias high pb nb ntrim lipreg_bias
vn1 n1 0 {n1_level}
vout vout 0 1.2

* GATE SINK AT THREE GATE LEVELS
vgate_mid n2_mid 0 {vdd/2}
xmid vin 0 n1 n2_mid pb 0 vout nb lipreg_stage2
vgate_heavy n2_heavy 0 {gate_heavy}
xheavy vin 0 n1 n2_heavy pb 0 vout nb lipreg_stage2
vgate_light n2_light 0 {gate_light}
xlight vin 0 n1 n2_light pb 0 vout nb lipreg_stage2

* CALIBRATION PULL-UP
* n1 at VIN turns the sink off, so n2's source takes the pull-up alone.
vgate_cal n2_cal 0 {vdd/2}
xcal vin 0 vin n2_cal pb high vout nb lipreg_stage2

* FIRST-STAGE TAIL
* With fb 0.3 V from VREF the pair steers its whole tail one way, which n1's
* source takes at n1's working level.
vfb_low fb_low 0 0.3
vn1_low n1_low 0 {n1_level}
xtail_low vin 0 vref fb_low n1_low nd_low pb lipreg_stage1
vfb_high fb_high 0 0.9
vn1_high n1_high 0 {n1_level}
xtail_high vin 0 vref fb_high n1_high nd_high pb lipreg_stage1

.csparam vdd={vdd}
.control
set wr_singlescale
set wr_vecnames
op
let pullup = i(vgate_cal)
let tail_sink = -i(vn1_low)
let tail_source = i(vn1_high)
print pullup tail_sink tail_source
dc vn1 0 $&vdd 0.002
let sink_mid = -i(vgate_mid)
let sink_heavy = -i(vgate_heavy)
let sink_light = -i(vgate_light)
wrdata model_stage.txt sink_mid sink_heavy sink_light
.endc
.end
