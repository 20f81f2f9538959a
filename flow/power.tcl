# modgen after clock-tree synthesis at one library corner, with placement parasitics and the
# switching activity of a gate-level simulation
foreach name {POWER_LIBERTY POWER_ODB POWER_SDC POWER_VCD POWER_RC} {
  if { ![info exists ::env($name)] || ![file readable $::env($name)] } {
    puts "error: $name is not a readable file"
    exit 1
  }
}

read_db $::env(POWER_ODB)
read_liberty $::env(POWER_LIBERTY)
read_sdc $::env(POWER_SDC)
set_propagated_clock [all_clocks]
source $::env(POWER_RC)
estimate_parasitics -placement
read_vcd -scope $::env(POWER_SCOPE) $::env(POWER_VCD)

puts "annotation begin"
report_activity_annotation
puts "annotation end"
puts "power begin"
report_power -digits 8
puts "power end"
puts "power done"
