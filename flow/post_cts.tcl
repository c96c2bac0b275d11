# timing repair once the tree is built

# Eight flops need no clock tree, and its buffers' fast edges cost the
# whole-circuit transients about a third of their time, so the clock pin
# drives the flops. remove_buffers takes out every buffer, the port buffers
# too, so READY, which leaves the macro, gets its output buffer back.
remove_buffers
buffer_ports -outputs -buffer_cell sky130_fd_sc_hd__buf_2

# The SDC is read again so that the port budgets count from the built tree.
set ::clock_tree_built 1
source $::env(SEQ_SDC_FILE)

source $::env(SEQ_PAD_TCL)
repair_timing_helper
detailed_placement
check_placement -verbose
