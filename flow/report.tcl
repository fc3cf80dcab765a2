# Routed control logic checks

set results $::env(RESULTS_DIR)
set report [open $::env(REPORTS_DIR)/routed_checks.rpt w]

# Load the routed block
define_corners {*}$::env(CORNERS)
foreach corner $::env(CORNERS) {
  foreach library $::env([string toupper $corner]_LIB_FILES) {
    read_liberty -corner $corner $library
  }
}
read_db $results/6_final.odb
read_sdc $::env(SDC_FILE)

# Read the one extracted SPEF into each corner by name. Without -corner, read_spef annotates
# only the first corner, and the fast corner then times with lighter wires.
foreach corner $::env(CORNERS) {
  read_spef -corner $corner $results/6_final.spef
}

# Write the worst slack through each port, or none where no constrained path passes
proc worst_slack { side port delay corner } {
  set slack none
  foreach path [find_timing_paths $side $port -path_delay $delay -corner $corner] {
    set value [get_property $path slack]
    if { $slack == "none" || $value < $slack } {
      set slack $value
    }
  }
  return $slack
}

foreach corner $::env(CORNERS) {
  foreach {check delay} {setup max hold min} {
    foreach {side ports} [list -from [all_inputs] -to [all_outputs]] {
      foreach port $ports {
        set slack [worst_slack $side $port $delay $corner]
        puts $report "slack $check $corner [get_full_name $port] $slack"
      }
    }
  }
}

# Count what detailed routing and the antenna rules left
set category [[ord::get_db_block] findMarkerCategory DRC]
if { $category == "NULL" } {
  puts $report "drc_markers none"
} else {
  puts $report "drc_markers [$category getMarkerCount]"
}
puts $report "antenna_nets [check_antennas]"

puts $report "end"
close $report
