lipreg_divider ratio errors at FB and PGTAP

* DIVIDER AND ITS LOAD
* FB drives the input pair's gates and the top's wire, about 50 fF.
xdut vout fb pgtap vss lipreg_divider
cfb fb vss 50f
rsource supply vout 100
vsupply supply 0 dc 0 ac 1 pwl(0 0 1u 1.2)
vgnd vss 0 0

.control
set num_threads=1

* RATIOS AFTER THE RAMP
* Each figure has its own print, because a print with one undefined vector,
* such as a failed measure leaves, prints none of them.
tran 10n 20u
meas tran vout_final find v(vout) at=19u
meas tran fb_final find v(fb) at=19u
meas tran pgtap_final find v(pgtap) at=19u
meas tran supply_final find i(vsupply) at=19u
let ratio_error_pct = (fb_final/vout_final/0.5 - 1)*100
let pgtap_error_pct = (pgtap_final/vout_final/(14/26) - 1)*100
let divider_ua = -supply_final*1e6
print ratio_error_pct
print pgtap_error_pct
print divider_ua

* TAP POLE
ac dec 50 1k 1g
meas ac flat find vdb(fb) at=1k
let corner_db = flat - 3
meas ac pole when vdb(fb)=corner_db fall=1
let tap_pole_mhz = pole*1e-6
print tap_pole_mhz
.endc
.end
