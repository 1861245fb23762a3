# Timing repair after the clock tree

# Read the SDC again
# SDC_FILE is unset by this stage. Once the tree is built, at_mean_arrival
# counts the port budgets from the registers' mean clock arrival. The loads
# are set again too, so the parasitics are estimated afresh to time them.
set ::clock_tree_built 1
source $::env(SAR_CTRL_SDC)
estimate_parasitics -placement

# Repair and legalize
repair_timing_helper
detailed_placement
check_placement -verbose
