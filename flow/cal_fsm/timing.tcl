# one corner's Liberty alone, on the routed block and the flow's extracted parasitics
read_db $::env(CAL_FSM_RESULTS)/6_final.odb
read_liberty $::env(CAL_FSM_LIBERTY)
set ::clock_tree_built 1
source $::env(CAL_FSM_SDC)
read_spef $::env(CAL_FSM_RESULTS)/6_final.spef

puts "corner $::env(CAL_FSM_CORNER)"
report_units
puts "check_setup begin"
check_setup -verbose
puts "check_setup end"
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4

puts "paths begin"
report_checks -path_delay max -group_path_count 3 -digits 4
report_checks -path_delay min -group_path_count 3 -digits 4
