# The SDC is read again with the tree built, so that its port delays take a register's clock pin
# as reference. SDC_FILE is no longer set at this stage.
set ::clock_tree_built 1
read_sdc $::env(HUIXT_SDC)
set_propagated_clock [all_clocks]
estimate_parasitics -placement

repair_timing_helper
detailed_placement
check_placement -verbose
