# Supplies are connected first, because global_connect skips dont_touch instances. The supply
# nets stay free for the PDN and its pins.
add_global_connection -net {VDD} -pin_pattern {^VDD$} -power
add_global_connection -net {VSS} -pin_pattern {^VSS$} -ground
global_connect

set_dont_touch [get_cells *]
foreach net [[ord::get_db_block] getNets] {
  if { [$net getSigType] ni {POWER GROUND} } {
    $net setDoNotTouch 1
  }
}
