# Repair after the clock tree

# read the port delays again against the built tree
set ::clock_tree_built 1
source $::env(SEQUENCER_SDC)

# repair setup and hold, then legalise
repair_timing_helper
detailed_placement
