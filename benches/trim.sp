lipreg trim: error after calibration, after a re-enable at light load, and at mid-scale, in one run
.include ../spice/lipreg.spice
.include ../spice/lipreg_erramp.spice
.param vdd=1.8 iload=1m rref_ohm=200k

* SUPPLIES AND REFERENCES
vin vin_source 0 {vdd}
rin vin_source vin 0.5
* VREF comes through the largest source impedance that the datasheet allows,
* as from a tap of a reference's resistor string.
vref vref_source 0 0.6
rref vref_source vref {rref_ohm}
vbias_supply bias_supply 0 {vdd}
ibias bias_supply ibias 1u

* CLOCK AND CONTROL
* The first enable calibrates. The second follows a 1 us disable at 50 uA,
* while VOUT is still up, and calibrates again. The third has keep high, so
* it closes the loop without a search, while the test multiplexers hold the
* trim lines at mid-scale.
vclk clk_source 0 pulse(0 {vdd} 0.5u 5n 5n 495n 1u)
rclk clk_source clk 1k
vrst rst_source 0 pwl(0 {vdd} 0.1u {vdd} 0.105u 0 1.2u 0 1.205u {vdd})
rrst rst_source rst_n 1k
ven en_source 0 pwl(0 0 2u 0 2.005u {vdd} 55u {vdd} 55.005u 0 56u 0 56.005u {vdd}
+ 106u {vdd} 106.005u 0 109u 0 109.005u {vdd})
ren en_source en 1k
vkeep keep_source 0 pwl(0 0 106u 0 106.005u {vdd})
rkeep keep_source keep 1k
vselect select_source 0 pwl(0 0 107u 0 107.005u {vdd})
rselect select_source select 1k

* REGULATOR
* This is the lipreg top with the trim lines taken through the test
* multiplexers below. The product has no such path.
xcontrol clk rst_n en keep cmp trim4 trim3 trim2 trim1 trim0 cal_raw bias_en_raw strobe_en_raw done_raw
+ lipreg_controller
xdrive vin 0 clk mux4 mux3 mux2 mux1 mux0 cal_raw bias_en_raw strobe_en_raw done_raw
+ t4 t3 t2 t1 t0 cal bias_en strobe done lipreg_drivers
xanalog vin 0 vout vref ibias t4 t3 t2 t1 t0 cal bias_en strobe cmp pgcmp lipreg_analog

* LOAD
* The load is a conductance that draws iload at 1.2 V, so it draws nothing
* while the output is down. It steps to 50 uA and back with 1 us edges.
xcload vout 0 sky130_fd_pr__cap_mim_m3_1 W=49.85 L=49.85 MF=100 m=100
vconductance conductance 0 pwl(0 {iload/1.2} 53u {iload/1.2} 54u {50u/1.2} 90u {50u/1.2}
+ 91u {iload/1.2})
bload vout 0 i = v(vout) * v(conductance)

* TEST MULTIPLEXERS
* Kit cells between the controller and the trim buffers select mid-scale
* while select is high. They come after the regulator and the load, so the
* mismatch draws of the regulator's devices are those of the other benches.
xtie 0 0 vin vin high low sky130_fd_sc_hd__conb_1
xmux4 trim4 high select 0 0 vin vin mux4 sky130_fd_sc_hd__mux2_1
xmux3 trim3 low select 0 0 vin vin mux3 sky130_fd_sc_hd__mux2_1
xmux2 trim2 low select 0 0 vin vin mux2 sky130_fd_sc_hd__mux2_1
xmux1 trim1 low select 0 0 vin vin mux1 sky130_fd_sc_hd__mux2_1
xmux0 trim0 low select 0 0 vin vin mux0 sky130_fd_sc_hd__mux2_1

.control
* RM is read by its name in the extracted core, where the leaf's net rm of
* xcm becomes xcm_rm.
save v(vout) v(done) v(vin) i(vin) v(t4) v(t3) v(t2) v(t1) v(t0) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0)
+ v(xanalog.xcore.xcm_rm)
tran 20n 140u 0 100n

* EVENTS
* Each done edge must fall before its window, or the run is void.
meas tran done_cal when v(done)=0.9 rise=1 to=44u
meas tran done_reenable when v(done)=0.9 rise=2 to=98u
meas tran done_pre when v(done)=0.9 rise=3 to=130u

