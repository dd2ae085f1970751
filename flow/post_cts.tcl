# Port budgets are re-read against the built tree before timing is repaired, and the
# stock CTS repair is skipped (SKIP_CTS_REPAIR_TIMING) so that it never sees the ideal ones.
set ::clock_tree_built 1
source $::env(PROJECT_SDC)
estimate_parasitics -placement

repair_timing_helper
detailed_placement
check_placement -verbose
