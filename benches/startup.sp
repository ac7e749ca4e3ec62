lipreg startup: enable to VOUT within 1 % with calibration done
.include ../spice/lipreg.spice
.include ../spice/lipreg_erramp.spice
.param vdd=1.8 iload=1m

* SUPPLIES AND REFERENCES
vin vin_source 0 {vdd}
rin vin_source vin 0.5
vref vref_source 0 0.6
rref vref_source vref 200k
vbias_supply bias_supply 0 {vdd}
ibias bias_supply ibias 1u

* CLOCK AND CONTROL
vclk clk_source 0 pulse(0 {vdd} 0.5u 5n 5n 495n 1u)
rclk clk_source clk 1k
vrst rst_source 0 pwl(0 {vdd} 0.1u {vdd} 0.105u 0 1.2u 0 1.205u {vdd})
rrst rst_source rst_n 1k
ven en_source 0 pwl(0 0 5u 0 5.005u {vdd})
ren en_source en 1k
vkeep keep_source 0 0
rkeep keep_source keep 1k

* REGULATOR AND LOAD
* The load is a resistor that draws iload at 1.2 V, so it draws nothing
* while the output is still down.
xdut vin 0 vout vref ibias clk rst_n en keep done pg lipreg
xcload vout 0 sky130_fd_pr__cap_mim_m3_1 W=49.85 L=49.85 MF=100 m=100
rload vout 0 {1.2/iload}

.control
save v(vin) v(en) v(done) v(vout) v(pg)
tran 20n 60u 0 100n
meas tran vout_v avg v(vout) from=52u to=60u

* POWER GOOD
* PG must rise in the run, or the run is void. Every time point with PG
* high and VOUT under 1.098 V counts against the part.
meas tran pg_rise when v(pg)=0.9 rise=1
let pg_us = 1e6 * (pg_rise - 5u)
let pg_early = (v(pg) gt 0.9) * (v(vout) lt 1.098)
let pg_early_count = mean(pg_early) * length(pg_early)
print pg_us pg_early_count
set wr_singlescale
set wr_vecnames
wrdata startup.txt v(vin) v(en) v(done) v(vout) v(pg)
.endc
.end
