lipreg psrr: supply rejection at 10 kHz
.include ../spice/lipreg_erramp.spice
.param vdd=1.8 iload=1m

vin vin_source 0 dc {vdd} ac 1
rin vin_source vin 0.5
vref vref_source 0 0.6
rref vref_source vref 1k
.include closed_loop.spice
iload vout 0 {iload}

.control
save v(vin) v(vout)
ac dec 20 100 1meg
let rejection = db(v(vin) / v(vout))
meas ac psrr_db find rejection at=10k
set wr_singlescale
set wr_vecnames
wrdata psrr.txt rejection
.endc
.end
