lipreg wake: search, power-downs with the clock stopped, and wakes at the kept code
.include ../spice/lipreg.spice
.include ../spice/lipreg_erramp.spice
.param vdd=1.8 iload=50u

* SUPPLIES AND REFERENCES
vin vin_source 0 {vdd}
rin vin_source vin 0.5
vref vref_source 0 0.6
rref vref_source vref 200k
vbias_supply bias_supply 0 {vdd}
ibias bias_supply ibias 1u

* CLOCK AND CONTROL
* The first enable searches with keep low. The clock stops low at 47 us and en
* falls after it, so power-down must act without a clock. keep rises while the
* clock is stopped. The second enable wakes, and en falls 3 us after done,
* while the feedforward reset timer still runs, again with the clock stopped.
* The third enable wakes after 42 us of power-down.
vclk_first clk_first 0 pulse(0 {vdd} 0.5u 5n 5n 495n 1u 47)
vclk_second clk_second clk_first pulse(0 {vdd} 50.5u 5n 5n 495n 1u 15)
vclk_third clk_source clk_second pulse(0 {vdd} 106.5u 5n 5n 495n 1u)
rclk clk_source clk 1k
vrst rst_source 0 pwl(0 {vdd} 0.1u {vdd} 0.105u 0 1.2u 0 1.205u {vdd})
rrst rst_source rst_n 1k
ven en_source 0 pwl(0 0 2u 0 2.005u {vdd} 47.5u {vdd} 47.505u 0 51.2u 0 51.205u {vdd}
+ 65.5u {vdd} 65.505u 0 107.2u 0 107.205u {vdd})
ren en_source en 1k
vkeep keep_source 0 pwl(0 0 49u 0 49.005u {vdd})
rkeep keep_source keep 1k

* REGULATOR AND LOAD
* The load is a resistor that draws iload at 1.2 V, and it discharges the
* output through the power-down.
xdut vin 0 vout vref ibias clk rst_n en keep done pg lipreg
xcload vout 0 sky130_fd_pr__cap_mim_m3_1 W=49.85 L=49.85 MF=100 m=100
rload vout 0 {1.2/iload}

* INPUT OFFSET
* A kit resistor from the first stage's mirror node ND to VSS stands for an
* input offset of about 10 mV, so the search ends far from mid-scale, which is
* also the code after reset. No port of the core can do this, because both
* pair inputs sit on VREF while CAL is high. The resistor reaches ND by its
* hierarchical name, and it draws nothing in power-down, where ND is at VSS.
xoffset xdut.xanalog.xcore.nd 0 0 sky130_fd_pr__res_high_po W=0.35 L=1600

.control
save v(vin) v(en) v(done) v(vout) v(pg) i(vin) v(xdut.bias_en) v(xdut.t4) v(xdut.t3) v(xdut.t2) v(xdut.t1) v(xdut.t0)
+ v(xdut.xanalog.xcore.xff_h) v(xdut.xanalog.xcore.xff_hold)

* The step is capped at 100 ns, not the 20 ns of the print step. The clock's
* edges set the step while it runs, and with the clock stopped the cap alone
* would set it, at five times the cost.
tran 20n 133u 0 100n

* EVENTS
* Each must be found, or the run is void. bias_en must fall without a clock.
meas tran done_search when v(done)=0.9 rise=1 to=47u
meas tran hold_search when v(xdut.xanalog.xcore.xff_hold)=0.9 fall=1 from=34u to=47u
meas tran en_off when v(en)=0.9 fall=1
meas tran bias_off when v(xdut.bias_en)=0.9 fall=1 from=47u to=50u
meas tran done_off when v(done)=0.9 fall=1 from=47u to=50u
meas tran done_first_wake when v(done)=0.9 rise=1 from=51u to=65.5u
meas tran en_early_off when v(en)=0.9 fall=2
meas tran en_wake when v(en)=0.9 rise=3
meas tran done_wake when v(done)=0.9 rise=1 from=107u

* FEEDFORWARD RESET TIMER
* HOLD must fall after en falls the second time, so the power-down starts
* while the timer runs, and H must then be pulled low.
meas tran hold_early_off when v(xdut.xanalog.xcore.xff_hold)=0.9 fall=1 from=65.5u to=70u
meas tran timer_entry find v(xdut.xanalog.xcore.xff_h) at=65.4u
meas tran timer_asleep max v(xdut.xanalog.xcore.xff_h) from=66.5u to=106u

