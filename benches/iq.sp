lipreg iq: quiescent current at no load after calibration
.include ../spice/lipreg.spice
.include ../spice/lipreg_erramp.spice
.param vdd=1.8

* SUPPLIES AND REFERENCES
vin vin_source 0 {vdd}
rin vin_source vin 0.5
vref vref_source 0 0.6
rref vref_source vref 200k
vbias_supply bias_supply 0 {vdd}
ibias bias_supply ibias 1u

* CLOCK AND CONTROL
vclk clk_source 0 pulse(0 {vdd} 0.5u 5n 5n 495n 1u)
rclk clk_source clk 1k
vrst rst_source 0 pwl(0 {vdd} 0.1u {vdd} 0.105u 0 1.2u 0 1.205u {vdd})
rrst rst_source rst_n 1k
ven en_source 0 pwl(0 0 5u 0 5.005u {vdd})
ren en_source en 1k
vkeep keep_source 0 0
rkeep keep_source keep 1k

* REGULATOR, NO LOAD
xdut vin 0 vout vref ibias clk rst_n en keep done pg lipreg
xcload vout 0 sky130_fd_pr__cap_mim_m3_1 W=49.85 L=49.85 MF=100 m=100

.control
save i(vin) v(vout) v(done)
tran 20n 60u 0 100n
meas tran done_at when v(done)=0.9 rise=1
meas tran supply_current avg i(vin) from=52u to=60u
meas tran ripple pp v(vout) from=52u to=60u
* done_at is used again here, so a run whose calibration never ends is void.
let done_us = 1e6 * done_at
let iq_ua = -1e6 * supply_current
let vout_ripple_mv = 1000 * ripple
print done_us iq_ua vout_ripple_mv
.endc
.end
