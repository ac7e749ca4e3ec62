* lipreg_latch decisions, delay, tap and idle current, offset
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include build/xschem/lipreg_latch.spice
.param vdd=1.8
.temp 27

* DEVICE AND LOAD
xdut vin vss inp strobe cal cmp lipreg_latch
xload cmp vss vss logic logic load_out sky130_fd_sc_hd__buf_2
cload cmp vss 20f

* SUPPLY AND CONTROLS
vsup vin 0 {vdd}
vlogic logic 0 {vdd}
vgnd vss 0 0
vcal cal_source 0 pwl(0 {vdd} 8.7u {vdd} 8.705u 0)
rcal cal_source cal 1k
vstrobe strobe_source 0 pulse(0 {vdd} 1u 5n 5n 495n 1u)
rstrobe strobe_source strobe 1k

* INPUT
* INP is the tap level plus a 2 mV step that changes sign between strobes, plus
* a priming step for the first strobe of the offset search.
vlevel level 0 0
vstep step level pulse(-2m 2m 0.75u 1n 1n 999n 2u)
vprime inp_source step pulse(0 0 1.5u 1n 1n 10u 20u)
rinp inp_source inp 100k

* The operating point would leave the SR latch metastable.
.nodeset v(xdut.q)=0 v(xdut.q_b)={vdd}

.control
set num_threads=1

* TAP LEVEL
op
let tap_v = v(xdut.tap)
let half = v(vin)/2
set tap = "$&tap_v"
set half = "$&half"
print tap_v

* DECISIONS AT 2 MV EACH WAY
* Steps are limited to 0.1 ns, because coarser steps can let the regeneration
* go the wrong way.
alter vlevel dc = $tap
tran 1n 12u 0 0.1n
meas tran tap_current avg i(vsup) from=1.6u to=1.95u
meas tran idle_current avg i(vsup) from=10.6u to=10.95u
let errors = 0
let delay = 0
let strobe = 1
while strobe <= 6
  let start = strobe*1u + 2.5n
  let check = start + 50n
  let edge = 0
  meas tran level find v(cmp) at=$&check
  meas tran edge when v(cmp)=$half cross=1 from=$&start
  if abs(level - 2*$half*(strobe % 2)) > $half
    let errors = errors + 1
  end
  if edge - start > delay
    let delay = edge - start
  end
  let strobe = strobe + 1
end
let tap_ua = -tap_current*1e6
let idle_na = -idle_current*1e9
let delay_ns = delay*1e9
print tap_ua idle_na delay_ns
set errors = "$&errors"

* INP AT THE RAILS
alter @vstep[pulse] = [ 0 0 0.75u 1n 1n 999n 2u ]
foreach rail 0 1
  alter vlevel dc = $rail*2*$half
  tran 1n 1.1u 0 0.1n
  meas tran level find v(cmp) at=1.05u
  let errors = $errors
  if abs(level - $rail*2*$half) > $half
    let errors = errors + 1
  end
  set errors = "$&errors"
  destroy all
end
echo "errors = $errors"

* OFFSET SEARCH
* Eight halvings of +-20 mV, each a strobe primed 50 mV above or below and then
* a strobe at the trial level. The two trip points give offset and hysteresis.
foreach prime 0.05 -0.05
  let low = -0.02
  let high = 0.02
  let step = 0
  while step < 8
    let trial = (low + high)/2
    set trial = "$&trial"
    set low = "$&low"
    set high = "$&high"
    set step = "$&step"
    destroy all
    alter vlevel dc = $tap + $trial
    alter @vprime[pulse] = [ $prime 0 1.5u 1n 1n 10u 20u ]
    tran 1n 2.1u 0 0.1n
    meas tran level find v(cmp) at=2.05u
    let low = $low
    let high = $high
    if level > $half
      let high = $trial
    else
      let low = $trial
    end
    let step = $step + 1
  end
  let trip = (low + high)/2*1e3
  if $prime > 0
    set trip_high = "$&trip"
  else
    set trip_low = "$&trip"
  end
end
let offset_mv = ($trip_high + $trip_low)/2
let hysteresis_mv = $trip_low - $trip_high
print offset_mv hysteresis_mv
.endc
.end
