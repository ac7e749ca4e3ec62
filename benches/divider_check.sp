* lipreg_divider ratio, current and tap pole
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include build/xschem/lipreg_divider.spice
.param vdd=1.8
.temp 27

* DIVIDER AND LOAD
xdut vout fb pgtap vss lipreg_divider
cfb fb vss 50f
vout vout 0 dc 1.2 ac 1
vgnd vss 0 0

* SHEET RESISTANCE
* Two lengths at the unit width, so that the heads cancel.
xshort short_end 0 0 sky130_fd_pr__res_high_po W=1.41 L=100
xlong long_end 0 0 sky130_fd_pr__res_high_po W=1.41 L=200
vshort short_end 0 1
vlong long_end 0 1

.control
set num_threads=1

* DC
op
let ratio = v(fb)/v(vout)
let ratio_error_ppm = (ratio - 0.5)*1e6
let pgtap_ratio = v(pgtap)/v(vout)
let pgtap_error_ppm = (pgtap_ratio - 14/26)*1e6
let divider_ua = -i(vout)*1e6
let total_mohm = -v(vout)/i(vout)*1e-6
let sheet_ohm_sq = (1/i(vshort) - 1/i(vlong))/100*1.41
print ratio ratio_error_ppm pgtap_ratio pgtap_error_ppm divider_ua total_mohm sheet_ohm_sq

* AC FROM VOUT TO FB
ac dec 100 1k 100meg
meas ac flat find vdb(fb) at=1k
let corner_db = flat - 3
meas ac pole when vdb(fb)=corner_db fall=1
meas ac phase_450k find vp(fb) at=450k
let pole_mhz = pole*1e-6
let phase_450k_deg = phase_450k*180/pi
print pole_mhz phase_450k_deg
.endc
.end
