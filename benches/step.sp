lipreg step: load step 50 uA to 1 mA and back in 5 us, then a 10 uA kick
.include ../spice/lipreg_erramp.spice
.param vdd=1.8

vin vin_source 0 {vdd}
rin vin_source vin 0.5
vref vref_source 0 0.6
rref vref_source vref 1k
.include closed_loop.spice
iload vout 0 pwl(0 50u 40u 50u 45u 1m 85u 1m 90u 50u 130u 50u 130.1u 60u 170u 60u 175u 50u
+ 200u 50u 201u 2m 250u 2m 251u 50u)

.control
save v(vin) v(vout) v(pg)
tran 10n 300u
meas tran vout_light avg v(vout) from=35u to=40u
meas tran vout_low min v(vout) from=40u to=85u
meas tran vout_high max v(vout) from=85u to=130u
let undershoot_mv = 1000 * (vout_light - vout_low)
let overshoot_mv = 1000 * (vout_high - vout_light)
print undershoot_mv overshoot_mv

* FULL LOAD IN 1 US
meas tran vout_rest avg v(vout) from=195u to=200u
meas tran vout_dip min v(vout) from=200u to=250u
meas tran vout_peak max v(vout) from=250u to=300u
let fast_undershoot_mv = 1000 * (vout_rest - vout_dip)
let fast_overshoot_mv = 1000 * (vout_peak - vout_rest)
print fast_undershoot_mv fast_overshoot_mv

* POWER GOOD
* Every fall of PG through 0.9 V is counted, and PG must start high.
meas tran pg_start find v(pg) at=1u
let pg_high = v(pg) gt 0.9
let points = length(pg_high)
let pg_falls = pg_high[0,points-2] - pg_high[1,points-1]
meas tran vin_level find v(vin) at=1u
let pg_start_ratio = pg_start / vin_level
let pg_drops = mean(pg_falls gt 0.5) * (points - 1)
print pg_start_ratio pg_drops
set wr_singlescale
set wr_vecnames
wrdata step.txt v(vout)
.endc
.end
