# Slack of the routed logic at each corner, on 6_final.odb with its extracted parasitics

source $::env(SCRIPTS_DIR)/load.tcl
load_design 6_final.odb 6_final.sdc
set_propagated_clock [all_clocks]
read_spef $::env(RESULTS_DIR)/6_final.spef

foreach corner $::env(CORNERS) {
  foreach {check path_delay} {setup max hold min} {
    puts "slack of $corner $check"
    report_checks -scenes $corner -path_delay $path_delay -format slack_only
  }
}
puts "slack end"
