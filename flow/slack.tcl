# ROUTED DESIGN
read_liberty $::env(SLACK_LIBERTY)
read_db $::env(SLACK_ODB)
read_sdc $::env(SLACK_SDC)

# PARASITICS
# The flow's own extraction has one nominal rule set, so each corner is extracted again with the
# kit's rules for its own wire corner.
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(SLACK_RCX_RULES)
write_spef $::env(SLACK_SPEF)
read_spef $::env(SLACK_SPEF)
set_propagated_clock [all_clocks]

# WORST PATHS
check_setup -verbose
set report [open $::env(SLACK_REPORT) w]
foreach {check delay} {setup max hold min} {
  set paths [find_timing_paths -path_delay $delay -sort_by_slack -group_path_count 1]
  if { [llength $paths] == 0 } {
    error "no $check path"
  }
  set worst [lindex $paths 0]
  puts $report [format "%s %.4f %s" $check [get_property $worst slack] \
    [get_full_name [get_property $worst endpoint]]]
  report_checks -path_delay $delay -format full_clock_expanded -fields {slew cap fanout}
}
close $report
