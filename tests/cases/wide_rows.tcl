# Floorplan of three rows with the platform's tracks and a tap rule, then the cells of $PLACE
# (instance, master, row) are placed at each row's start and legalised.
read_lef $::env(TECH_LEF)
foreach lef $::env(LEFS) { read_lef $lef }
read_verilog $::env(CASE_DIR)/wide_rows.v
link_design wide_rows

# Rows at y 7.56, 15.12 and 22.68, each 140 sites from x 2.4 to 69.6
initialize_floorplan -die_area {0 0 72.0 37.8} -core_area {2.4 7.56 69.6 30.24} -site ExlSite
source $::env(TRACKS)
source $::env(TAPCELL)

set block [ord::get_db_block]
foreach row [$block getRows] {
  set box [$row getBBox]
  puts "ROW [$row getName] [$box xMin] [$box yMin] [$box xMax]"
}

foreach {name master_name row} $::env(PLACE) {
  set master [[ord::get_db] findMaster $master_name]
  set inst [odb::dbInst_create $block $master $name]
  $inst setLocation 2400 [expr {7560 * ($row + 1)}]
  $inst setPlacementStatus PLACED
}

if {[catch {detailed_placement} message]} {
  puts "RESULT failed $message"
} elseif {[catch {check_placement} message]} {
  puts "RESULT illegal $message"
} else {
  puts "RESULT placed"
}

foreach inst [$block getInsts] {
  set location [$inst getLocation]
  puts "INST [$inst getName] [[$inst getMaster] getName] [lindex $location 0] [lindex $location 1] [$inst getPlacementStatus]"
}
