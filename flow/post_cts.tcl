# timing repair after the clock tree

# Read the constraints again against the built tree
# The clocks are propagated from here on, so the repair sees the tree's latencies. ORFS unsets
# SDC_FILE before this step, so config.mk passes the path as TRIM_SDC.
set ::clock_tree_built 1
source $::env(TRIM_SDC)
estimate_parasitics -placement

# Repair both corners and legalise
repair_timing_helper
detailed_placement
check_placement -verbose
