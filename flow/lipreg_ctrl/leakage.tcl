read_liberty $::env(LIPREG_LEAKAGE_LIB)
read_verilog $::env(LIPREG_NETLIST)
link_design lipreg_ctrl
report_power
