export DESIGN_NAME     = lipreg_ctrl
export DESIGN_NICKNAME = lipreg_ctrl
export PLATFORM        = sky130hd

export VERILOG_FILES = $(DESIGN_DIR)/../../rtl/lipreg_ctrl.sv
export SDC_FILE      = $(DESIGN_DIR)/constraint.sdc

# CORNERS
SKY130_HD_LIB = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(SKY130_HD_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(SKY130_HD_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# FLOORPLAN AND PLACEMENT
export CORE_UTILIZATION = 35
export PLACE_DENSITY    = 0.55

# CELLS
# The platform's GDS of these cells breaks licon.8a in Magic, where the kit's
# own GDS does not.
export DONT_USE_CELLS += sky130_fd_sc_hd__a2111oi_0 sky130_fd_sc_hd__buf_16 \
  sky130_fd_sc_hd__clkdlybuf4s15_1 sky130_fd_sc_hd__clkdlybuf4s18_1

# TIE CELLS
export PRE_DETAIL_PLACE_TCL             = $(DESIGN_DIR)/padding.tcl
export PRE_REPAIR_TIMING_POST_PLACE_TCL = $(DESIGN_DIR)/padding.tcl
export PRE_CTS_TCL                      = $(DESIGN_DIR)/padding.tcl
export PRE_GLOBAL_ROUTE_TCL             = $(DESIGN_DIR)/padding.tcl

# TIMING REPAIR
# The stock repair after the tree would use port delays taken before it, so
# the repair runs in POST_CTS_TCL instead.
export HOLD_SLACK_MARGIN      = 0.2
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(DESIGN_DIR)/post_cts.tcl
export LIPREG_SDC             = $(DESIGN_DIR)/constraint.sdc

# REPORTS
export POST_FINAL_REPORT_TCL = $(DESIGN_DIR)/corner_report.tcl
