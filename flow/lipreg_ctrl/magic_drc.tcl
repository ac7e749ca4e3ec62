# The cells' own views are checked apart from their neighbours unless the
# layout is flattened, so the whole block is checked flat.
gds read $::env(LIPREG_GDS)
load lipreg_ctrl
select top cell
flatten lipreg_ctrl_flat
load lipreg_ctrl_flat
select top cell

drc euclidean on
drc style drc(full)
drc check
drc catchup

# REPORT
set report [open $::env(LIPREG_DRC_REPORT) w]
lassign [box values] left bottom right top
set scale [cif scale out]
puts $report "area_um2 [format %.2f [expr {($right - $left) * ($top - $bottom) * $scale * $scale}]]"
set total 0
foreach {rule boxes} [drc listall why] {
  puts $report "rule [llength $boxes] $rule"
  incr total [llength $boxes]
}
puts $report "total $total"
close $report
quit -noprompt
