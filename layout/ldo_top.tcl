# ldo_top: the bedrock-rail hard macro, every drawn leaf and the routed sequencer

# Lengths are in um with the origin at the macro's lower-left corner. Every
# leaf is placed by the lower-left corner of its bounding box, and every wire
# starts from a port rectangle looked up by its label in the leaf, so a leaf
# that grows moves its neighbours and its wires with it.

set sequencer ../seq/route/results/sky130hd/ldo_seq/base/6_final.gds
set leaves {ldo_pass ldo_cout ldo_bias ldo_buf ldo_clamp ldo_ea ldo_ls ldo_div ldo_pgcomp ldo_softstart ldo_ref}

# The routed block keeps its standard cells exactly as the flow wrote them.
gds readonly true
gds read $sequencer
gds readonly false
foreach leaf $leaves {
    gds read $leaf
}

box values 0 0 1um 1um
set scale [expr {1.0 / [lindex [box values] 2]}]

proc um {values} {
    set result {}
    foreach value $values {
        lappend result [expr {$value * $::scale}]
    }
    return $result
}

proc rect {layer x0 y0 x1 y1} {
    box values [expr {min($x0, $x1)}]um [expr {min($y0, $y1)}]um \
        [expr {max($x0, $x1)}]um [expr {max($y0, $y1)}]um
    paint $layer
}

# Bounding box and port rectangles of every leaf, in its own coordinates
# (the routed block carries its die area as a fixed bounding box)
foreach leaf [concat $leaves ldo_seq] {
    load $leaf -silent
    select top cell
    set fixed [property FIXED_BBOX]
    if {$fixed ne ""} {
        set outline($leaf) [um $fixed]
    } else {
        set outline($leaf) [um [box values]]
    }
}

proc port_box {leaf port} {
    global ports
    if {![info exists ports($leaf,$port)]} {
        load $leaf -silent
        select top cell
        if {[catch {findlabel $port}]} {
            error "no label $port in $leaf"
        }
        set ports($leaf,$port) [um [box values]]
        load ldo_top -silent
    }
    return $ports($leaf,$port)
}

cellname create ldo_top
load ldo_top -silent

# Place a leaf with its lower-left corner at (x, y), mirrored left to right
# when flip is 1.
proc place {instance leaf x y {flip 0}} {
    global outline placed
    box position 0 0
    if {$flip} {
        getcell $leaf h child lr parent ${x}um ${y}um
    } else {
        getcell $leaf 0 child ll parent ${x}um ${y}um
    }
    identify $instance
    set placed($instance) [list $leaf $x $y $flip]
}

proc width {leaf} {
    lassign $::outline($leaf) x0 y0 x1 y1
    return [expr {$x1 - $x0}]
}

proc height {leaf} {
    lassign $::outline($leaf) x0 y0 x1 y1
    return [expr {$y1 - $y0}]
}

proc right {instance} {
    lassign $::placed($instance) leaf x y flip
    return [expr {$x + [width $leaf]}]
}

proc top {instance} {
    lassign $::placed($instance) leaf x y flip
    return [expr {$y + [height $leaf]}]
}

# A port's rectangle in the macro
proc terminal {instance name} {
    global outline placed
    lassign $placed($instance) leaf x y flip
    lassign $outline($leaf) left bottom right top
    lassign [port_box $leaf $name] x0 y0 x1 y1
    if {$flip} {
        return [list [expr {$x + $right - $x1}] [expr {$y + $y0 - $bottom}] \
                    [expr {$x + $right - $x0}] [expr {$y + $y1 - $bottom}]]
    }
    return [list [expr {$x + $x0 - $left}] [expr {$y + $y0 - $bottom}] \
                [expr {$x + $x1 - $left}] [expr {$y + $y1 - $bottom}]]
}

proc cx {box} { return [expr {([lindex $box 0] + [lindex $box 2]) / 2.0}] }
proc cy {box} { return [expr {([lindex $box 1] + [lindex $box 3]) / 2.0}] }
proc mid {pair} { return [expr {([lindex $pair 0] + [lindex $pair 1]) / 2.0}] }
proc x0 {box} { return [lindex $box 0] }
proc y0 {box} { return [lindex $box 1] }
proc x1 {box} { return [lindex $box 2] }
proc y1 {box} { return [lindex $box 3] }

# Straight wires, extended by half their width at both ends so that corners join
set wide(m1) 0.4
set wide(m2) 0.4
set wide(m3) 0.5
set wide(m4) 0.6

proc hw {layer y from to {width 0}} {
    set half [expr {($width > 0 ? $width : $::wide($layer)) / 2.0}]
    rect $layer [expr {min($from, $to) - $half}] [expr {$y - $half}] \
        [expr {max($from, $to) + $half}] [expr {$y + $half}]
}

proc vw {layer x from to {width 0}} {
    set half [expr {($width > 0 ? $width : $::wide($layer)) / 2.0}]
    rect $layer [expr {$x - $half}] [expr {min($from, $to) - $half}] \
        [expr {$x + $half}] [expr {max($from, $to) + $half}]
}

