read_liberty $::env(FLOW_LIB)
read_db $::env(FLOW_RESULTS)/6_final.odb
set ::clock_tree_built 1
read_sdc $::env(FLOW_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(FLOW_RESULTS)/6_final.spef

# The SDC sets the same derate. It is repeated here so that the figures carry it whatever the
# SDC says.
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# REPORTS
set report $::env(FLOW_REPORT)
report_clock_properties > $report
report_checks -path_delay max -group_path_count 5 -format end >> $report
report_checks -path_delay min -group_path_count 5 -format end >> $report
report_checks -path_delay max -fields {slew cap} -digits 3 >> $report
report_checks -path_delay min -fields {slew cap} -digits 3 >> $report
check_setup -verbose >> $report

# FIGURES
puts "setup_slack_ns = [format %.4f [worst_slack -max]]"
puts "hold_slack_ns = [format %.4f [worst_slack -min]]"
