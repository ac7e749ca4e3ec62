lipreg loop: return ratio by double injection between n2 and the pass gate
.include ../spice/lipreg_erramp.spice
.param vdd=1.8 iload=1m

vin vin_source 0 {vdd}
rin vin_source vin 0.5
vref vref_source 0 0.6
rref vref_source vref 1k
.include closed_loop.spice
iload vout 0 {iload}

.control
save v(n2) v(n2p) i(vbreak)

* LOADED
alterparam vinject=1
reset
ac dec 50 1 1g
let tv = -v(n2) / v(n2p)
alterparam vinject=0
alterparam iinject=1
reset
ac dec 50 1 1g
let tv = ac1.tv
let ti = -i(vbreak) / (1 + i(vbreak))
set wr_singlescale
set wr_vecnames
wrdata loop.txt tv ti

* NO LOAD
alterparam iload=0
alterparam iinject=0
alterparam vinject=1
reset
ac dec 50 1 1g
let tv = -v(n2) / v(n2p)
alterparam vinject=0
alterparam iinject=1
reset
ac dec 50 1 1g
let tv = ac3.tv
let ti = -i(vbreak) / (1 + i(vbreak))
wrdata loop_noload.txt tv ti
.endc
.end
