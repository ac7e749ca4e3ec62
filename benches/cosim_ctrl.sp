lipreg_ctrl in d_cosim against a comparator with a fixed offset code

.param vdd=1.8
.param offset_code=9.5

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* SUPPLY AND STIMULI

vsupply vdd 0 {vdd}

vclock clk_source 0 pulse(0 {vdd} 0.5u 5n 5n 495n 1u)
rclock clk_source clk 1k
cclock clk 0 100f

* The reset starts high so that the controller sees a falling edge, and it
* spans a clock edge. An input that is low from time zero gives no event.
vreset rst_n_source 0 pwl(0 {vdd} 100n {vdd} 105n 0 1.2u 0 1.205u {vdd})
rreset rst_n_source rst_n 1k
creset rst_n 0 100f

venable en_source 0 pwl(0 0 2u 0 2.005u {vdd} 34u {vdd} 34.005u 0 37u 0 37.005u {vdd})
renable en_source en 1k
cenable en 0 100f

vkeep keep_source 0 pwl(0 0 34u 0 34.005u {vdd})
rkeep keep_source keep 1k
ckeep keep 0 100f

* COMPARATOR STAND-IN

* The decision moves only between trial codes, so an offset of half a step
* past an integer code gives a search that must end at that integer.
bcompare cmp_source 0 v = {vdd} * (v(trim_code) < offset_code)
rcompare cmp_source cmp 1k
ccompare cmp 0 50f

btrim_code trim_code 0 v = (16*v(trim4) + 8*v(trim3) + 4*v(trim2) + 2*v(trim1) + v(trim0)) / {vdd}

* CONTROLLER

abridge_in [clk rst_n en keep cmp] [d_clk d_rst_n d_en d_keep d_cmp] bridge_in
.model bridge_in adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=2n fall_delay=2n)

* Port vectors follow the module's declaration order, inputs then outputs,
* and trim is listed from bit 4 down to bit 0.
actrl [d_clk d_rst_n d_en d_keep d_cmp]
+ [d_trim4 d_trim3 d_trim2 d_trim1 d_trim0 d_cal d_bias_en d_strobe_en d_done] ctrl
.model ctrl d_cosim simulation="ivlng" sim_args=["build/rtl/lipreg_ctrl.vvp"]

abridge_out [d_trim4 d_trim3 d_trim2 d_trim1 d_trim0 d_cal d_bias_en d_strobe_en d_done]
+ [trim4_raw trim3_raw trim2_raw trim1_raw trim0_raw cal_raw bias_en_raw strobe_en_raw done_raw]
+ bridge_out
.model bridge_out dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=2n t_fall=2n)

* OUTPUT BUFFERS

xbuffer_trim4 trim4_raw 0 0 vdd vdd trim4 sky130_fd_sc_hd__buf_2
xbuffer_trim3 trim3_raw 0 0 vdd vdd trim3 sky130_fd_sc_hd__buf_2
xbuffer_trim2 trim2_raw 0 0 vdd vdd trim2 sky130_fd_sc_hd__buf_2
xbuffer_trim1 trim1_raw 0 0 vdd vdd trim1 sky130_fd_sc_hd__buf_2
xbuffer_trim0 trim0_raw 0 0 vdd vdd trim0 sky130_fd_sc_hd__buf_2
xbuffer_cal cal_raw 0 0 vdd vdd cal sky130_fd_sc_hd__buf_2
xbuffer_bias_en bias_en_raw 0 0 vdd vdd bias_en sky130_fd_sc_hd__buf_2
xbuffer_strobe_en strobe_en_raw 0 0 vdd vdd strobe_en sky130_fd_sc_hd__buf_2
xbuffer_done done_raw 0 0 vdd vdd done sky130_fd_sc_hd__buf_2

cload_trim4 trim4 0 20f
cload_trim3 trim3 0 20f
cload_trim2 trim2 0 20f
cload_trim1 trim1 0 20f
cload_trim0 trim0 0 20f
cload_cal cal 0 20f
cload_bias_en bias_en 0 20f
cload_done done 0 20f

* STROBE GATE

xstrobe clk strobe_en 0 0 vdd vdd strobe sky130_fd_sc_hd__and2b_1
cload_strobe strobe 0 20f

.control
set num_threads=1
save v(vdd) v(trim_code) v(cal) v(bias_en) v(done) v(strobe)
tran 5n 50u

let half = v(vdd)[0] / 2

* A failed measure keeps its old value, so every result starts at -1.
let t_done = -1
let t_done_keep = -1
let t_cal_fall = -1
let t_bias_rise = -1
let strobe_width = -1
let code_search = -1
let code_keep = -1
let strobe_keep = -1
let code_reset = -1
let strobe_area = -1
meas tran t_bias_rise when v(bias_en)=$&half rise=1
meas tran t_done when v(done)=$&half rise=1
meas tran t_cal_fall when v(cal)=$&half fall=1
meas tran t_done_keep when v(done)=$&half rise=2
meas tran strobe_width trig v(strobe) val=$&half rise=1 targ v(strobe) val=$&half fall=1

let t_search_read = t_done + 0.5u
let t_keep_read = t_done_keep + 0.5u
meas tran code_search find v(trim_code) at=$&t_search_read
meas tran code_keep find v(trim_code) at=$&t_keep_read
meas tran strobe_keep max v(strobe) from=37u to=$&t_keep_read
meas tran code_reset find v(trim_code) at=1.5u
meas tran strobe_area integ v(strobe) from=2u to=$&t_search_read

let enable_to_done_us = (t_done - 2u) / 1u
let done_us = t_done / 1u
let done_keep_us = t_done_keep / 1u
let final_code = floor(code_search + 0.5)
let held_code = floor(code_keep + 0.5)
let keep_same_code = (final_code eq held_code) * (t_done_keep gt 37u)
let strobe_width_ns = strobe_width / 1n
let strobe_in_keep_v = strobe_keep
let reset_code = floor(code_reset + 0.5)
let strobe_count = floor(strobe_area / (v(vdd)[0] * 0.5u) + 0.5)
let bias_en_us = t_bias_rise / 1u
let cal_fall_after_done_ns = (t_cal_fall - t_done) / 1n

echo "reset_code = $&reset_code"
echo "final_code = $&final_code"
echo "strobe_count = $&strobe_count"
echo "bias_en_us = $&bias_en_us"
echo "done_us = $&done_us"
echo "cal_fall_after_done_ns = $&cal_fall_after_done_ns"
echo "enable_to_done_us = $&enable_to_done_us"
echo "done_keep_us = $&done_keep_us"
echo "held_code = $&held_code"
echo "keep_same_code = $&keep_same_code"
echo "strobe_width_ns = $&strobe_width_ns"
echo "strobe_in_keep_v = $&strobe_in_keep_v"
.endc

.end
