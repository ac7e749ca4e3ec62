* Damped kick of a parallel RLC, zeta 0.2 at 1 MHz, written by wrdata
* v(vout)/i = -sL / (1 + sL/R + s^2 LC), a damped sine after the 100 ns edge

vsupply vin 0 dc 1.2
lsource vin vout 50.6606u
rdamp vin vout 795.775
cout vout 0 500p
ikick vout 0 dc 0 pulse(0 10u 2u 100n 100n 1 2)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 10n 10u 0 2n
linearize v(vout)
wrdata kick_rlc.txt v(vout)
.endc
.end
