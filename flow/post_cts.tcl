# timing repair with the built clock tree

# SDC_FILE is unset at this step, so the flow passes our constraints as NOVRIP_SDC.
set ::clock_tree_built 1
read_sdc $::env(NOVRIP_SDC)
repair_timing_helper
detailed_placement
