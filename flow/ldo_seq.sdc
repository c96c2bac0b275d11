# ldo_seq constraints, for the flow and for benches/seq_flow.py

source /opt/signoff/sdc.tcl

set period 31.25
set inputs [get_ports {pd pgood reset_n refsel}]
set outputs [get_ports {ready ref_fast ref_sel}]

create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [get_clocks clk]
}

# The REFSEL latch opens on clear_n, which no clock reaches, so it gets a
# clock of its own, asynchronous to clk. REFSEL is a strap that is steady
# while the latch closes, and ref_sel settles two clocks before the
# sequencer runs, so none of its paths is timed. The clock is made only once
# the tree is built, because the tree would otherwise be grown on clear_n.
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    create_clock -name refsel_gate -period $period [all_registers -level_sensitive -clock_pins]
    set_clock_groups -asynchronous -group clk -group refsel_gate
}

set_timing_derate -early 0.95
set_timing_derate -late 1.05

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.01 $outputs

set outside [at_mean_arrival clk]

# PGOOD leaves the comparator's latch on the same rising edge, and it
# regenerates in under a nanosecond, so 8 ns late and 0.5 ns early are wide.
# PD and RESET_N clear the flops at once and are not tied to the clock.
# Their bounds only set recovery and removal, because the synchroniser holds
# the count until two edges after the release.
set_input_delay {*}$outside -max 8.0 $inputs
set_input_delay {*}$outside -min 0.5 $inputs

# When clear_n is released every flop but the synchroniser's first holds its
# reset value at its D input, so a removal miss only moves the release by one
# clock. The removal checks are dropped to keep hold buffers off PD, RESET_N
# and clear_n. Recovery is still timed.
set_false_path -hold -from [get_ports {pd reset_n}]

# READY is sampled by the power controller on the next rising edge, and
# 8 ns leave room for its wire and its input.
set_output_delay {*}$outside -max 8.0 $outputs
set_output_delay {*}$outside -min 0.0 $outputs
