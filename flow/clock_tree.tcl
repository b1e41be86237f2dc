# PORT BUDGETS ON THE TREE
# The register port's delays count from the built tree's mean arrival, so the
# constraints are read again before the timing repair that the flow skipped.
set ::clock_tree_built 1
read_sdc $::env(LOGIC_SDC)
estimate_parasitics -placement

# REPAIR
repair_timing_helper
detailed_placement
check_placement -verbose
