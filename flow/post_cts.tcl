# Timing repair once the tree is built, with the core ports' budgets moved to the tree's arrival.
set ::clock_tree_built 1
source $::env(DAHCHORD_SDC)
repair_timing_helper
detailed_placement
