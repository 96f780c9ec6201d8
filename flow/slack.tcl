# slack of the routed block at one corner

read_liberty $::env(SLACK_LIBERTY)
read_db $::env(SLACK_ODB)
read_spef $::env(SLACK_SPEF)

# Source the constraints as after the tree, so the port delays count from the mean clock arrival
set ::clock_tree_built 1
source $::env(SLACK_SDC)
set_propagated_clock [all_clocks]

# paths for the record
report_checks -path_delay max -group_path_count 3 -format full_clock_expanded
report_checks -path_delay min -group_path_count 3 -format full_clock_expanded
check_setup -verbose
report_check_types -max_slew -max_capacitance -max_fanout -violators

# figures
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
