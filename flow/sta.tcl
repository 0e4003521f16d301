# one corner of the routed design, alone

read_liberty $::env(CORNER_LIBERTY)
read_db $::env(RESULTS)/6_final.odb
set ::clock_tree_built 1
read_sdc $::env(NOVRIP_SDC)
read_spef $::env(RESULTS)/6_final.spef

# worst paths
report_checks -path_delay max -fields {slew cap fanout} -digits 3
report_checks -path_delay min -fields {slew cap fanout} -digits 3
check_setup -verbose

# clear against commit at the word register
report_checks -from [get_ports cs_n] -path_delay min -digits 3

# figures for measure/flow.py
puts "setup_slack_ns = [format %.4f [sta::worst_slack -max]]"
puts "hold_slack_ns = [format %.4f [sta::worst_slack -min]]"
report_design_area
