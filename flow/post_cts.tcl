# Repair after the clock tree

# Read the constraints again so that port budgets count from the built tree
set ::clock_tree_built 1
read_sdc $::env(GC_LOGIC_SDC)
estimate_parasitics -placement

# Repair setup and hold at every corner
repair_timing_helper

# Legalise the repair's buffers
detailed_placement
check_placement -verbose
