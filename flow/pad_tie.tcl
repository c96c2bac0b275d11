# pad the tie cells left and right by one site
set tie_masters {}
foreach inst [[ord::get_db_block] getInsts] {
    set master [[$inst getMaster] getName]
    if {[string match sky130_fd_sc_hd__conb_* $master] && $master ni $tie_masters} {
        lappend tie_masters $master
    }
}
if {[llength $tie_masters]} {
    set_placement_padding -masters $tie_masters -left 1 -right 1
}
