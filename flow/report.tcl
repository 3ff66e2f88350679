# Timing of the routed block at one corner, with only that corner's Liberty loaded

foreach lib $::env(TURA_LIBS) {
  read_liberty $lib
}
read_db $::env(TURA_ODB)
set ::clock_tree_built 1
read_sdc $::env(TURA_SDC)
read_spef $::env(TURA_SPEF)

puts "corner: $::env(TURA_CORNER)"
report_units
set block [ord::get_db_block]
set core [$block getCoreArea]
set dbu [$block getDbUnitsPerMicron]
puts [format "core area um2: %.2f" [expr {double([$core dx]) * [$core dy] / $dbu / $dbu}]]
puts "handoff margin ps: $::handoff_margin"

# Ends of the worst path of each kind; pins outlive the search, path objects do not
proc worst_ends {kind} {
  set path [lindex [find_timing_paths -path_delay $kind -sort_by_slack] 0]
  return [list [get_property $path startpoint] [get_property $path endpoint]]
}

proc report_between {kind ends} {
  lassign $ends from to
  report_checks -path_delay $kind -format full_clock_expanded -digits 6 -from $from -to $to
}

set setup_ends [worst_ends max]
set hold_ends [worst_ends min]

# Worst path of every group, then the worst of all with and without the derate
puts "==== setup"
report_checks -path_delay max -format full_clock_expanded -digits 6
puts "==== hold"
report_checks -path_delay min -format full_clock_expanded -digits 6
puts "==== setup worst"
report_between max $setup_ends
puts "==== hold worst"
report_between min $hold_ends

# Handoff to the latch tree, derated
puts "==== handoff setup"
report_checks -path_delay max -format full_clock_expanded -digits 6 -to [get_ports {data_o[*]}]
puts "==== handoff hold"
report_checks -path_delay min -format full_clock_expanded -digits 6 -to [get_ports {data_o[*]}]

unset_timing_derate
puts "==== setup underated"
report_between max $setup_ends
puts "==== hold underated"
report_between min $hold_ends
puts "==== end"
