puts "section load"
foreach library $::env(FLOW_LIBRARIES) {
  read_liberty $library
}
read_db $::env(FLOW_RESULTS)/6_final.odb
read_sdc $::env(FLOW_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(FLOW_RESULTS)/6_final.spef

puts "section checks"
check_setup -verbose

puts "section slack"
report_worst_slack -max -digits 3
report_worst_slack -min -digits 3

puts "section antennas"
check_antennas

# logic cells
# Fill, tap and antenna cells have classes of their own, and decaps are named.
puts "section cells"
set block [ord::get_db_block]
set micron [$block getDbUnitsPerMicron]
set count 0
set area 0.0
foreach instance [$block getInsts] {
  set master [$instance getMaster]
  if {[$master getType] ne "CORE" || [string match *decap* [$master getName]]} {
    continue
  }
  incr count
  set area [expr {$area + double([$master getWidth]) * [$master getHeight] / $micron / $micron}]
}
puts "cells $count"
puts [format "area_um2 %.1f" $area]

report_checks -path_delay max -group_path_count 5 -digits 3 > $::env(FLOW_PATHS)
report_checks -path_delay min -group_path_count 5 -digits 3 >> $::env(FLOW_PATHS)
puts "section end"
