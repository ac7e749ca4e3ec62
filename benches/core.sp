lipreg core: trim reach at the input of the error amplifier core
* The core drives the schematic pass device, which is its next stage, and
* the divider closes the loop so that the input moves by half of VOUT.
.include ../spice/lipreg_erramp.spice
.include ../build/xschem/lipreg_pass.spice
.include ../build/xschem/lipreg_divider.spice
.param vdd=1.8 iload=1m
.include span_loops.spice

.control
let trim_span_mv = span_mv
print up_mv down_mv step_mv trim_span_mv
.endc
.end
