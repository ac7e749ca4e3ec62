* a cut of an extracted core, for the capacitance reader
.subckt lipreg_erramp VIN VSS N1 VOUT
X0 N1 VIN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1
Cw0 n1 VSS 1.5e-14
Cw1 VIN n1 2.5e-15
Cw2 n1x VSS 9e-14
Cw3 VOUT VSS 4e-13
.ends
.subckt other A n1
Cw0 n1 A 7e-13
.ends