* OUTPUT IN EACH STATE, AT ILOAD
meas tran vout_post avg v(vout) from=46u to=52.5u
meas tran vout_reenable avg v(vout) from=99u to=105.5u
meas tran vout_pre avg v(vout) from=132u to=139.5u
meas tran supply_current avg i(vin) from=46u to=52.5u

* RM WHILE THE RE-ENABLE SEARCHES
* CAL rises at 58.5 us with RM where the disable left it, and the search
* proper starts after the nine settle cycles, at 67.5 us.
meas tran rm_low min v(xanalog.xcore.xcm_rm) from=59.5u to=87u
meas tran rm_high max v(xanalog.xcore.xcm_rm) from=59.5u to=87u
meas tran rm_search_low min v(xanalog.xcore.xcm_rm) from=68u to=87u
meas tran rm_search_high max v(xanalog.xcore.xcm_rm) from=68u to=87u

* CODES
* The mid-scale phase is read on the trim lines, the searches on the
* controller's own outputs, which the multiplexers pass after 51 us.
let half = 0.8
meas tran mid4 find v(t4) at=139u
meas tran mid3 find v(t3) at=139u
meas tran mid2 find v(t2) at=139u
meas tran mid1 find v(t1) at=139u
meas tran mid0 find v(t0) at=139u
meas tran cal4 find v(t4) at=52u
meas tran cal3 find v(t3) at=52u
meas tran cal2 find v(t2) at=52u
meas tran cal1 find v(t1) at=52u
meas tran cal0 find v(t0) at=52u
meas tran out4 find v(trim4) at=52u
meas tran out3 find v(trim3) at=52u
meas tran out2 find v(trim2) at=52u
meas tran out1 find v(trim1) at=52u
meas tran out0 find v(trim0) at=52u
meas tran re4 find v(t4) at=105u
meas tran re3 find v(t3) at=105u
meas tran re2 find v(t2) at=105u
meas tran re1 find v(t1) at=105u
meas tran re0 find v(t0) at=105u
let code_pre = 16 * (mid4 gt half) + 8 * (mid3 gt half) + 4 * (mid2 gt half) + 2 * (mid1 gt half) + (mid0 gt half)
let code = 16 * (cal4 gt half) + 8 * (cal3 gt half) + 4 * (cal2 gt half) + 2 * (cal1 gt half) + (cal0 gt half)
let code_controller = 16 * (out4 gt half) + 8 * (out3 gt half) + 4 * (out2 gt half) + 2 * (out1 gt half) + (out0 gt half)
let code_reenable = 16 * (re4 gt half) + 8 * (re3 gt half) + 4 * (re2 gt half) + 2 * (re1 gt half) + (re0 gt half)
let code_first = code
let code_second = code_reenable
let code_difference = code_second - code_first

* STEP OF THIS CORNER
* The extracted core's devices are renumbered, so gm1 and the unit current
* cannot be probed here. The step is the trim_span bench's step_mv on the
* extracted core at the corner of the same supply (tt 2.81, ss_cold 2.66,
* ff_hot 3.08 mV); the crossing corners take the value of their supply.
meas tran supply find v(vin) at=52u
let step_mv = 2.81
if supply < 1.7
  let step_mv = 2.66
end
if supply > 1.9
  let step_mv = 3.08
end

* PATH CHECKS
* The trim lines must carry code 16 in the mid-scale phase and the controller's
* code after the first calibration. A deck error voids the run otherwise.
if code_pre <> 16
  echo Error: trim lines at code $&code_pre during the mid-scale phase
end
if code <> code_controller
  echo Error: trim lines at code $&code, the controller at $&code_controller
end

* FIGURES
let vout_err_pre_mv = 1000 * (vout_pre - 1.2)
let vout_err_mv = 1000 * (vout_post - 1.2)
let vout_err_reenable_mv = 1000 * (vout_reenable - 1.2)
let code_implied = 16 - vout_err_pre_mv / step_mv
let code_offset = code - code_implied
let rm_low_v = rm_low
let rm_high_v = rm_high
let rm_search_low_v = rm_search_low
let rm_search_high_v = rm_search_high
let supply_ua = -1e6 * supply_current
let done_pre_us = 1e6 * done_pre
let done_cal_us = 1e6 * done_cal
let done_reenable_us = 1e6 * done_reenable
print code code_reenable code_first code_second code_difference code_pre code_implied code_offset step_mv vout_err_pre_mv vout_err_mv vout_err_reenable_mv
print rm_low_v rm_high_v rm_search_low_v rm_search_high_v supply_ua done_pre_us done_cal_us done_reenable_us
.endc
.end
