# ldo_div: feedback and power-good divider with its feed-forward MIM

# Lengths are in um, with unit (row 0, column 0) at the origin. The string is
# 5 rows of 19 units plus a dummy at each end of every row, in a VSS tap ring.
# The MIM row stands above the ring, OUT and FB come up the right side and
# PGTAP up the left.

proc rect {layer x0 y0 x1 y1} {
    box values ${x0}um ${y0}um ${x1}um ${y1}um
    paint $layer
}

proc pad {layer x y half} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc via1 {x y} {
    pad m1 $x $y 0.19
    pad m2 $x $y 0.19
    pad via1 $x $y 0.13
}

proc via2 {x y} {
    pad m2 $x $y 0.24
    pad m3 $x $y 0.24
    pad via2 $x $y 0.14
}

proc via3 {x y} {
    pad m3 $x $y 0.26
    pad m4 $x $y 0.26
    pad via3 $x $y 0.16
}

proc pin {name layer x0 y0 x1 y1} {
    box values ${x0}um ${y0}um ${x1}um ${y1}um
    label $name c $layer
    port make
}

# Tap bar with li and metal1 over its whole length
proc tapbar {x0 y0 x1 y1} {
    rect psd $x0 $y0 $x1 $y1
    rect li [expr {$x0 + 0.05}] [expr {$y0 + 0.05}] [expr {$x1 - 0.05}] [expr {$y1 - 0.05}]
    rect m1 [expr {$x0 + 0.05}] [expr {$y0 + 0.05}] [expr {$x1 - 0.05}] [expr {$y1 - 0.05}]
    if {$x1 - $x0 > $y1 - $y0} {
        set cut [list [expr {$x0 + 0.6}] [expr {$y0 + 0.165}] [expr {$x1 - 0.6}] [expr {$y1 - 0.165}]]
    } else {
        set cut [list [expr {$x0 + 0.165}] [expr {$y0 + 0.6}] [expr {$x1 - 0.165}] [expr {$y1 - 0.6}]]
    }
    rect psc {*}$cut
    rect mcon {*}$cut
}

load ldo_div -silent

# Unit table
# One letter per unit, top row first, dummy columns included: T is RT (OUT to
# PGTAP), M is RM (PGTAP to FB), B is RB (FB to VSS) and D a dummy. The table
# is symmetric about its centre in both directions, so every section has its
# centroid there.
set table {
    DBBTBBBBBBTBBBBBBTBBD
    DBBTBBBBBBTBBBBBBTBBD
    DBBTBBBBMMTMMBBBBTBBD
    DBBTBBBBBBTBBBBBBTBBD
    DBBTBBBBBBTBBBBBBTBBD
}
set rows [llength $table]
set columns [expr {[string length [lindex $table 0]] - 2}]

# Unit geometry, from the generator's drawing: poly 5.73 wide and 7.29 long
# with its heads, head metal from 1.54 to 3.585 off the unit's centre.
set pitch_x 6.21
set pitch_y 7.81
set half_x 2.865
set half_y 3.645
set head_half 2.845
set head_inner 1.54
set head_outer 3.585

proc unit_x {column} {
    global pitch_x
    return [expr {$column * $pitch_x}]
}

proc unit_y {row} {
    global pitch_y
    return [expr {$row * $pitch_y}]
}

proc letter {row column} {
    global table rows
    return [string index [lindex $table [expr {$rows - 1 - $row}]] [expr {$column + 1}]]
}

# Units
set unit [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_5p73 \
    w 5.73 l 3.13 nx 1 guard 0]
for {set row 0} {$row < $rows} {incr row} {
    for {set column -1} {$column <= $columns} {incr column} {
        getcell $unit 0 child 0 0 parent [unit_x $column]um [unit_y $row]um
        identify xr_${row}_[expr {$column + 1}]
    }
}

