# Repair after the clock tree

# Read the constraints again on the built tree
set ::clock_tree_built 1
source $::env(BQ_SDC_FILE)
set_propagated_clock [all_clocks]
estimate_parasitics -placement

# Repair setup, then hold, at both corners, then legalise
repair_timing_helper -setup

# Stop hold repair after one pass over the failing endpoints. With both corners in one session
# the fast corner takes clk_word's latency at slow up to its divider, so hold on paths that cross
# between clk_1g6 and clk_word is misjudged at fast, and further passes chase misses that a run
# of the fast corner alone does not show. The routed timing of each corner alone judges hold.
repair_timing_helper -hold -max_passes 1
detailed_placement
check_placement -verbose
