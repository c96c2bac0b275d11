# ldo_seq constraints, for the flow and for benches/seq_flow.py

source /opt/signoff/sdc.tcl

set period 31.25
set inputs [get_ports {pd pgood reset_n}]
set outputs [get_ports ready]

create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [get_clocks clk]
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

# READY is sampled by the power controller on the next rising edge, and
# 8 ns leave room for its wire and its input.
set_output_delay {*}$outside -max 8.0 $outputs
set_output_delay {*}$outside -min 0.0 $outputs