# Column straps
# Facing heads of two units of the same section are joined across the gap,
# so every column is a vertical run of its section.
for {set column -1} {$column <= $columns} {incr column} {
    set x [unit_x $column]
    for {set row 0} {$row < $rows - 1} {incr row} {
        if {[letter $row $column] eq [letter [expr {$row + 1}] $column]} {
            rect m1 [expr {$x - $head_half}] [expr {[unit_y $row] + $head_outer - 0.1}] \
                [expr {$x + $head_half}] [expr {[unit_y [expr {$row + 1}]] - $head_outer + 0.1}]
        }
    }
}

# Head tracks
# Each head row carries up to three metal2 tracks over its heads and never
# over a unit's body, so every unit keeps bare poly. A track is named by its
# row, the heads it lands on and its index from the head's outer edge.
proc track_y {row side index} {
    global pitch_y
    set offset [expr {3.26 - 0.7 * $index}]
    if {$side eq "bottom"} {
        set offset [expr {-$offset}]
    }
    return [expr {$row * $pitch_y + $offset}]
}

proc track {row side index x0 x1} {
    set y [track_y $row $side $index]
    rect m2 [expr {min($x0, $x1) - 0.2}] [expr {$y - 0.2}] [expr {max($x0, $x1) + 0.2}] [expr {$y + 0.2}]
}

# Links between runs, as pairs of columns joined on one track. Together with
# the straps they give RT as 16, 9, 2, RM as 7, 8, 10, 11 in row 2, and RB
# from column 18 round to column 0.
set links {
    0 bottom 0 {18 17 15 14 12 10 7 6 4 3 1 0}
    0 bottom 1 {13 11 8 5}
    0 bottom 2 {16 9}
    1 top 0 {11 10 7 8}
    2 bottom 0 {8 10}
    2 top 0 {7 8 10 11}
    3 bottom 0 {11 10 8 7}
    4 top 0 {17 15 14 13 12 11 10 8 7 6 5 4 3 1}
    4 top 1 {9 2}
}
foreach {row side index pairs} $links {
    set y [track_y $row $side $index]
    foreach {from to} $pairs {
        track $row $side $index [unit_x $from] [unit_x $to]
        via1 [unit_x $from] $y
        via1 [unit_x $to] $y
    }
}

# Guard ring
set array_left [expr {[unit_x -1] - $half_x}]
set array_right [expr {[unit_x $columns] + $half_x}]
set array_bottom [expr {-$half_y}]
set array_top [expr {[unit_y [expr {$rows - 1}]] + $half_y}]
set ring_left [expr {$array_left - 1.5}]
set ring_right [expr {$array_right + 1.5}]
set ring_bottom [expr {$array_bottom - 1.5}]
set ring_top [expr {$array_top + 1.5}]
tapbar $ring_left $ring_bottom $ring_right [expr {$ring_bottom + 0.5}]
tapbar $ring_left [expr {$ring_top - 0.5}] $ring_right $ring_top
tapbar $ring_left $ring_bottom [expr {$ring_left + 0.5}] $ring_top
tapbar [expr {$ring_right - 0.5}] $ring_bottom $ring_right $ring_top

# Dummies to the ring
# Both heads of every dummy run out to the ring on metal1, so each dummy is
# shorted and tied to VSS.
for {set row 0} {$row < $rows} {incr row} {
    foreach sign {-1 1} {
        set y [expr {[unit_y $row] + $sign * ($head_inner + $head_outer) / 2.0}]
        set half [expr {($head_outer - $head_inner) / 2.0}]
        rect m1 [expr {$ring_left + 0.2}] [expr {$y - $half}] \
            [expr {[unit_x -1] - $head_half + 0.1}] [expr {$y + $half}]
        rect m1 [expr {[unit_x $columns] + $head_half - 0.1}] [expr {$y - $half}] \
            [expr {$ring_right - 0.2}] [expr {$y + $half}]
    }
}

# RB ends on the top head of column 0, tied straight up into the ring
set x [unit_x 0]
rect m1 [expr {$x - $head_half}] [expr {[unit_y [expr {$rows - 1}]] + $head_outer - 0.1}] \
    [expr {$x + $head_half}] [expr {$ring_top - 0.2}]

