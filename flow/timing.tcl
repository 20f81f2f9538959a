# routed modgen at one library corner, parasitics from the flow's extraction
foreach name {TIMING_LIBERTY TIMING_ODB TIMING_SDC TIMING_SPEF} {
  if { ![info exists ::env($name)] || ![file readable $::env($name)] } {
    puts "error: $name is not a readable file"
    exit 1
  }
}

read_liberty $::env(TIMING_LIBERTY)
read_db $::env(TIMING_ODB)
read_sdc $::env(TIMING_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(TIMING_SPEF)

report_checks -path_delay max -format full_clock_expanded -digits 4
report_checks -path_delay min -format full_clock_expanded -digits 4

# Reports go between markers so that their lines can be counted. The fanout count has its
# own Tcl command, but that command crashes openroad here, so the report is counted instead.
puts "check_setup begin"
check_setup -verbose
puts "check_setup end"
puts "electrical begin"
report_check_types -max_slew -max_capacitance -max_fanout -violators
puts "electrical end"

# figures
puts "endpoints = [llength [sta::endpoints]]"
puts "setup_slack = [sta::worst_slack -max]"
puts "hold_slack = [sta::worst_slack -min]"
puts "timing done"
