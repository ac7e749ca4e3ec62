* Enable, done and an RC charging of VOUT with tau 2 us, written by wrdata
* VOUT starts at 8 us and enters 1.2 V +-1 % tau*ln(100) later, done rises at 14 us

vin vin 0 dc 1.8
ven en_src 0 dc 0 pulse(0 1.8 5u 10n 10n 1 2)
ren en_src en 100
cen en 0 10f
vdone done_src 0 dc 0 pulse(0 1.8 14u 10n 10n 1 2)
rdone done_src done 100
cdone done 0 10f
vdrive drive 0 dc 0 pulse(0 1.2 8u 10n 10n 1 2)
rcharge drive vout 2k
cout vout 0 1n

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 100n 30u
wrdata startup_rc.txt v(en) v(done) v(vout) v(vin)
.endc
.end
