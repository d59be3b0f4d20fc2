# lobtdc logic repair after the clock tree

# Read the constraints again so that output budgets count from the tree
set ::clock_tree_built 1
source $::env(LOBTDC_SDC_FILE)

# Repair setup and hold on the built tree
repair_timing_helper
detailed_placement
check_placement -verbose
