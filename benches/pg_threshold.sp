lipreg_pg trip levels, hysteresis, supply current and fall delay
.param vdd=1.8
.param vref=0.6

* DEVICE AND LOAD
xdut vin vss vref pgtap nb bias_en pgcmp lipreg_pg
xgate pgcmp vin vss vss vin vin pg sky130_fd_sc_hd__and2_1

* SUPPLY, REFERENCE AND BIAS
vsup vin 0 {vdd}
vgnd vss 0 0
ven bias_en 0 {vdd}
vvref vref 0 {vref}
ibias 0 nb 1u
xbias nb nb vss vss sky130_fd_pr__nfet_01v8 w=2 l=4

* TAP
* The divider's 200 kOhm Thevenin resistance. The first run steps VOUT from
* 1.2 to 1.05 V at 20 us; the ramp of the second replaces the PWL.
vtap tap_source 0 pwl(0 0.646 20u 0.646 20.01u 0.565)
rtap tap_source pgtap 200k

.control
set num_threads=1

* STEP: SUPPLY CURRENT AND FALL DELAY
* 4000 steps
let stop = 40u
let step = stop/4000
set stop = "$&stop"
set step = "$&step"
tran $step $stop 0 $step
let half = v(vin)[0]/2
set half = "$&half"
meas tran held find v(pgcmp) at=19u
meas tran supply avg i(vsup) from=5u to=19u
meas tran step_fall when v(pgcmp)=$half fall=1 from=20u
let failures = 0
if held < $half
  let failures = failures + 1
end
set failures = "$&failures"
let supply_ua = -supply*1e6
let delay_us = (step_fall - 20u)*1e6
set supply_ua = "$&supply_ua"
set delay_us = "$&delay_us"

* RAMP: TRIP LEVELS
* 0.575 V for 20 us, up to 0.615 V and down to 0.570 V at 20 mV/ms. The
* comparator's delay on this ramp raises the rising trip by 0.19 mV against
* a ramp of 4 mV/ms (ff_hot, no mismatch).
alter @vtap[pwl] = [ 0 0.575 20u 0.575 2.02m 0.615 4.27m 0.570 ]
* 8000 steps
let stop = 4.27m
let step = stop/8000
set stop = "$&stop"
set step = "$&step"
tran $step $stop 0 $step
meas tran rise_time when v(pgcmp)=$half rise=1
meas tran last_rise when v(pgcmp)=$half rise=last
meas tran fall_time when v(pgcmp)=$half fall=1
meas tran last_fall when v(pgcmp)=$half fall=last
* Read the source at the crossings: the switching kicks the tap itself by a
* few mV through the 200 kOhm.
meas tran rise_level find v(tap_source) at=rise_time
meas tran fall_level find v(tap_source) at=fall_time
let failures = $failures
* one edge each way, or the comparator chattered at its trip
if last_rise > rise_time
  let failures = failures + 1
end
if last_fall > fall_time
  let failures = failures + 1
end
let offset_mv = (rise_level - v(vref)[0])*1e3
let hysteresis_mv = (rise_level - fall_level)*1e3
let supply_ua = $supply_ua
let delay_us = $delay_us
print failures
if failures = 0
  print offset_mv hysteresis_mv supply_ua delay_us
else
  echo "the comparator did not switch cleanly"
end
.endc
.end
