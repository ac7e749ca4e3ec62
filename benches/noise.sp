lipreg noise: output noise of the closed loop after calibration
.include ../spice/lipreg_erramp.spice
.param vdd=1.8 iload=1m

vin vin_source 0 {vdd}
rin vin_source vin 0.5
vref vref_source 0 dc 0.6 ac 1
rref vref_source vref 1k
.include closed_loop.spice
iload vout 0 {iload}

.control
* The loop is continuous once CAL is low, so .noise of the closed loop stands
* for the regulator's own noise. The 1 kOhm source of VREF is counted with it.
noise v(vout) vref dec 20 10 100k

* The sweep holds 20 points a decade from 10 Hz, so 1 kHz is point 40.
setplot noise1
let at_1k = frequency[40]
let density_nv = 1e9 * onoise_spectrum[40]
setplot noise2
let noise_uv = 1e6 * onoise_total
let frequency_hz = noise1.at_1k
let density_nv = noise1.density_nv
print noise_uv density_nv frequency_hz
.endc
.end
