lipreg pg: power-good thresholds, hysteresis and delay on the divider and comparator
.param vdd=1.8

* SUPPLIES, REFERENCE AND BIAS
vin vin 0 {vdd}
vpg_supply vin pg_supply 0
vref vref_source 0 0.6
rref vref_source vref 200k
vbias_supply bias_supply 0 {vdd}
ibias bias_supply ibias 1u
vbias_en bias_en 0 {vdd}
xbias vin 0 ibias bias_en pb nb ntrim lipreg_bias

* VOUT
* The output's source resistance at light load, about 100 Ohm, with the
* 500 pF output capacitor. VOUT crosses each threshold's window at
* 0.25 mV/us, rising from 1.09 to 1.14 V and falling from 1.12 to 1.06 V,
* then returns to 1.2 V and drops to 1.05 V in 10 ns. The comparator's delay
* on the ramp lifts the rising threshold and lowers the falling one by a few
* millivolts, which the hysteresis figure includes.
vsource source 0 pwl(0 1.05 10u 1.05 20u 1.09 220u 1.14 230u 1.15 240u 1.15 250u 1.12 490u 1.06
+ 500u 1.06 510u 1.2 530u 1.2 530.01u 1.05 550u 1.05)
rsource source vout 100
cout vout 0 500p

* DIVIDER, COMPARATOR AND GATE
* FB carries the input pair's gates and its wire, about 50 fF.
xdiv vout fb pgtap 0 lipreg_divider
cfb fb 0 50f
xpg pg_supply 0 vref pgtap nb bias_en pgcmp lipreg_pg
cw_pgtap pgtap 0 10f
cw_pgcmp pgcmp 0 15f
xgate pgcmp bias_en 0 0 vin vin pg sky130_fd_sc_hd__and2_1

.control
set num_threads=1
save v(vout) v(pg) i(vpg_supply)
tran 20n 550u 0 50n

* THRESHOLDS
* Each edge must be found, or the run is void.
meas tran rise_at when v(pg)=0.9 rise=1 from=20u to=230u
meas tran fall_at when v(pg)=0.9 fall=1 from=240u to=495u
meas tran rise_vout find v(vout) at=rise_at
meas tran fall_vout find v(vout) at=fall_at
let rise_v = rise_vout
let fall_v = fall_vout
let hysteresis_mv = 1000 * (rise_vout - fall_vout)

* DELAY AFTER THE DROP
meas tran drop_at when v(pg)=0.9 fall=1 from=530u
let fall_us = 1e6 * (drop_at - 530.01u)

* SUPPLY
* The comparator's own pin, with PG high and with PG low
meas tran supply_high avg i(vpg_supply) from=520u to=530u
meas tran supply_low avg i(vpg_supply) from=540u to=550u
let high_ua = 1e6 * abs(supply_high)
let low_ua = 1e6 * abs(supply_low)
let pg_supply_ua = (high_ua + low_ua + abs(high_ua - low_ua)) / 2
print rise_v fall_v hysteresis_mv fall_us pg_supply_ua
set wr_singlescale
set wr_vecnames
wrdata pg.txt v(vout) v(pg)
.endc
.end
