* Three-pole loop broken for double injection, tv and ti written by wrdata
* T = 1000 / ((1 + s/2pi100) (1 + s/2pi300k) (1 + s/2pi3meg)), source 10k into 53.05 pF at the break

.subckt loop x y
* Load side: buffered into two RC poles and an inverting gain of 1000
ebuf a 0 x 0 1
r1 a p1 1meg
c1 p1 0 1.59155n
ebuf2 b 0 p1 0 1
r3 b p3 1k
c3 p3 0 53.0516p
edrive e 0 p3 0 -1000
* Driver side: 10k source resistance into the load capacitance at x
rsource e y 10k
cload x 0 53.0516p
.ends

* voltage injection
xv xv yv loop
vz xv yv dc 0 ac 1

* current injection
xi xi yi loop
vmy yi ni 0
vmx ni xi 0
iz 0 ni dc 0 ac 1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
ac dec 20 1 1g
let tv = -v(yv)/v(xv)
let ti = -i(vmy)/i(vmx)
wrdata loop_threepole.txt tv ti
.endc
.end