* POWER-DOWN
meas tran pd_current avg i(vin) from=96u to=106u
meas tran pd_vout max v(vout) from=96u to=106u
meas tran pd_pg max v(pg) from=96u to=106u

* OUTPUT AFTER THE SEARCH AND AFTER THE LAST WAKE
meas tran vout_search avg v(vout) from=45u to=47u
meas tran vout_wake avg v(vout) from=131u to=133u
meas tran pg_wake avg v(pg) from=131u to=133u

* CODES
let half = 0.8
meas tran before4 find v(xdut.t4) at=47u
meas tran before3 find v(xdut.t3) at=47u
meas tran before2 find v(xdut.t2) at=47u
meas tran before1 find v(xdut.t1) at=47u
meas tran before0 find v(xdut.t0) at=47u
meas tran first4 find v(xdut.t4) at=65u
meas tran first3 find v(xdut.t3) at=65u
meas tran first2 find v(xdut.t2) at=65u
meas tran first1 find v(xdut.t1) at=65u
meas tran first0 find v(xdut.t0) at=65u
meas tran asleep4 find v(xdut.t4) at=106u
meas tran asleep3 find v(xdut.t3) at=106u
meas tran asleep2 find v(xdut.t2) at=106u
meas tran asleep1 find v(xdut.t1) at=106u
meas tran asleep0 find v(xdut.t0) at=106u
meas tran after4 find v(xdut.t4) at=132.5u
meas tran after3 find v(xdut.t3) at=132.5u
meas tran after2 find v(xdut.t2) at=132.5u
meas tran after1 find v(xdut.t1) at=132.5u
meas tran after0 find v(xdut.t0) at=132.5u
let code_searched = 16 * (before4 gt half) + 8 * (before3 gt half) + 4 * (before2 gt half) + 2 * (before1 gt half) + (before0 gt half)
let code_first_wake = 16 * (first4 gt half) + 8 * (first3 gt half) + 4 * (first2 gt half) + 2 * (first1 gt half) + (first0 gt half)
let code_asleep = 16 * (asleep4 gt half) + 8 * (asleep3 gt half) + 4 * (asleep2 gt half) + 2 * (asleep1 gt half) + (asleep0 gt half)
let code_after = 16 * (after4 gt half) + 8 * (after3 gt half) + 4 * (after2 gt half) + 2 * (after1 gt half) + (after0 gt half)

* FIGURES
let code_distance = abs(code_searched - 16)
let code_change = abs(code_first_wake - code_searched) + abs(code_asleep - code_searched) + abs(code_after - code_searched)
let pd_supply_na = -1e9 * pd_current
let pd_vout_mv = 1000 * pd_vout
meas tran vin_level avg v(vin) from=131u to=133u
let pd_pg_ratio = pd_pg / vin_level
let pg_wake_ratio = pg_wake / vin_level
let bias_off_ns = 1e9 * (bias_off - en_off)
let done_off_ns = 1e9 * (done_off - en_off)
let hold_us = 1e6 * (hold_search - done_search)
let early_off_us = 1e6 * (en_early_off - done_first_wake)
let hold_off_ns = 1e9 * (hold_early_off - en_early_off)
let timer_entry_v = timer_entry
let timer_asleep_mv = 1000 * timer_asleep
let done_search_us = 1e6 * done_search
let done_wake_us = 1e6 * (done_wake - en_wake)
let vout_search_v = vout_search
let vout_wake_v = vout_wake
let wake_shift_mv = 1000 * (vout_wake - vout_search)
print code_searched code_distance code_first_wake code_asleep code_after code_change
print pd_supply_na pd_vout_mv bias_off_ns done_off_ns
print pd_pg_ratio pg_wake_ratio
print hold_us early_off_us hold_off_ns timer_entry_v timer_asleep_mv
print done_search_us done_wake_us vout_search_v vout_wake_v wake_shift_mv
set wr_singlescale
set wr_vecnames
wrdata wake.txt v(vin) v(en) v(done) v(vout) v(pg)
.endc
.end
