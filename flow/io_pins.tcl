# ldo_seq pins: the logic pins on the bottom edge in the macro's port order,
# so that each drops straight to its pin of the macro (PGOOD also enters from
# the comparator), and the reference controls on the top edge towards the
# analog cells
set pitch 6.9
set x 11.73
foreach pin {pd clk reset_n ready pgood refsel} {
    place_pin -pin_name $pin -layer met2 -location [list $x 0.24] -pin_size {0.14 0.48} -force_to_die_boundary
    set x [expr {$x + $pitch}]
}

set top [expr {[ord::dbu_to_microns [[[ord::get_db_block] getDieArea] yMax]] - 0.24}]
set x 11.73
foreach pin {ref_sel ref_fast} {
    place_pin -pin_name $pin -layer met2 -location [list $x $top] -pin_size {0.14 0.48} -force_to_die_boundary
    set x [expr {$x + $pitch}]
}
