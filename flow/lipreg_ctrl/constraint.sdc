source /opt/signoff/sdc.tcl

# CLOCK
set period 1000.0
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# ENVIRONMENT
set inputs [get_ports {rst_n en keep cmp}]
set outputs [all_outputs]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [get_ports {clk rst_n en keep cmp}]
set_load 0.01 $outputs
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# PORT BUDGETS
# The latch is strobed while clk is low, so cmp settles late in the cycle.
# en and keep pass through synchronisers and rst_n clears asynchronously, so
# half a cycle only bounds their wires.
set outside [at_mean_arrival clk]
set_input_delay {*}$outside -max [expr {0.7 * $period}] [get_ports cmp]
set_input_delay {*}$outside -max [expr {0.5 * $period}] [get_ports {rst_n en keep}]
set_input_delay {*}$outside -min 0.0 $inputs

# STROBE is strobe_en gated by clk low, so every output settles before the
# falling edge.
set_output_delay {*}$outside -max [expr {0.6 * $period}] $outputs
set_output_delay {*}$outside -min 0.0 $outputs
