# timing repair once the tree is built, against the IO budgets read again
set ::clock_tree_built 1
source $::env(BALANCE_SEARCH_SDC)
repair_timing_helper
detailed_placement
check_placement -verbose
