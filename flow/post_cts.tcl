# Timing repair after the clock tree
# The stock repair in the clock tree step runs on the SDC as synthesis saw it, so it is skipped
# and done here with the clocks propagated through the built tree.
set ::clock_tree_built 1
read_sdc $::env(LUZQUAD_SDC)
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
