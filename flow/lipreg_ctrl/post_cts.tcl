# Port delays count from the built tree, so the SDC is read again before the
# repair. ORFS erases SDC_FILE in this stage, hence LIPREG_SDC.
set ::clock_tree_built 1
source $::env(LIPREG_SDC)

repair_timing_helper
detailed_placement
