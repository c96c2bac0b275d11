# timing repair once the tree is built

# Eleven flops need no clock tree, and its buffers' fast edges cost the
# whole-circuit transients about a third of their time, so the clock pin
# drives the flops. remove_buffers takes out every buffer, the port buffers
# too. They are not put back, because the flops drive the outputs' few
# femtofarads with most of the period to spare, and every transistor here is
# simulated in the whole-circuit benches.
remove_buffers

# REF_SEL must stay on the latch's own output.
set_dont_touch [get_nets ref_sel]

# The SDC is read again so that the port budgets count from the built tree.
set ::clock_tree_built 1
source $::env(SEQ_SDC_FILE)

source $::env(SEQ_PAD_TCL)
repair_timing_helper
detailed_placement
check_placement -verbose
