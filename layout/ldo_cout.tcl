# ldo_cout: output capacitor, an array of 25 x 25 um MIM units from OUT to VSS

# Lengths are in um. Columns of units stand side by side with their bottom
# units in one row at y = 0. A metal4 bar over the array joins the top plates
# (OUT) and a metal4 bar under it joins the bottom-plate straps (VSS).

proc rect {layer x0 y0 x1 y1} {
    box values ${x0}um ${y0}um ${x1}um ${y1}um
    paint $layer
}

proc place {name device x y params {orient 0}} {
    set cell [magic::gencell_makecell sky130::$device {*}$params]
    getcell $cell $orient child 0 0 parent ${x}um ${y}um
    identify $name
}

proc pin {name layer x0 y0 x1 y1} {
    box values ${x0}um ${y0}um ${x1}um ${y1}um
    label $name c $layer
    port make
}

load ldo_cout -silent

# Array
set units 4
set rows [expr {int(ceil(sqrt($units)))}]
set columns [expr {($units + $rows - 1) / $rows}]

# Every column is a gencell of its own, because with nx above 1 the generator
# leaves the columns' top plates apart. Within a column it ties the top plates
# through metal4 at the units' middle and the bottom plates through a metal4
# strap over the via3 column on the right. The pitches and offsets below are
# measured from its drawing, relative to the gencell's origin.
set column_pitch 28.06
set row_pitch 26.6
set plate_left -13.035
set plate_right 11.575
set plate_reach 12.305
set strap_left 12.91
set strap_reach 13.3
set array_left -13.43
set strap_right 13.91
set bar_gap 1.2
set bar_width 4.0

set top_y [expr {($rows - 1) * $row_pitch}]
set out_bottom [expr {$top_y + $strap_reach + $bar_gap}]
set out_top [expr {$out_bottom + $bar_width}]
set vss_top [expr {-$strap_reach - $bar_gap}]
set vss_bottom [expr {$vss_top - $bar_width}]
set right [expr {($columns - 1) * $column_pitch + $strap_right}]

for {set column 0} {$column < $columns} {incr column} {
    set count [expr {min($rows, $units - $column * $rows)}]
    set x [expr {$column * $column_pitch}]
    set y [expr {($count - 1) * $row_pitch / 2.0}]
    place xc$column sky130_fd_pr__cap_mim_m3_1 $x $y \
        [list w 25 l 25 nx 1 ny $count]

    # The strap is widened into the gap between columns for the VSS current.
    set column_top [expr {($count - 1) * $row_pitch}]
    rect m4 [expr {$x + $plate_left}] [expr {$column_top + $plate_reach}] \
        [expr {$x + $plate_right}] $out_bottom
    rect m4 [expr {$x + $strap_left}] $vss_top \
        [expr {$x + $strap_right}] [expr {$column_top + $strap_reach}]
}

# Ports
rect m4 $array_left $out_bottom $right $out_top
rect m4 $array_left $vss_bottom $right $vss_top
pin OUT metal4 $array_left $out_bottom $right $out_top
pin VSS metal4 $array_left $vss_bottom $right $vss_top

gds write ldo_cout
quit -noprompt
