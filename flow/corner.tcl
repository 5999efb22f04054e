# capmon_seq routed timing at one corner

set results $::env(CAPMON_RESULTS)

# load the design, one Liberty and the extracted parasitics
read_liberty $::env(CAPMON_LIB)
read_db $results/6_final.odb
read_spef $results/6_final.spef

# read the constraints with the built tree's port budgets
set ::clock_tree_built 1
read_sdc $::env(CAPMON_SDC)
set_propagated_clock [all_clocks]

# The SDC's set_load is timed wrongly until the parasitics are read again.
read_spef $results/6_final.spef

# An unclocked register or a port without a budget would leave the slacks
# optimistic, so any finding of check_setup stops the run.
set setup_report [file join $::env(CAPMON_LOG_DIR) check_setup_$::env(CAPMON_CORNER).txt]
check_setup -verbose > $setup_report
set channel [open $setup_report]
set findings [string trim [read $channel]]
close $channel
if {$findings ne ""} {
    puts $findings
    error "check_setup found unconstrained timing at $::env(CAPMON_CORNER)"
}

# report the worst paths
report_checks -path_delay max -group_path_count 3 -format full_clock_expanded -digits 3
report_checks -path_delay min -group_path_count 3 -format full_clock_expanded -digits 3

# print the figures
puts [format "setup_slack = %.4f" [worst_slack -max]]
puts [format "hold_slack = %.4f" [worst_slack -min]]
