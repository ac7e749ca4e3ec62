lipreg_latch input-referred offset, INP's trip level less VIN/2
.param vdd=1.8

* DEVICE AND LOAD
xdut vin vss inp strobe cal cmp lipreg_latch
xload cmp vss vss logic logic load_out sky130_fd_sc_hd__buf_2
cload cmp vss 20f

* SUPPLY AND CONTROLS
vsup vin 0 {vdd}
vlogic logic 0 {vdd}
vgnd vss 0 0
vcal cal_source 0 pwl(0 0 0.1u 0 0.105u {vdd})
rcal cal_source cal 1k
vstrobe strobe_source 0 pulse(0 {vdd} 0.5u 5n 5n 245n 0.5u)
rstrobe strobe_source strobe 1k

* INPUT
* INP is the trial level plus a priming step for the first strobe, through
* the second stage's output resistance.
vlevel level 0 0
vprime inp_source level pulse(0 0 0.75u 1n 1n 10u 20u)
rinp inp_source inp 100k

* The operating point would leave the SR latch metastable.
.nodeset v(xdut.q)=0 v(xdut.q_b)={vdd}

.control
set num_threads=1
op
let half = v(vin)/2
set half = "$&half"

* OFFSET SEARCH
* Six halvings of +-32 mV about VIN/2, down to 1 mV, each trial a strobe
* primed 100 mV above or below it and then a strobe at the trial level. The two trip points
* give offset and hysteresis. Steps are limited to 1 ns: on samples 5 at tt,
* 2 at ss_cold and 7 at ff_hot of the latch's sign-off run, limits of 0.1,
* 0.5 and 1 ns found the same trip points to the last halving, and 1 ns takes
* a sixth of the time of 0.1 ns.
let failures = 0
foreach prime 0.1 -0.1
  let low = -0.032
  let high = 0.032
  let step = 0
  while step < 6
    let trial = (low + high)/2
    set trial = "$&trial"
    set low = "$&low"
    set high = "$&high"
    set step = "$&step"
    set failures = "$&failures"
    destroy all
    alter vlevel dc = $half + $trial
    alter @vprime[pulse] = [ $prime 0 0.75u 1n 1n 10u 20u ]
    tran 1n 1.1u 0 1n
    let primed = $half
    let level = $half
    meas tran primed find v(cmp) at=0.55u
    meas tran level find v(cmp) at=1.05u
    let low = $low
    let high = $high
    let failures = $failures
    * a decision that is missing or not at a rail voids the search
    if abs(level - $half) < 0.8*$half
      let failures = failures + 1
    end
    if abs(primed - $half) < 0.8*$half
      let failures = failures + 1
    end
    if $prime > 0
      if primed < $half
        let failures = failures + 1
      end
    else
      if primed > $half
        let failures = failures + 1
      end
    end
    if level > $half
      let high = $trial
    else
      let low = $trial
    end
    let step = $step + 1
  end
  * a trip point at the end of the range lies outside it
  if (low < -0.0315) or (high > 0.0315)
    let failures = failures + 1
  end
  let trip = (low + high)/2*1e3
  if $prime > 0
    set trip_high = "$&trip"
  else
    set trip_low = "$&trip"
  end
  set failures = "$&failures"
end
let failures = $failures
let offset_mv = ($trip_high + $trip_low)/2
let hysteresis_mv = $trip_low - $trip_high
print failures
if failures = 0
  print offset_mv hysteresis_mv
else
  echo "the offset search failed"
end
.endc
.end
