* closed loop around the core at mid-scale trim, with a break at n2 for the loop bench
.param vinject=0 iinject=0

vbias_supply bias_supply 0 {vdd}
ibias bias_supply ibias 1u
vhigh high_source 0 {vdd}
rhigh high_source high 1k
rlow low 0 1k

xcore vin 0 vref fbdiv ibias high low low low low low high vout n2 nb lipreg_erramp
vbreak n2 n2p dc 0 ac {vinject}
iinject 0 n2p dc 0 ac {iinject}
xpass vin 0 vout n2p low high lipreg_pass
xdiv vout fbdiv pgtap 0 lipreg_divider
xlatch vin 0 n2 low low cmp lipreg_latch
* PG here is the comparator's output, since no controller gates it with DONE.
xpg vin 0 vref pgtap nb high pg lipreg_pg
xcload vout 0 sky130_fd_pr__cap_mim_m3_1 W=49.85 L=49.85 MF=100 m=100

* WIRE LOADS
* The top's loads on the nets beside the core. The break at n2 is a 0 V
* source, and double injection counts a load on either side of it, so n2's
* load sits on the core's side.
cw_fbdiv fbdiv 0 10f
cw_n2 n2 0 10f
cw_pgtap pgtap 0 10f
cw_nb nb 0 10f
cw_pg pg 0 15f
