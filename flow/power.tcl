# Post-route power at the typical corner: the final database with the flow's
# extracted parasitics, the project's SDC (1 MHz clock) and one activity set.
set required {BIETRA_ACTIVITY}
source [file join [file dirname [info script]] routed.tcl]

proc outputs {pattern} {
  set pins [get_pins $pattern/Q]
  if {[llength $pins] == 0} {
    puts "error: no register matches $pattern"
    exit 1
  }
  return $pins
}

# ACTIVITIES
# Activities are transitions per clock cycle. Inputs and the registers set
# here are explicit. The code and line registers and all gates are propagated
# by OpenSTA from them.
set bus [get_ports {bus_a[*] bus_d[*] bus_we}]
set_power_activity -input_ports [get_ports id[*]] -activity 0 -duty 0.5
set_power_activity -input_ports [get_ports rst_n] -activity 0 -duty 1
set_power_activity -pins [outputs reset_sync*] -activity 0 -duty 1

switch $::env(BIETRA_ACTIVITY) {
  normal {
    # The trim is set and the search registers hold. The shared bus carries
    # one write in 50 cycles, for this or any other instance, and each line
    # changes at a write with a probability of one half and changes back.
    set_power_activity -input_ports $bus -activity 0.02 -duty 0.5
    set_power_activity -input_ports [get_ports cmpo] -activity 0 -duty 0
    set_power_activity -pins [outputs search.*] -activity 0 -duty 0.5
  }
  search {
    # The 14 cycles of the search, with the bus busy on every cycle as the
    # worst case. CRST, CSTB and the integrate flag change on every cycle, the
    # comparator once per two-cycle trial, and each trim and position bit is
    # taken at one change per trial, more than the search makes.
    set_power_activity -input_ports $bus -activity 0.5 -duty 0.5
    set_power_activity -input_ports [get_ports cmpo] -activity 0.5 -duty 0.5
    set_power_activity -pins [outputs search.integrate*] -activity 1 -duty 0.5
    set_power_activity -pins [outputs search.crst*] -activity 1 -duty 0.5
    set_power_activity -pins [outputs search.cstb*] -activity 1 -duty 0.5
    set_power_activity -pins [outputs search.trim*] -activity 0.5 -duty 0.5
    set_power_activity -pins [outputs search.position*] -activity 0.5 -duty 0.5
    set_power_activity -pins [outputs search.cal*] -activity 0 -duty 1
    set_power_activity -pins [outputs search.done*] -activity 0 -duty 0
  }
  default {
    puts "error: unknown activity set $::env(BIETRA_ACTIVITY)"
    exit 1
  }
}

report_activity_annotation -report_annotated
report_power -digits 4

# REPORT
# report_power's JSON goes inside a record that names the activity set and
# the Liberty, so that a swapped or stale report is caught when it is read.
set path $::env(BIETRA_REPORT)
set report [open $path w]
puts $report "\{\"activity\": \"$::env(BIETRA_ACTIVITY)\","
puts $report "\"liberty\": \"[file tail $::env(BIETRA_LIBERTY)]\","
puts -nonewline $report "\"power\": "
close $report
report_power -format json -digits 4 >> $path
set report [open $path a]
puts $report "\}"
close $report
