lipreg model gate: pass device and replica against gate voltage, and the load capacitor
* The model bench inserts the corner, the cells and .param vout_level here.
vin vin 0 {vdd}
vout vout 0 {vout_level}
vgate gate 0 {vdd}
vhigh high 0 {vdd}
xpass vin 0 vout gate 0 high lipreg_pass

* DIVIDER AND LOAD CAPACITOR
vdivider divider 0 {vout_level}
xdiv divider divider_tap divider_pgtap 0 lipreg_divider
vcap cap 0 dc 0 ac 1
xcload cap 0 sky130_fd_pr__cap_mim_m3_1 W=49.85 L=49.85 MF=100 m=100

.csparam vdd={vdd}
.csparam vout_level={vout_level}
.control
set wr_singlescale
set wr_vecnames
op
let divider_current = -i(vdivider)
let divider_tap = v(divider_tap)
print divider_current divider_tap

* CURRENTS AGAINST GATE VOLTAGE
* VOUT is held 10 mV lower in the second sweep, for the pass device's
* dependence on its drain.
dc vgate 0 $&vdd 0.005
let pass = i(vout)
let replica = i(vgate)
wrdata model_gate.txt pass replica
alter vout dc = $&vout_level - 0.01
dc vgate 0 $&vdd 0.005
let pass_low = i(vout)
wrdata model_gate_low.txt pass_low

* LOAD CAPACITOR
ac lin 3 10k 30k
let load = i(vcap)
wrdata model_load.txt load
.endc
.end
