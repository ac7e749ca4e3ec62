lipreg model ffwd: feedforward sink current against fb, and the gate reset after CAL
* The model bench inserts the corner, the cells and .param fb_level here.
* PB comes from the bias leaf, as in the core.
.param cal_level=0
vin vin 0 {vdd}
vref vref 0 0.6
vout vout 0 1.2
vhigh high 0 {vdd}
vbias_supply bias_supply 0 {vdd}
ibias bias_supply ibias 1u
xbias vin 0 ibias high pb nb ntrim lipreg_bias
vfb fb 0 dc {fb_level} ac 1
vcal cal 0 {cal_level}
xffwd vin 0 vref fb vout pb cal high lipreg_ffwd

* GATE RESET
* CAL is high for 10 us, the second leaf's gate hold is read after it falls.
vcal_step cal_step 0 pwl(0 0 1u 0 1.005u {vdd} 11u {vdd} 11.005u 0)
xreset vin 0 vref vref vout_reset pb cal_step high lipreg_ffwd
vout_reset vout_reset 0 1.2

.csparam vdd={vdd}
.control
set wr_singlescale
set wr_vecnames
op
let sink = -i(vout)
print sink
ac dec 20 100 100meg
let ffwd = -i(vout)
wrdata model_ffwd.txt ffwd
tran 10n 40u
let half = vdd / 2
meas tran hold_end when v(xreset.hold)=$&half fall=1 from=11.005u
let hold_s = hold_end - 11.005u
print hold_s
.endc
.end
