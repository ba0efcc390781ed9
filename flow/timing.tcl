# one corner, on the routed design with the flow's parasitics

read_lef $::env(PLATFORM_DIR)/lef/sg13g2_tech.lef
read_lef $::env(PLATFORM_DIR)/lef/sg13g2_stdcell.lef
read_liberty $::env(LIBERTY)
read_db $::env(RESULTS)/6_final.odb
read_sdc $::env(SDC)
set_propagated_clock [all_clocks]
read_spef $::env(RESULTS)/6_final.spef

# 5% derate
set_timing_derate -early -cell_delay -net_delay 0.95
set_timing_derate -late -cell_delay -net_delay 1.05

# The clock tree's dummy loads drive no net, so only drivers with loads count.
sta::redirect_string_begin
report_parasitic_annotation -report_unannotated
set annotation [sta::redirect_string_end]
set unannotated {}
foreach line [split $annotation "\n"] {
  set name [string trim $line]
  if { $name eq "" || [string match "Found *" $name] } {
    continue
  }
  set net [get_nets -quiet -of_objects [get_pins $name]]
  if { $net ni {"" NULL} && [llength [get_pins -quiet -of_objects $net -filter "direction == input"]] > 0 } {
    lappend unannotated $name
  }
}

sta::redirect_string_begin
check_setup -verbose
report_check_types -max_slew -max_capacitance -max_fanout -violators
set problems [string trim [sta::redirect_string_end]]

sta::redirect_file_begin $::env(REPORT)
report_units
foreach name $unannotated {
  puts "unannotated loaded driver $name"
}
puts "unannotated loaded drivers [llength $unannotated]"

set block [ord::get_db_block]
set cells 0
foreach inst [$block getInsts] {
  if { ![[$inst getMaster] isFiller] } {
    incr cells
  }
}
set die [$block getDieArea]
set micron [$block getDbUnitsPerMicron]
puts "cells $cells"
puts [format "die %.2f %.2f" \
  [expr {double([$die dx]) / $micron}] [expr {double([$die dy]) / $micron}]]

if { $problems ne "" } {
  puts $problems
}
puts "setup and limit report lines [llength [split $problems "\n"]]"

report_checks -path_delay max -fields {slew cap fanout} -digits 3
report_checks -path_delay min -fields {slew cap fanout} -digits 3
report_worst_slack -max -digits 3
report_worst_slack -min -digits 3
sta::redirect_file_end
