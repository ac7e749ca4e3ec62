lipreg tail: headroom of the first-stage tail at the 0.6 V input common mode
.include ../spice/lipreg_erramp.spice
.param vdd=1.8 iload=1m vsg_tail=0.5 vsd_tail=0.5

vin vin_source 0 {vdd}
rin vin_source vin 0.5
vref vref_source 0 0.6
rref vref_source vref 1k
.include closed_loop.spice
iload vout 0 {iload}

* TAIL REPLICA
* A copy of the tail's unit, set to the tail's own terminal voltages, reports
* the saturation voltage that the kit model gives at that bias.
vref_s ref_s 0 {vdd}
vref_g ref_g 0 {vdd - vsg_tail}
vref_d ref_d 0 {vdd - vsd_tail}
xref ref_d ref_g ref_s ref_s sky130_fd_pr__pfet_01v8 L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

.control
save v(vin) v(xcore.pb) v(xcore.xs1.s) v(vout)
op
let vsg = v(vin) - v(xcore.pb)
let vsd = v(vin) - v(xcore.xs1.s)
set tail_vsd = $&vsd
alterparam vsg_tail = $&vsg
alterparam vsd_tail = $&vsd
reset
op
let vdsat = abs(@m.xref.msky130_fd_pr__pfet_01v8[vdsat])
let tail_vsd_mv = 1000 * $tail_vsd
let tail_vdsat_mv = 1000 * vdsat
let tail_margin_mv = tail_vsd_mv - tail_vdsat_mv
print tail_vsd_mv tail_vdsat_mv tail_margin_mv
.endc
.end
