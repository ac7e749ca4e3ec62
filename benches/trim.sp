lipreg trim: error before trim (keep high) and after calibration, in one run
.include ../spice/lipreg.spice
.include ../spice/lipreg_erramp.spice
.param vdd=1.8 iload=1m

* SUPPLIES AND REFERENCES
vin vin_source 0 {vdd}
rin vin_source vin 0.5
vref vref_source 0 0.6
rref vref_source vref 1k
vbias_supply bias_supply 0 {vdd}
ibias bias_supply ibias 1u

* CLOCK AND CONTROL
vclk clk_source 0 pulse(0 {vdd} 0.5u 5n 5n 495n 1u)
rclk clk_source clk 1k
vrst rst_source 0 pwl(0 {vdd} 0.1u {vdd} 0.105u 0 1.2u 0 1.205u {vdd})
rrst rst_source rst_n 1k
ven en_source 0 pwl(0 0 5u 0 5.005u {vdd} 45u {vdd} 45.005u 0 50u 0 50.005u {vdd})
ren en_source en 1k
vkeep keep_source 0 pwl(0 {vdd} 47u {vdd} 47.005u 0)
rkeep keep_source keep 1k

* REGULATOR AND LOAD
* The first enable has keep high and closes the loop at the reset code 16.
* The second, after a disable, calibrates.
xdut vin 0 vout vref ibias clk rst_n en keep done lipreg
xcload vout 0 sky130_fd_pr__cap_mim_m3_1 W=49.85 L=49.85 MF=100 m=100
rload vout 0 {1.2/iload}

.control
save v(vout) v(done) i(vin) v(xdut.t4) v(xdut.t3) v(xdut.t2) v(xdut.t1) v(xdut.t0)
tran 20n 125u
meas tran done_keep when v(done)=0.9 rise=1
meas tran done_cal when v(done)=0.9 rise=2
meas tran vout_pre avg v(vout) from=38u to=44u
meas tran vout_post avg v(vout) from=118u to=124u
meas tran supply_current avg i(vin) from=118u to=124u
meas tran bit4 find v(xdut.t4) at=124u
meas tran bit3 find v(xdut.t3) at=124u
meas tran bit2 find v(xdut.t2) at=124u
meas tran bit1 find v(xdut.t1) at=124u
meas tran bit0 find v(xdut.t0) at=124u
* VOUT change for one code at tt, from the trim_span bench
let step_mv = 2.78
let half = 0.8
let code = 16 * (bit4 gt half) + 8 * (bit3 gt half) + 4 * (bit2 gt half) + 2 * (bit1 gt half) + (bit0 gt half)
let vout_err_pre_mv = 1000 * (vout_pre - 1.2)
let vout_err_mv = 1000 * (vout_post - 1.2)
let code_implied = 16 - vout_err_pre_mv / step_mv
let supply_ua = -1e6 * supply_current
* Both done times are used again here, so a run whose enables never close is void.
let done_keep_us = 1e6 * done_keep
let done_cal_us = 1e6 * done_cal
print code code_implied vout_err_pre_mv vout_err_mv supply_ua done_keep_us done_cal_us
.endc
.end
