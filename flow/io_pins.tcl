# ldo_seq pins on the bottom edge, in the macro's port order, so that each
# drops straight to its pin of the macro; PGOOD also enters from the comparator
set pitch 6.9
set x 11.73
foreach pin {pd clk reset_n ready pgood} {
    place_pin -pin_name $pin -layer met2 -location [list $x 0.24] -pin_size {0.14 0.48} -force_to_die_boundary
    set x [expr {$x + $pitch}]
}
