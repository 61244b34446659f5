# Repair after clock tree synthesis

# Read the constraints against the built tree
set ::clock_tree_built 1
read_sdc $::env(SAR_CTRL_SDC)

# Estimate the wires again, since port loads set after an estimate are timed wrongly until the next one
estimate_parasitics -placement

# Repair setup and hold, then legalise
repair_timing_helper
detailed_placement
check_placement -verbose
