# Constraints on the built tree, then the repair that the stock CTS step skips
set ::clock_tree_built 1
read_sdc $::env(TURA_SDC)
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