# One cut with its pads, from metal level lower to lower + 1
set cut(1) {0.13 0.19}
set cut(2) {0.14 0.24}
set cut(3) {0.16 0.26}
set cut(4) {0.59 0.8}

proc via {level x y} {
    lassign $::cut($level) half pad
    rect m$level [expr {$x - $pad}] [expr {$y - $pad}] [expr {$x + $pad}] [expr {$y + $pad}]
    rect m[expr {$level + 1}] [expr {$x - $pad}] [expr {$y - $pad}] [expr {$x + $pad}] [expr {$y + $pad}]
    rect via$level [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc stack {x y lower upper} {
    for {set level $lower} {$level < $upper} {incr level} {
        via $level $x $y
    }
}

# Cut arrays over a rectangle for the supply and output straps
proc viafield {lower upper x0 y0 x1 y1} {
    for {set level $lower} {$level < $upper} {incr level} {
        rect m$level $x0 $y0 $x1 $y1
        rect m[expr {$level + 1}] $x0 $y0 $x1 $y1
        set inset [expr {$level == 4 ? 0.2 : 0.1}]
        rect via$level [expr {$x0 + $inset}] [expr {$y0 + $inset}] [expr {$x1 - $inset}] [expr {$y1 - $inset}]
    }
}

# Floorplan
# Row 1 holds the output stage over the bottom channel, rows 2 and 3 the
# loop and the power-good path. Every channel between rows carries signals
# on metal2, with metal3 crossing it, and the VSS and VDD stripes on metal5.
set bottom 18.0
set side 14.0
set gap 10.0
set channel 14.0

place xpass ldo_pass $side $bottom 1
place xcout ldo_cout [expr {[right xpass] + $gap}] $bottom
place xbias ldo_bias [expr {[right xcout] + $gap}] $bottom
place xseq ldo_seq [expr {[right xbias] + $gap}] $bottom

set a0 [expr {max([top xpass], [top xcout], [top xbias], [top xseq])}]
set row2 [expr {$a0 + $channel}]
place xbuf ldo_buf $side $row2
place xclamp ldo_clamp [expr {[right xbuf] + $gap}] $row2
place xea ldo_ea [expr {[right xclamp] + $gap}] $row2
place xls ldo_ls [expr {[right xea] + $gap}] $row2

set b0 [expr {max([top xbuf], [top xclamp], [top xea], [top xls])}]
set row3 [expr {$b0 + $channel}]
place xdiv ldo_div $side $row3 1
place xpg ldo_pgcomp [expr {[right xdiv] + $gap}] $row3
place xss ldo_softstart [expr {[right xpg] + $gap}] $row3

# The reference column stands right of the rows: the inputs' verticals, the
# seven level shifters of the reference stacked at a 21 um pitch with their
# outputs facing ldo_ref, and ldo_ref itself.
set core_right [expr {[right xss] + $side}]
set pitch_ls 21.0
set zone [expr {$core_right + 1.6}]
set bank_x [expr {$core_right + 22.0}]
set ref_controls {SEL FAST T0 T1 T2 T3 T4}
foreach name $ref_controls {
    set k [lsearch $ref_controls $name]
    place xls_$name ldo_ls $bank_x [expr {$bottom + $pitch_ls * $k}]
}
place xref ldo_ref [expr {[right xls_SEL] + 3.0}] $bottom

set width [expr {[right xref] + $side}]
set height [expr {max([top xdiv], [top xpg], [top xss], [top xref] + 20.0) + 6.0}]

# Tracks: metal2 in channels A (rows 1 to 2) and B (rows 2 to 3), one per net
foreach {net offset} {GATE 1.5 VBP 3.0 PD_HV 4.5 PDB_HV 6.0 PD 7.5 VDDL 9.0 VREF 10.5} {
    set trackA($net) [expr {$a0 + $offset}]
}
foreach {net offset} {EA_OUT 1.5 GATE 3.0 VBP 4.5 RAMP 6.0 VREF 7.5 FB 9.0} {
    set trackB($net) [expr {$b0 + $offset}]
}
set stripeA(VSS) [list [expr {$a0 + 0.8}] [expr {$a0 + 5.2}]]
set stripeA(VDD) [list [expr {$a0 + 7.5}] [expr {$a0 + 12.8}]]
set stripeB(VDD) [list [expr {$b0 + 0.8}] [expr {$b0 + 5.2}]]
set stripeB(VSS) [list [expr {$b0 + 7.5}] [expr {$b0 + 12.8}]]

# Bottom channel, metal2 under row 1
foreach {net y} {LVSS 2.5 SENSE 4.6 VREF 6.2 PGOOD 7.6 CLK 9.0 PD 10.4 VDDL 12.0} {
    set low($net) $y
}

# Pins on the bottom edge, in the order of the ports table
proc pin {name layer x0 y0 x1 y1 class use} {
    rect $layer $x0 $y0 $x1 $y1
    box values ${x0}um ${y0}um ${x1}um ${y1}um
    label $name s $layer
    port make
    port $name class $class
    port $name use $use
}

set pass_out [terminal xpass OUT]
set pass_vdd [terminal xpass VDD]
set vdd_x {3.0 11.0}
set vss_x {17.0 25.0}
set vddl_x 30.5
set vref_x 36.0
set out_x [list [expr {[x1 $pass_out] + 0.9}] [expr {[x1 $pass_out] + 8.9}]]

# VDD: strap up the left side, to the pass device's drain bus and the stripes
lassign $vdd_x left right
rect m4 $left 0 $right [expr {[lindex $stripeB(VDD) 1]}]
viafield 2 4 [expr {$left + 0.5}] [expr {[y0 $pass_vdd] + 1.0}] [expr {$right - 0.5}] [expr {[y1 $pass_vdd] - 1.0}]
rect m2 $left [expr {[y0 $pass_vdd] + 1.0}] [x1 $pass_vdd] [expr {[y1 $pass_vdd] - 1.0}]
foreach stripe [list $stripeA(VDD) $stripeB(VDD)] {
    lassign $stripe y0 y1
    rect m5 $left $y0 [expr {$core_right - $side}] $y1
    viafield 4 5 $left $y0 $right $y1
}
pin VDD m4 $left 0 $right 1.0 inout power

# OUT: strap from the pass device's source bus and the capacitor down to the pin
lassign $out_x left right
set cout_out [terminal xcout OUT]
rect m4 $left 0 $right [y1 $cout_out]
rect m4 $left [y0 $cout_out] [x0 $cout_out] [y1 $cout_out]
viafield 2 4 [expr {$left + 0.5}] [expr {[y0 $pass_out] + 1.0}] [expr {$right - 0.5}] [expr {[y1 $pass_out] - 1.0}]
rect m2 [x0 $pass_out] [expr {[y0 $pass_out] + 1.0}] $right [expr {[y1 $pass_out] - 1.0}]
pin OUT m4 $left 0 $right 1.0 output signal

# FB is sensed at the OUT pin, so the strap's drop is inside the loop. The
# divider's top runs round the left side on its own wire, wide enough that
# the divider's 68 uA drops about a millivolt along it.
set out_sense [expr {($left + $right) / 2.0}]
set sense_x 2.1
viafield 2 4 [expr {$out_sense - 1.0}] [expr {$low(SENSE) - 0.7}] [expr {$out_sense + 1.0}] [expr {$low(SENSE) + 0.7}]
hw m2 $low(SENSE) $sense_x $out_sense 1.4
set div_out [terminal xdiv OUT]
vw m3 $sense_x $low(SENSE) [expr {$height - 2.0}] 1.0
hw m3 [expr {$height - 2.0}] $sense_x [cx $div_out] 1.0
vw m3 [cx $div_out] [y1 $div_out] [expr {$height - 2.0}] 1.0
viafield 2 3 [expr {$sense_x - 0.5}] [expr {$low(SENSE) - 0.7}] [expr {$sense_x + 0.5}] [expr {$low(SENSE) + 0.7}]

# VSS: the analog cells' bus under row 1 and the stripes, joined to the
# logic's own return only at the pin
lassign $vss_x left right
set bus {13.4 16.0}
rect m4 $left 0 $right [lindex $bus 1]
viafield 1 4 $left [lindex $bus 0] $right [lindex $bus 1]
rect m1 $left [lindex $bus 0] [expr {$width - 2.0}] [lindex $bus 1]
pin VSS m4 $left 0 $right 1.0 inout ground

set pass_vss [terminal xpass VSS]
rect m1 [x0 $pass_vss] [lindex $bus 1] [x1 $pass_vss] [y1 $pass_vss]
set bias_vss [terminal xbias VSS]
rect m1 [x0 $bias_vss] [lindex $bus 1] [x1 $bias_vss] [y1 $bias_vss]
set cout_vss [terminal xcout VSS]
set x [cx $cout_vss]
rect m4 [expr {$x - 6.0}] [lindex $bus 0] [expr {$x + 6.0}] [y1 $cout_vss]
viafield 1 4 [expr {$x - 6.0}] [lindex $bus 0] [expr {$x + 6.0}] [lindex $bus 1]

# the stripes meet the bus on the right side
set column [list [expr {$core_right - 5.6}] [expr {$core_right - 2.0}]]
lassign $column left right
foreach stripe [list $stripeA(VSS) $stripeB(VSS)] {
    lassign $stripe y0 y1
    rect m5 [expr {$side - 1.0}] $y0 $right $y1
}
rect m5 $left [lindex $bus 0] $right [lindex $stripeB(VSS) 1]
viafield 1 5 $left [lindex $bus 0] $right [lindex $bus 1]

# Each leaf's VSS to the nearest stripe
proc drop {x y stripe lower} {
    set target [mid $stripe]
    vw m3 $x $y $target
    if {$lower < 3} { stack $x $y $lower 3 }
    stack $x $target 3 5
}
set box [terminal xbuf VSS]
hw m1 [cy $box] [x1 $box] 75.6
via 1 75.6 [cy $box]
via 2 75.6 [cy $box]
drop 75.6 [cy $box] $stripeA(VSS) 3
set box [terminal xclamp VSS]
drop [expr {[x0 $box] + 1.5}] [cy $box] $stripeA(VSS) 2
set box [terminal xea VSS]
set x [expr {[x0 $box] - 1.6}]
hw m2 [cy $box] $x [x1 $box]
drop $x [cy $box] $stripeA(VSS) 2
set box [terminal xls VSS]
drop [cx $box] [cy $box] $stripeA(VSS) 2
set box [terminal xdiv VSS]
foreach x {40.0 90.0 140.0} {
    drop $x [cy $box] $stripeB(VSS) 2
}
set box [terminal xpg VSS]
drop [cx $box] [cy $box] $stripeB(VSS) 3
set box [terminal xss VSS]
drop [cx $box] [cy $box] $stripeB(VSS) 3

# Each leaf's VDD to the nearest stripe
set box [terminal xbuf VDD]
vw m3 [cx $box] [y1 $box] [mid $stripeB(VDD)]
stack [cx $box] [mid $stripeB(VDD)] 3 5
set box [terminal xbias VDD]
stack [cx $box] [expr {[y1 $box] - 0.5}] 2 3
vw m3 [cx $box] [expr {[y1 $box] - 0.5}] [mid $stripeA(VDD)]
stack [cx $box] [mid $stripeA(VDD)] 3 5
set box [terminal xea VDD]
set x [expr {[x1 $box] + 1.5}]
hw m2 [cy $box] [x0 $box] $x
via 2 $x [cy $box]
vw m3 $x [cy $box] [mid $stripeA(VDD)]
stack $x [mid $stripeA(VDD)] 3 5
set box [terminal xls VDD]
vw m3 [cx $box] [y1 $box] [mid $stripeB(VDD)]
stack [cx $box] [mid $stripeB(VDD)] 3 5
set box [terminal xss VDD]
set x [expr {[x0 [terminal xss VBP]] - 5.6}]
hw m2 [expr {[y1 $box] + 1.5}] [cx $box] $x
vw m2 [cx $box] [y1 $box] [expr {[y1 $box] + 1.5}]
via 2 $x [expr {[y1 $box] + 1.5}]
vw m3 $x [expr {[y1 $box] + 1.5}] [mid $stripeB(VDD)]
stack $x [mid $stripeB(VDD)] 3 5

# A net along a channel track: for each terminal, a metal3 drop from the
# track to (x, y), then metal2 across to the terminal when it is beside the
# drop. Terminals on metal2 get a via at their end of the drop.
proc tap {track x y {layer m3}} {
    vw m3 $x $track $y
    via 2 $x $track
    if {$layer eq "m2"} {
        via 2 $x $y
    }
}

# GATE: pass device, clamp and follower
set pass_gate [terminal xpass GATE]
set column_gate [expr {[right xbuf] + 2.5}]
vw m2 [cx $pass_gate] [y1 $pass_gate] $trackA(GATE)
hw m2 $trackA(GATE) [cx $pass_gate] $column_gate
vw m3 $column_gate $trackA(GATE) $trackB(GATE)
via 2 $column_gate $trackA(GATE)
via 2 $column_gate $trackB(GATE)
set box [terminal xbuf GATE]
hw m2 $trackB(GATE) [cx $box] $column_gate
tap $trackB(GATE) [cx $box] [y1 $box]
set box [terminal xclamp GATE]
set y [expr {[y1 $box] + 1.2}]
hw m2 $y $column_gate [cx $box]
vw m2 [cx $box] [y1 $box] $y
via 2 $column_gate $y

# EA_OUT: amplifier, follower and clamp
set column_ea [expr {$column_gate + 4.0}]
set box [terminal xea EA_OUT]
hw m2 $trackB(EA_OUT) [cx [terminal xbuf EA_OUT]] [cx $box]
tap $trackB(EA_OUT) [cx $box] [y1 $box]
set box [terminal xbuf EA_OUT]
vw m2 [cx $box] [y1 $box] $trackB(EA_OUT)
vw m3 $column_ea $trackB(EA_OUT) [expr {[y1 [terminal xclamp EA_OUT]] + 2.7}]
via 2 $column_ea $trackB(EA_OUT)
set box [terminal xclamp EA_OUT]
set y [expr {[y1 $box] + 2.7}]
hw m2 $y $column_ea [cx $box]
vw m2 [cx $box] [y1 $box] $y
via 2 $column_ea $y

# OUT at the clamp: to a metal4 tab on the capacitor's top plate bar
set box [terminal xclamp OUT]
set x [expr {[right xclamp] + 3.0}]
set y [expr {[y1 $box] + 4.2}]
vw m2 [cx $box] [y1 $box] $y
hw m2 $y [cx $box] $x
via 2 $x $y
vw m3 $x $y [expr {$a0 + 2.0}]
rect m4 [expr {$x - 1.0}] [y1 $cout_out] [expr {$x + 1.0}] [expr {$a0 + 2.5}]
via 3 $x [expr {$a0 + 2.0}]

# The gap between ldo_pgcomp and ldo_softstart, and the one between ldo_ea
# and ldo_ls, each carry a column of metal3 verticals
set gap3 [expr {[right xpg] + 1.4}]
foreach net {VREF PD_HV VDD VBP RAMP} {
    set column3($net) $gap3
    set gap3 [expr {$gap3 + 1.5}]
}
set gap2 [expr {[right xea] + 1.4}]
foreach net {VDD VBP PD VDDL} {
    set column2($net) $gap2
    set gap2 [expr {$gap2 + 1.5}]
}
set gap1 [expr {[right xbias] + 1.4}]
foreach net {PD_HV PD LVSS VDDL} {
    set column1($net) $gap1
    set gap1 [expr {$gap1 + 1.5}]
}

# PD_HV: level shifter to the bias, the clamps and the soft start
set box [terminal xls PD_HV]
set x [expr {[x1 $box] + 0.6}]
hw m3 [cy $box] [x0 $box] $x
via 2 $x [cy $box]
hw m2 [cy $box] $x $column3(PD_HV)
via 2 $column3(PD_HV) [cy $box]
vw m3 $column3(PD_HV) $trackA(PD_HV) [cy [terminal xss PD_HV]]
via 2 $column3(PD_HV) $trackA(PD_HV)
set box [terminal xss PD_HV]
hw m2 [cy $box] $column3(PD_HV) [x1 $box]
via 2 $column3(PD_HV) [cy $box]
set column_pd [expr {$column_ea + 2.0}]
hw m2 $trackA(PD_HV) $column_pd $column3(PD_HV)
set box [terminal xclamp PD_HV]
tap $trackA(PD_HV) $column_pd [cy $box]
hw m2 [cy $box] $column_pd [x1 $box]
via 2 $column_pd [cy $box]
set box [terminal xbias PD_HV]
tap $trackA(PD_HV) $column1(PD_HV) [cy $box]
hw m2 [cy $box] [x0 $box] $column1(PD_HV)
via 2 $column1(PD_HV) [cy $box]

# PDB_HV: level shifter to the bias
set box [terminal xls PDB_HV]
set x $column3(VREF)
hw m3 [cy $box] [x0 $box] $x
vw m3 $x [cy $box] $trackA(PDB_HV)
via 2 $x $trackA(PDB_HV)
set bias_pdb [terminal xbias PDB_HV]
hw m2 $trackA(PDB_HV) [cx $bias_pdb] $x
vw m3 [cx $bias_pdb] [y1 $bias_pdb] $trackA(PDB_HV)
via 2 [cx $bias_pdb] $trackA(PDB_HV)

# VBP: bias to the amplifier, the follower and the soft start
set box [terminal xbias VBP]
stack [cx $box] [expr {[y1 $box] - 0.5}] 2 3
tap $trackA(VBP) [cx $box] [expr {[y1 $box] - 0.5}]
hw m2 $trackA(VBP) [cx $box] $column2(VBP)
vw m3 $column2(VBP) $trackA(VBP) $trackB(VBP)
via 2 $column2(VBP) $trackA(VBP)
via 2 $column2(VBP) $trackB(VBP)
set buf_vbp [terminal xbuf VBP]
hw m2 $trackB(VBP) [cx $buf_vbp] $column3(VBP)
tap $trackB(VBP) [cx $buf_vbp] [expr {[y1 $buf_vbp] + 0.5}]
rect m4 [x0 $buf_vbp] [y0 $buf_vbp] [x1 $buf_vbp] [expr {[y1 $buf_vbp] + 0.8}]
via 3 [cx $buf_vbp] [expr {[y1 $buf_vbp] + 0.5}]
set box [terminal xea VBP]
rect m1 [x0 $box] [y0 $box] [x1 $box] [expr {[y1 $box] + 0.7}]
stack [cx $box] [expr {[y1 $box] + 0.45}] 1 3
tap $trackB(VBP) [cx $box] [expr {[y1 $box] + 0.45}]
set box [terminal xss VBP]
tap $trackB(VBP) $column3(VBP) [cy $box]
via 2 $column3(VBP) [cy $box]
hw m2 [cy $box] $column3(VBP) [x1 $box]

# RAMP: soft start to the amplifier
set box [terminal xss RAMP]
hw m3 [cy $box] $column3(RAMP) [x1 $box]
tap $trackB(RAMP) $column3(RAMP) [cy $box]
set ea_ramp [terminal xea RAMP]
hw m2 $trackB(RAMP) [cx $ea_ramp] $column3(RAMP)
tap $trackB(RAMP) [cx $ea_ramp] [y1 $ea_ramp]

# FB: divider to the amplifier, down the left side
set box [terminal xdiv FB]
set x [expr {$side - 1.5}]
hw m2 [cy $box] $x [x1 $box]
via 2 $x [cy $box]
vw m3 $x $trackB(FB) [cy $box]
via 2 $x $trackB(FB)
set ea_fb [terminal xea FB]
hw m2 $trackB(FB) $x [cx $ea_fb]
tap $trackB(FB) [cx $ea_fb] [y1 $ea_fb]

# PGTAP: divider to the comparator, across the gap between them
set from [terminal xdiv PGTAP]
set to [terminal xpg PGTAP]
set x [expr {[right xdiv] + $gap / 2.0}]
hw m2 [cy $from] [x0 $from] $x
via 2 $x [cy $from]
vw m3 $x [cy $from] [cy $to]
via 2 $x [cy $to]
hw m2 [cy $to] $x [x1 $to]

# VREF_SEL: the reference's selector to the amplifier and the comparator,
# along channel A from the reference column. The VREF pin runs on to ldo_ref
# along the bottom channel.
set column_vref [expr {[right xclamp] + 6.5}]
hw m2 $trackA(VREF) $column_vref [expr {$zone + 1.5 * 0}]
vw m3 $column_vref $trackA(VREF) $trackB(VREF)
via 2 $column_vref $trackA(VREF)
via 2 $column_vref $trackB(VREF)
set ea_vref [terminal xea VREF]
hw m2 $trackB(VREF) $column_vref $column3(VREF)
tap $trackB(VREF) [cx $ea_vref] [y1 $ea_vref]
set box [terminal xpg VREF]
tap $trackB(VREF) $column3(VREF) [cy $box]
via 2 $column3(VREF) [cy $box]
hw m2 [cy $box] [x0 $box] $column3(VREF)
rect m3 [expr {$vref_x - 0.25}] 0 [expr {$vref_x + 0.25}] $low(VREF)
via 2 $vref_x $low(VREF)
pin VREF m3 [expr {$vref_x - 0.5}] 0 [expr {$vref_x + 0.5}] 1.0 input signal

# Logic pins: each sequencer pin straight down to the macro's edge
set column_right [expr {[right xss] + 1.4}]
foreach net {CLK PGOOD VDDL} {
    set columnR($net) $column_right
    set column_right [expr {$column_right + 1.5}]
}
set top_track [expr {[top xpg] + 1.5}]
foreach net {CLK PGOOD VDDL} {
    set trackT($net) $top_track
    set top_track [expr {$top_track + 1.5}]
}
foreach {net pinname class} {PD pd input CLK clk input RESET_N reset_n input READY ready output PGOOD pgood input REFSEL refsel input} {
    set box [terminal xseq $pinname]
    set x [cx $box]
    set logic($net) $x
    vw m2 $x [expr {[y0 $box] - 1.0}] [y1 $box]
    via 2 $x [expr {[y0 $box] - 1.0}]
    rect m3 [expr {$x - 0.25}] 0 [expr {$x + 0.25}] [expr {[y0 $box] - 1.0}]
    if {$net eq "PGOOD"} { set class output }
    pin $net m3 [expr {$x - 0.5}] 0 [expr {$x + 0.5}] 1.0 $class signal
}

# CLK and PGOOD also reach the comparator, round the right side
foreach net {CLK PGOOD} {
    set box [terminal xpg $net]
    hw m2 $low($net) $logic($net) $columnR($net)
    via 2 $logic($net) $low($net)
    via 2 $columnR($net) $low($net)
    vw m3 $columnR($net) $low($net) $trackT($net)
    via 2 $columnR($net) $trackT($net)
    hw m2 $trackT($net) [cx $box] $columnR($net)
    tap $trackT($net) [cx $box] [y1 $box]
}

# PD also reaches the level shifter
hw m2 $low(PD) $column1(PD) $logic(PD)
via 2 $logic(PD) $low(PD)
vw m3 $column1(PD) $low(PD) $trackA(PD)
via 2 $column1(PD) $low(PD)
via 2 $column1(PD) $trackA(PD)
set box [terminal xls PD]
hw m2 $trackA(PD) $column2(PD) $column1(PD)
tap $trackA(PD) $column2(PD) [cy $box]
via 2 $column2(PD) [cy $box]
hw m2 [cy $box] $column2(PD) [x1 $box]

# VDDL: pin to the sequencer's supply stripe, the level shifter and the comparator
rect m3 [expr {$vddl_x - 0.25}] 0 [expr {$vddl_x + 0.25}] $low(VDDL)
via 2 $vddl_x $low(VDDL)
rect m3 [expr {$vddl_x - 1.0}] 0 [expr {$vddl_x + 1.0}] 1.0
pin VDDL m3 [expr {$vddl_x - 1.0}] 0 [expr {$vddl_x + 1.0}] 1.0 inout power
hw m2 $low(VDDL) $vddl_x $columnR(VDDL) 1.0
via 2 $column1(VDDL) $low(VDDL)
via 2 $columnR(VDDL) $low(VDDL)
set seq_vdd [terminal xseq VDD]
vw m3 $column1(VDDL) $low(VDDL) $trackA(VDDL)
via 2 $column1(VDDL) $trackA(VDDL)
stack $column1(VDDL) [cy $seq_vdd] 3 5
rect m5 [expr {$column1(VDDL) - 0.8}] [y0 $seq_vdd] [x0 $seq_vdd] [y1 $seq_vdd]
set box [terminal xls VDDL]
hw m2 $trackA(VDDL) $column2(VDDL) $column1(VDDL)
vw m3 $column2(VDDL) $trackA(VDDL) [cy $box]
via 2 $column2(VDDL) $trackA(VDDL)
hw m3 [cy $box] $column2(VDDL) [x1 $box]
vw m3 $columnR(VDDL) $low(VDDL) $trackT(VDDL) 1.0
via 2 $columnR(VDDL) $trackT(VDDL)
set box [terminal xpg VDDL]
hw m2 $trackT(VDDL) [cx $box] $columnR(VDDL)
tap $trackT(VDDL) [cx $box] [y1 $box]

# The logic's VSS returns to the pin on a wire of its own
set seq_vss [terminal xseq VSS]
stack $column1(LVSS) [cy $seq_vss] 3 5
rect m5 [expr {$column1(LVSS) - 0.8}] [y0 $seq_vss] [x0 $seq_vss] [y1 $seq_vss]
vw m3 $column1(LVSS) $low(LVSS) [cy $seq_vss]
via 2 $column1(LVSS) $low(LVSS)
lassign $vss_x left right
hw m2 $low(LVSS) [mid $vss_x] $column1(LVSS) 1.6
viafield 2 4 [expr {[mid $vss_x] - 2.0}] [expr {$low(LVSS) - 0.8}] [expr {[mid $vss_x] + 2.0}] [expr {$low(LVSS) + 0.8}]

# The reference column. Verticals on metal3 stand between the rows and the
# level shifters, one a net; horizontals cross them on metal2.
# The static TRIM lines stand between the reference's lines and the
# power-down lines, which swing 3.3 V at each PD edge.
set verticals {VREF_SEL VREF T0 T1 T2 T3 T4 PDB_HV PD_HV FAST SEL VDDL}
foreach net $verticals {
    set zx($net) [expr {$zone + 1.5 * [lsearch $verticals $net]}]
}

# tracks over ldo_ref, one a top-edge port, the leftmost port lowest
set ref_top [expr {max([top xref], [top xls_T4] + 1.5)}]
set tracks {VDDL SEL PD_HV PDB_HV VREF VREF_SEL}
foreach {net offset} {VDDL 2.0 SEL 3.5 PD_HV 5.0 PDB_HV 6.5 VREF 10.0 VREF_SEL 11.5} {
    set overref($net) [expr {$ref_top + $offset}]
}
foreach net $tracks {
    set box [terminal xref $net]
    vw m3 $zx($net) [expr {$overref($net) - 0.1}] $overref($net)
    via 2 $zx($net) $overref($net)
    hw m2 $overref($net) $zx($net) [cx $box]
    via 2 [cx $box] $overref($net)
    vw m3 [cx $box] [y1 $box] $overref($net)
}

# level shifter k: its input from its vertical on metal2, VDDL on metal3
foreach name $ref_controls {
    set box [terminal xls_$name PD]
    vw m3 $zx($name) [cy $box] [cy $box]
    via 2 $zx($name) [cy $box]
    hw m2 [cy $box] $zx($name) [x1 $box]
    set box [terminal xls_$name VDDL]
    hw m3 [cy $box] $zx(VDDL) [x1 $box] 1.0
}
vw m3 $zx(VDDL) $low(VDDL) $overref(VDDL) 1.0
via 2 $zx(VDDL) $low(VDDL)
hw m2 $low(VDDL) $columnR(VDDL) $zx(VDDL) 1.0

# outputs straight across to ldo_ref
foreach name $ref_controls {
    foreach suffix {_HV B_HV} port {PD_HV PDB_HV} {
        set from [terminal xls_$name $port]
        set to [terminal xref $name$suffix]
        rect m3 [x1 $from] [y0 $to] [x0 $to] [y1 $to]
    }
}

# VSS of each shifter along the gap under it to the VSS column; VDD over
# the gap above it to a metal4 riser that feeds ldo_ref from channel A's stripe
set vss_column [mid $column]
set vdd_riser [expr {[right xls_SEL] + 1.5}]
foreach name $ref_controls {
    set box [terminal xls_$name VSS]
    set y [expr {[y0 $box] - 0.7}]
    hw m2 $y $vss_column [x1 $box] 0.8
    rect m2 [x0 $box] $y [x1 $box] [y1 $box]
    stack $vss_column $y 2 5
    set box [terminal xls_$name VDD]
    set y [expr {[y1 $box] + 0.6}]
    hw m3 $y [x0 $box] $vdd_riser 0.8
    rect m3 [x0 $box] [y0 $box] [x1 $box] $y
    via 3 $vdd_riser $y
}
set vdd_top [expr {$overref(VREF_SEL) + 3.0}]
vw m4 $vdd_riser $bottom $vdd_top 2.0
lassign $stripeA(VDD) y0 y1
rect m4 [expr {[right xss] - 2.0}] $y0 $vdd_riser $y1
viafield 4 5 [expr {[right xss] - 2.0}] $y0 [right xss] $y1
set box [terminal xref VDD]
hw m4 $vdd_top $vdd_riser [cx $box] 2.0
vw m4 [cx $box] [y1 $box] $vdd_top [expr {[x1 $box] - [x0 $box]}]
via 3 [cx $box] [expr {[y1 $box] - 0.3}]
set box [terminal xref VSS]
rect m3 [x0 $box] [lindex $bus 0] [x1 $box] [y1 $box]
viafield 1 3 [x0 $box] [lindex $bus 0] [x1 $box] [lindex $bus 1]

# REF_SEL and REF_FAST: the sequencer's top edge to their verticals; REF_SEL
# also reaches ldo_ref's SEL
foreach {net pinname y} {SEL ref_sel 73.0 FAST ref_fast 71.0} {
    set box [terminal xseq $pinname]
    rect m2 [x0 $box] [y0 $box] [x1 $box] [expr {[y1 $box] + 0.6}]
    vw m2 [cx $box] [expr {[y1 $box] + 0.6}] $y
    hw m2 $y [cx $box] $zx($net)
    via 2 $zx($net) $y
    set bottom_pd [cy [terminal xls_$net PD]]
    vw m3 $zx($net) $bottom_pd $y
}
vw m3 $zx(SEL) 73.0 $overref(SEL)

# TRIM pins straight up to their shifters
foreach bit {0 1 2 3 4} {
    set x $zx(T$bit)
    rect m3 [expr {$x - 0.25}] 0 [expr {$x + 0.25}] [cy [terminal xls_T$bit PD]]
    pin TRIM$bit m3 [expr {$x - 0.5}] 0 [expr {$x + 0.5}] 1.0 input signal
}

# PD_HV and PDB_HV from the power-down level shifter: on metal2 across the
# metal3 columns beside it, up on metal3 clear of them and of the shifters'
# VSS straps, then across on metal2
set start(PD_HV) [expr {[x1 [terminal xls PD_HV]] + 0.6}]
set start(PDB_HV) $column3(VREF)
foreach {net step rise} {PD_HV 2.0 5.9 PDB_HV 3.5 5.0} {
    set y [cy [terminal xls $net]]
    set x [expr {$column3(RAMP) + $step}]
    set top [expr {$y + $rise}]
    via 2 $start($net) $y
    hw m2 $y $start($net) $x
    via 2 $x $y
    vw m3 $x $y $top
    via 2 $x $top
    hw m2 $top $x $zx($net)
    via 2 $zx($net) $top
    vw m3 $zx($net) $top $overref($net)
}

# VREF_SEL up from channel A, VREF along the bottom channel
via 2 $zx(VREF_SEL) $trackA(VREF)
vw m3 $zx(VREF_SEL) $trackA(VREF) $overref(VREF_SEL)
hw m2 $low(VREF) $vref_x $zx(VREF)
via 2 $zx(VREF) $low(VREF)
vw m3 $zx(VREF) $low(VREF) $overref(VREF)

# Substrate ring, tied to VSS at its pin
proc ring {x0 y0 x1 y1 width} {
    foreach layer {psd li m1} {
        rect $layer $x0 $y0 $x1 [expr {$y0 + $width}]
        rect $layer $x0 [expr {$y1 - $width}] $x1 $y1
        rect $layer $x0 $y0 [expr {$x0 + $width}] $y1
        rect $layer [expr {$x1 - $width}] $y0 $x1 $y1
    }
    set inset [expr {$width / 2.0 - 0.085}]
    foreach layer {psc mcon} {
        rect $layer [expr {$x0 + 0.6}] [expr {$y0 + $inset}] [expr {$x1 - 0.6}] [expr {$y0 + $inset + 0.17}]
        rect $layer [expr {$x0 + 0.6}] [expr {$y1 - $inset - 0.17}] [expr {$x1 - 0.6}] [expr {$y1 - $inset}]
        rect $layer [expr {$x0 + $inset}] [expr {$y0 + 0.6}] [expr {$x0 + $inset + 0.17}] [expr {$y1 - 0.6}]
        rect $layer [expr {$x1 - $inset - 0.17}] [expr {$y0 + 0.6}] [expr {$x1 - $inset}] [expr {$y1 - 0.6}]
    }
}
# The ring is the macro's outline.
ring 0 0 $width $height 0.6
viafield 1 4 [lindex $vss_x 0] 0.05 [lindex $vss_x 1] 0.55

puts "ldo_top: [format %.2f $width] x [format %.2f $height] um, [format %.0f [expr {$width * $height}]] um2, aspect [format %.2f [expr {$width / $height}]]"

gds write ldo_top
lef write ldo_top -hide
quit -noprompt
