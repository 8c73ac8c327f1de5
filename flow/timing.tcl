# Post-route timing at one corner: the final database with the flow's
# extracted parasitics and the project's SDC, under that corner's Liberty.
foreach name {PLATFORM_DIR RESULTS_DIR BIETRA_SDC BIETRA_CORNER BIETRA_LIBERTY BIETRA_REPORT} {
  if {![info exists ::env($name)] || $::env($name) eq ""} {
    puts "error: $name is not set"
    exit 1
  }
}

read_lef $::env(PLATFORM_DIR)/lef/sg13g2_tech.lef
read_lef $::env(PLATFORM_DIR)/lef/sg13g2_stdcell.lef
read_liberty $::env(BIETRA_LIBERTY)
read_db $::env(RESULTS_DIR)/6_final.odb

set ::clock_tree_built 1
read_sdc $::env(BIETRA_SDC)
read_spef $::env(RESULTS_DIR)/6_final.spef

# CHECKS BEFORE THE FIGURES
if {[llength [all_clocks]] != 1} {
  puts "error: expected one clock, found [llength [all_clocks]]"
  exit 1
}

report_parasitic_annotation -report_unannotated
report_checks -path_delay max -group_path_count 5 -fields {slew cap fanout} -digits 3
report_checks -path_delay min -group_path_count 5 -fields {slew cap fanout} -digits 3

# FIGURES
set setup [worst_slack -max]
set hold [worst_slack -min]
set report [open $::env(BIETRA_REPORT) w]
puts $report "corner $::env(BIETRA_CORNER)"
puts $report "liberty [file tail $::env(BIETRA_LIBERTY)]"
puts $report [format "setup_slack_ns %.4f" $setup]
puts $report [format "hold_slack_ns %.4f" $hold]
close $report
