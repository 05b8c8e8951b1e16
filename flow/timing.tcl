# Routed pll_ctrl at one Liberty corner, named by FLOW_CORNER, with the extracted parasitics

set results $::env(RESULTS_DIR)
read_liberty $::env(CORNER_LIB)
read_db $results/6_final.odb
read_sdc $::env(SDC_FILE)
read_spef $results/6_final.spef
set_propagated_clock [all_clocks]
check_setup -verbose

report_checks -path_delay max -group_path_count 5 -format full_clock_expanded -digits 3
report_checks -path_delay min -group_path_count 5 -format full_clock_expanded -digits 3
report_check_types -max_slew -max_capacitance -max_fanout -violators
report_worst_slack -max -digits 3
report_worst_slack -min -digits 3
report_design_area
set die [[ord::get_db_block] getDieArea]
puts [format "die %.2f by %.2f um" [ord::dbu_to_microns [$die dx]] [ord::dbu_to_microns [$die dy]]]
report_checks -path_delay min_max -to [get_ports {p[*]}] -format full_clock_expanded -digits 3
