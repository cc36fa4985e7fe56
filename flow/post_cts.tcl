#------------------------------------------------------------------------------
# post_cts.tcl  timing repair against the built clock tree
#------------------------------------------------------------------------------

# The SDC measures the port budgets from the tree once this is set
set ::clock_tree_built 1
read_sdc $::env(WAKE_SEQ_SDC)

# Loads set by the SDC count only once the parasitics are estimated again
estimate_parasitics -placement

repair_timing_helper
detailed_placement
check_placement -verbose
