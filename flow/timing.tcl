# Post-route timing at one corner: the final database with the flow's
# extracted parasitics and the project's SDC, under that corner's Liberty.
set required {BIETRA_CORNER}
source [file join [file dirname [info script]] routed.tcl]

# CHECKS BEFORE THE FIGURES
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
