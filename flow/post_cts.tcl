# ==========================================================================
# post_cts.tcl  Timing repair after the clock tree, with its latencies
# ==========================================================================

# The constraints take clk0's latency at its port, which the tree has just
# changed, so they are read again before the repair.
source $::env(FLOW_SDC)
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
