lipreg model step: the transistors' 50 uA to 1 mA load step with 5 us edges
* The model bench inserts the corner and the cells here. The stimulus is the
* first step of the step bench.
vin vin_source 0 {vdd}
rin vin_source vin 0.5
vref vref_source 0 0.6
rref vref_source vref 1k
.include closed_loop.spice
iload vout 0 pwl(0 50u 40u 50u 45u 1m 85u 1m)

.control
save v(vout)
tran 10n 85u
set wr_singlescale
set wr_vecnames
wrdata model_step.txt v(vout)
.endc
.end
