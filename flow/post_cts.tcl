# timing repair once the tree is built

# The SDC is read again so that the port budgets count from the built tree.
set ::clock_tree_built 1
source $::env(SEQ_SDC_FILE)

source $::env(SEQ_PAD_TCL)
repair_timing_helper
detailed_placement
check_placement -verbose
