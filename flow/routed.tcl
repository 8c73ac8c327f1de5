# The routed block with the flow's extracted parasitics and the project's SDC,
# under the Liberty that the caller names. Callers set required to their own
# environment variables first.
foreach name [concat {PLATFORM_DIR RESULTS_DIR BIETRA_SDC BIETRA_LIBERTY BIETRA_REPORT} $required] {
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

if {[llength [all_clocks]] != 1} {
  puts "error: expected one clock, found [llength [all_clocks]]"
  exit 1
}
