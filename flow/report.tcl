# -----------------------------------------------------------------------------
# report.tcl  Final timing, electrical checks and area
# -----------------------------------------------------------------------------
set flow_dir [file dirname [file normalize [info script]]]
set results  $::env(RESULTS_DIR)

# Libraries and design
define_corners {*}$::env(CORNERS)
foreach corner $::env(CORNERS) {
  foreach lib $::env([string toupper $corner]_LIB_FILES) {
    read_liberty -corner $corner $lib
  }
}
read_db   $results/6_final.odb
read_sdc  $flow_dir/constraint.sdc
read_spef $results/6_final.spef

# Slack per corner
foreach corner $::env(CORNERS) {
  puts "==== setup $corner"
  report_checks -path_delay max -scenes $corner -format slack_only -digits 4
  puts "==== hold $corner"
  report_checks -path_delay min -scenes $corner -format slack_only -digits 4
}

# Address path
puts "==== a_to_q slow"
report_checks -from [get_ports a*] -to [all_outputs] -path_delay max \
  -scenes slow -format full -digits 4

# Port coverage
set unconstrained 0
foreach port [concat [all_inputs] [all_outputs]] {
  if { [get_property $port direction] == "input" } {
    set paths [find_timing_paths -from $port -path_delay min_max]
  } else {
    set paths [find_timing_paths -to $port -path_delay min_max]
  }
  if { [llength $paths] < 2 } {
    incr unconstrained
  }
}

# Electrical limits
# The fanout count crashes this OpenSTA unless a check report has run
# first, so the report goes ahead of the counts.
puts "==== electrical"
report_check_types -max_slew -max_capacitance -max_fanout -violators
puts "max slew violation count [sta::max_slew_violation_count]"
puts "max cap violation count [sta::max_capacitance_violation_count]"
puts "max fanout violation count [sta::max_fanout_violation_count]"
puts "unconstrained port count $unconstrained"

# Cell area
# Filler cells carry no logic and are left out.
set block [ord::get_db_block]
set dbu   [$block getDbUnitsPerMicron]
set area  0
set count 0
foreach inst [$block getInsts] {
  set master [$inst getMaster]
  if { [$master getType] == "CORE_SPACER" } {
    continue
  }
  set area [expr { $area + double([$master getWidth]) * [$master getHeight] }]
  incr count
}
puts "==== area"
puts [format "stdcell area %.4f um^2 in %d cells" [expr { $area / $dbu / $dbu }] $count]
puts "==== end"
