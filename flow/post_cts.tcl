# Repair after the clock tree

# Read the constraints again on the built tree
set ::clock_tree_built 1
source $::env(BQ_SDC_FILE)
set_propagated_clock [all_clocks]
estimate_parasitics -placement

# Repair setup, then hold, at both corners, then legalise
repair_timing_helper -setup

# Stop hold repair after one pass over the failing endpoints. With both corners in one session
# the fast corner takes clk_word's latency at slow up to its divider, so every clk_word register's
# reset removal shows about 140 ps short that a run of the fast corner alone does not, and each
# further pass spends minutes on it. The routed timing of each corner alone judges hold.
repair_timing_helper -hold -max_passes 1
detailed_placement
check_placement -verbose
