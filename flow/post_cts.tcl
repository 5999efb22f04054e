# capmon_seq repair after the clock tree

# take the port budgets from the built tree
set ::clock_tree_built 1
read_sdc $::env(CAPMON_SDC)
estimate_parasitics -placement

# repair setup and hold
repair_timing_helper

# legalise the placement
detailed_placement
check_placement -verbose
