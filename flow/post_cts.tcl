# ragscale logic, repair after the clock tree

# Read the SDC again on the built tree
set ::clock_tree_built 1
source $::env(RAGSCALE_SDC)

# Repair setup and hold, then legalise
repair_timing_helper
detailed_placement
