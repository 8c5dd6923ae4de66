# Read the constraints again now that the tree is built, so that the repair sees propagated
# clocks. SDC_FILE is no longer set in this step, hence the own variable.
set ::clock_tree_built 1
source $::env(MICWAKE_SDC)
repair_timing_helper
detailed_placement
