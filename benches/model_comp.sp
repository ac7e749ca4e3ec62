lipreg model comp: impedance of the Rm-Cm branch from n1 to VOUT, switch closed
* The model bench inserts the corner, the cells and .param n1_level here.
vin vin 0 {vdd}
vout vout 0 1.2
vn1 n1 0 dc {n1_level} ac 1
xcomp vin 0 vout n1 0 vin lipreg_comp

.control
set wr_singlescale
set wr_vecnames
ac dec 20 10k 10meg
let branch = -i(vn1)
wrdata model_comp.txt branch
.endc
.end