# Feed-forward MIM
# One column of four units, turned into a row. The top plates are tied by the
# generator's metal4 through the gaps, which leaves a stub at each end, and the
# bottom plates by its metal4 strap along the lower edge.
set mim_x [expr {([unit_x -1] + [unit_x $columns]) / 2.0}]
set mim_half_x 73.2
set mim_plate_x 72.6
set mim_half_y 18.43
set mim_y [expr {$ring_top + 1.5 + $mim_half_y}]
set mim [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 \
    w 35 l 35 nx 1 ny 4]
getcell $mim 90 child 0 0 parent ${mim_x}um ${mim_y}um
identify xcf

# Side runs
set pg_x [expr {$ring_left - 2.0}]
set fb_x [expr {$ring_right + 2.5}]
set out_left [expr {$mim_x + $mim_plate_x + 1.3}]
set out_right [expr {$out_left + 2.0}]
set cell_left [expr {$mim_x - $mim_half_x}]
set cell_bottom [expr {$ring_bottom - 2.0}]
set cell_top [expr {$mim_y + $mim_half_y}]

# PGTAP: foot of RT, up the left side, along row 2 to RM
set y0 [track_y 0 bottom 1]
set y2 [track_y 2 bottom 0]
track 0 bottom 1 [unit_x 2] $pg_x
via1 [unit_x 2] $y0
via2 $pg_x $y0
rect m3 [expr {$pg_x - 0.5}] [expr {$y0 - 0.5}] [expr {$pg_x + 0.5}] [expr {$y2 + 0.5}]
via2 $pg_x $y2
track 2 bottom 0 [expr {$cell_left + 0.2}] [unit_x 7]
via1 [unit_x 7] $y2

# FB: foot of RM, up the right side to the head of RB and the bottom plates
set y5 [track_y 4 top 0]
track 2 bottom 0 [unit_x 11] [expr {$out_right - 0.2}]
via1 [unit_x 11] $y2
via2 $fb_x $y2
rect m3 [expr {$fb_x - 0.5}] [expr {$y2 - 0.5}] [expr {$fb_x + 0.5}] [expr {$mim_y - $mim_half_y + 1.0}]
track 4 top 0 [unit_x 18] $fb_x
via1 [unit_x 18] $y5
via2 $fb_x $y5

# OUT: top plates through the right stub, down the side to the head of RT
set y6 [track_y 4 top 1]
set stub_y [expr {$mim_y + 0.73}]
rect m4 [expr {$mim_x + $mim_half_x - 0.6}] [expr {$stub_y - 0.26}] \
    [expr {$out_right - 0.2}] [expr {$stub_y + 0.26}]
via3 [expr {$out_right - 0.7}] $stub_y
rect m3 $out_left [expr {$y6 - 0.5}] $out_right $cell_top
track 4 top 1 [unit_x 16] [expr {$out_right - 0.5}]
via1 [unit_x 16] $y6
via2 [expr {$out_right - 0.7}] $y6

# VSS port under the ring
set vss_top [expr {$ring_bottom + 0.45}]
rect m1 $ring_left $cell_bottom $ring_right $vss_top
rect m2 $ring_left $cell_bottom $ring_right $vss_top
rect via1 [expr {$ring_left + 0.3}] [expr {$cell_bottom + 0.3}] \
    [expr {$ring_right - 0.3}] [expr {$vss_top - 0.3}]

# Ports
pin OUT metal3 $out_left [expr {$cell_top - 2.0}] $out_right $cell_top
pin PGTAP metal2 $cell_left [expr {$y2 - 0.2}] [expr {$pg_x - 0.5}] [expr {$y2 + 0.2}]
pin FB metal2 [expr {$fb_x + 0.5}] [expr {$y2 - 0.2}] $out_right [expr {$y2 + 0.2}]
pin VSS metal2 $ring_left $cell_bottom $ring_right [expr {$cell_bottom + 2.0}]

gds write ldo_div
quit -noprompt
