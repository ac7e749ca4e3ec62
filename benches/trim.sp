lipreg trim: error before trim (keep high), after calibration, and after a re-enable at light load, in one run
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
* The first enable has keep high and closes the loop at the reset code 16.
* The second, 3 us after a disable at iload, calibrates. The third follows a
* 1 us disable at 50 uA, while VOUT is still up, and calibrates again.
vclk clk_source 0 pulse(0 {vdd} 0.5u 5n 5n 495n 1u)
rclk clk_source clk 1k
vrst rst_source 0 pwl(0 {vdd} 0.1u {vdd} 0.105u 0 1.2u 0 1.205u {vdd})
rrst rst_source rst_n 1k
ven en_source 0 pwl(0 0 2u 0 2.005u {vdd} 30u {vdd} 30.005u 0 33u 0 33.005u {vdd}
+ 87u {vdd} 87.005u 0 88u 0 88.005u {vdd})
ren en_source en 1k
vkeep keep_source 0 pwl(0 {vdd} 31u {vdd} 31.005u 0)
rkeep keep_source keep 1k

* REGULATOR AND LOAD
* The load is a conductance that draws iload at 1.2 V, so it draws nothing
* while the output is down. It steps to 50 uA and back with 1 us edges.
xdut vin 0 vout vref ibias clk rst_n en keep done lipreg
xcload vout 0 sky130_fd_pr__cap_mim_m3_1 W=49.85 L=49.85 MF=100 m=100
vconductance conductance 0 pwl(0 {iload/1.2} 84u {iload/1.2} 85u {50u/1.2} 121u {50u/1.2}
+ 122u {iload/1.2})
bload vout 0 i = v(vout) * v(conductance)

.control
* RM is read by its name in the extracted core, where the leaf's net rm of
* xcm becomes xcm_rm.
save v(vout) v(done) v(vin) i(vin) v(xdut.t4) v(xdut.t3) v(xdut.t2) v(xdut.t1) v(xdut.t0)
+ v(xdut.xcore.xcm_rm)
tran 20n 140u

* EVENTS
* Each done edge must fall before its window, or the run is void.
meas tran done_keep when v(done)=0.9 rise=1 to=24u
meas tran done_cal when v(done)=0.9 rise=2 to=77u
meas tran done_reenable when v(done)=0.9 rise=3 to=132u

* OUTPUT IN EACH STATE, AT ILOAD
meas tran vout_pre avg v(vout) from=24u to=29.5u
meas tran vout_post avg v(vout) from=77u to=83.5u
meas tran vout_reenable avg v(vout) from=132u to=139.5u
meas tran supply_current avg i(vin) from=77u to=83.5u

* RM WHILE THE RE-ENABLE SEARCHES
meas tran rm_low min v(xdut.xcore.xcm_rm) from=91.5u to=119u
meas tran rm_high max v(xdut.xcore.xcm_rm) from=91.5u to=119u

* CODES
let half = 0.8
meas tran cal4 find v(xdut.t4) at=83u
meas tran cal3 find v(xdut.t3) at=83u
meas tran cal2 find v(xdut.t2) at=83u
meas tran cal1 find v(xdut.t1) at=83u
meas tran cal0 find v(xdut.t0) at=83u
meas tran re4 find v(xdut.t4) at=139u
meas tran re3 find v(xdut.t3) at=139u
meas tran re2 find v(xdut.t2) at=139u
meas tran re1 find v(xdut.t1) at=139u
meas tran re0 find v(xdut.t0) at=139u
let code = 16 * (cal4 gt half) + 8 * (cal3 gt half) + 4 * (cal2 gt half) + 2 * (cal1 gt half) + (cal0 gt half)
let code_reenable = 16 * (re4 gt half) + 8 * (re3 gt half) + 4 * (re2 gt half) + 2 * (re1 gt half) + (re0 gt half)

* STEP OF THIS CORNER
* The extracted core's devices are renumbered, so gm1 and the unit current
* cannot be probed here. The step is the trim_span bench's step_mv on the
* extracted core at the corner of the same supply (tt 2.81, ss_cold 2.66,
* ff_hot 3.08 mV); the crossing corners take the value of their supply.
meas tran supply find v(vin) at=29u
let step_mv = 2.81
if supply < 1.7
  let step_mv = 2.66
end
if supply > 1.9
  let step_mv = 3.08
end

* FIGURES
let vout_err_pre_mv = 1000 * (vout_pre - 1.2)
let vout_err_mv = 1000 * (vout_post - 1.2)
let vout_err_reenable_mv = 1000 * (vout_reenable - 1.2)
let code_implied = 16 - vout_err_pre_mv / step_mv
let code_offset = code - code_implied
let rm_low_v = rm_low
let rm_high_v = rm_high
let supply_ua = -1e6 * supply_current
let done_keep_us = 1e6 * done_keep
let done_cal_us = 1e6 * done_cal
let done_reenable_us = 1e6 * done_reenable
print code code_reenable code_implied code_offset step_mv vout_err_pre_mv vout_err_mv vout_err_reenable_mv
print rm_low_v rm_high_v supply_ua done_keep_us done_cal_us done_reenable_us
.endc
.end
