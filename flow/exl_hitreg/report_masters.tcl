# Instances of each master in the final block, taps and fill included
set counts [dict create]
foreach inst [[ord::get_db_block] getInsts] {
  dict incr counts [[$inst getMaster] getName]
}
set report [open $::env(REPORTS_DIR)/6_masters.rpt w]
foreach name [lsort [dict keys $counts]] {
  puts $report [format "%-16s %5d" $name [dict get $counts $name]]
}
close $report
