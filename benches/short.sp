lipreg short: output current held by the loop with VOUT shorted to ground through 1 Ohm
.include ../spice/lipreg_erramp.spice
.param vdd=1.8 iload=1m

vin vin_source 0 {vdd}
rin vin_source vin 0.5
vref vref_source 0 0.6
rref vref_source vref 1k
.include closed_loop.spice

* LOAD AND SHORT
* The load is a resistor that draws iload at 1.2 V, and the meter takes every
* current that leaves VOUT for the load and the short. The switch closes 2 us
* in, and its on resistance is the 1 Ohm short.
vout_meter vout load 0
rload load 0 {1.2/iload}
vshort_control short_control 0 pwl(0 0 2u 0 2.1u 1)
sshort load 0 short_control 0 short_switch
.model short_switch sw(vt=0.5 vh=0.1 ron=1 roff=1g)

.control
save i(vout_meter) i(vin) v(vin) v(vout) v(pg)
tran 10n 20u
meas tran load_before avg i(vout_meter) from=1u to=2u
meas tran load_held avg i(vout_meter) from=12u to=20u
meas tran load_swing pp i(vout_meter) from=12u to=20u
meas tran supply_held avg i(vin) from=12u to=20u
meas tran vout_held avg v(vout) from=12u to=20u
meas tran pg_before find v(pg) at=2u
meas tran pg_fall when v(pg)=0.9 fall=1 td=2u
let before_ma = 1000 * load_before
let limit_ma = 1000 * load_held
let limit_swing_ma = 1000 * load_swing
let supply_ma = -1000 * supply_held
let vout_short_mv = 1000 * vout_held
meas tran vin_level find v(vin) at=2u
let pg_before_ratio = pg_before / vin_level
let pg_short_us = 1e6 * (pg_fall - 2u)
print before_ma limit_ma limit_swing_ma supply_ma vout_short_mv
print pg_before_ratio pg_short_us
.endc
.end
