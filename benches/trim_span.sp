lipreg trim span: closed loop at codes 0, 15, 16 and 31
.include ../spice/lipreg_erramp.spice
.param vdd=1.8 iload=1m
.include span_loops.spice

.control
print up_mv down_mv step_mv span_mv
.endc
.end
