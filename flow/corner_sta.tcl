# ldo_seq timed at one corner: the routed layout, one Liberty, 5 % derate

foreach name {SEQ_CORNER SEQ_LIB SEQ_RESULTS SEQ_SDC_FILE} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        puts stderr "corner_sta: $name is not set"
        exit 1
    }
}
set results $::env(SEQ_RESULTS)

read_liberty $::env(SEQ_LIB)
read_db $results/6_final.odb
read_spef $results/6_final.spef

set ::clock_tree_built 1
source $::env(SEQ_SDC_FILE)

# The SDC holds the same derate; it is set again here so that a change
# there can't loosen the figures.
set_timing_derate -early 0.95
set_timing_derate -late 1.05

puts "corner $::env(SEQ_CORNER) [file tail $::env(SEQ_LIB)]"
puts "check_setup begin"
check_setup -verbose -unconstrained_endpoints -multiple_clock -no_clock -loops -generated_clocks
puts "check_setup end"
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
report_checks -path_delay max -digits 4
report_checks -path_delay min -digits 4
