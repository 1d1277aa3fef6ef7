# Routed timing at one corner

# load the routed block with one corner's Liberty
# Each corner gets a session of its own, so no clock latency from the other
# corner leaks into its paths.
set corner $::env(TIMING_CORNER)
foreach library $::env([string toupper $corner]_LIB_FILES) {
    read_liberty $library
}
read_db $::env(RESULTS_DIR)/6_final.odb
read_sdc $::env(SDC_FILE)
set_propagated_clock [all_clocks]
read_spef $::env(RESULTS_DIR)/6_final.spef

# write the report under a temporary name
set report $::env(REPORTS_DIR)/corner_$corner.rpt
set partial $report.partial
file delete -force $report
set channel [open $partial w]
puts $channel "corner $corner"
close $channel
report_worst_slack -max -digits 4 >> $partial
report_worst_slack -min -digits 4 >> $partial

# list what check_setup finds between two markers
set channel [open $partial a]
puts $channel "check_setup begin"
close $channel
check_setup -verbose >> $partial
set channel [open $partial a]
puts $channel "check_setup end"
close $channel

# append the worst paths
report_checks -path_delay max -group_path_count 5 -digits 4 >> $partial
report_checks -path_delay min -group_path_count 5 -digits 4 >> $partial
report_checks -unconstrained -digits 4 >> $partial

# give the whole report its name
file rename -force $partial $report
