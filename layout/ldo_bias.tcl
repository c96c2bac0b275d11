# ldo_bias: beta-multiplier bias reference with start-up and power-down

set cell ldo_bias
cellname create $cell
load $cell
box 0 0 0 0

# drawing helpers, all in um
proc rect {layer x1 y1 x2 y2} {
    set left [expr {min($x1, $x2)}]
    set right [expr {max($x1, $x2)}]
    box ${left}um ${y1}um ${right}um ${y2}um
    paint $layer
}

proc hwire {layer y x1 x2 {width 0.3}} {
    set half [expr {$width / 2.0}]
    rect $layer $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
}

proc vwire {layer x y1 y2 {width 0.26}} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
}

proc via {x y} {
    foreach layer {m1 m2} {
        rect $layer [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    }
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

# m1 to m3
proc stack {x y} {
    via $x $y
    foreach layer {m2 m3} {
        rect $layer [expr {$x - 0.185}] [expr {$y - 0.185}] [expr {$x + 0.185}] [expr {$y + 0.185}]
    }
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

# m1 strip to m1 bus through a vertical m2 stub
proc stub {x y1 y2} {
    via $x $y1
    via $x $y2
    vwire m2 $x $y1 $y2
}

# Place a generated device centred on (x, y). The generators draw every
# device symmetric about its own origin, so the centre is the gate centre.
proc place {name device x y args} {
    set turn 0
    if {[dict exists $args rotate]} {
        set turn [dict get $args rotate]
        set args [dict remove $args rotate]
    }
    box position 0 0
    magic::gencell sky130::sky130_fd_pr__$device $name {*}$args
    select cell $name
    if {$turn != 0} {
        rotate $turn
        select cell $name
    }
    set bounds [box values]
    set width [expr {[lindex $bounds 2] - [lindex $bounds 0]}]
    set height [expr {[lindex $bounds 3] - [lindex $bounds 1]}]
    set left [expr {[magic::u2i $x] - $width / 2}]
    set bottom [expr {[magic::u2i $y] - $height / 2}]
    move to ${left}i ${bottom}i
    select clear
}

# Terminal positions of a placed MOS (guard 0, gate contacts top and bottom)
proc mos {name type x y w l} {
    global term
    if {$type eq "n"} {
        place $name nfet_g5v0d10v5 $x $y w $w l $l nf 1 guard 0
        set bar 0.275
    } else {
        place $name pfet_g5v0d10v5 $x $y w $w l $l nf 1 guard 0
        set bar 0.32
    }
    set term($name,left) [expr {$x - $l / 2.0 - 0.145}]
    set term($name,right) [expr {$x + $l / 2.0 + 0.145}]
    set term($name,top) [expr {$y + $w / 2.0 + $bar}]
    set term($name,bottom) [expr {$y - $w / 2.0 - $bar}]
    set term($name,x) $x
    set term($name,y) $y
}

# gate bar to m2: an m1 pad beyond the bar, away from the device
proc gatetap {name side} {
    global term
    set x $term($name,x)
    set bar $term($name,$side)
    if {$side eq "top"} {
        set y [expr {$bar + 0.25}]
        rect m1 [expr {$x - 0.16}] [expr {$bar - 0.115}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    } else {
        set y [expr {$bar - 0.25}]
        rect m1 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$bar + 0.115}]
    }
    return $y
}

# tap bar: diffusion, contacts, li, mcon and m1
proc tapbar {tap contact x1 y1 x2 y2} {
    rect $tap $x1 $y1 $x2 $y2
    rect li [expr {$x1 + 0.05}] [expr {$y1 + 0.05}] [expr {$x2 - 0.05}] [expr {$y2 - 0.05}]
    rect m1 [expr {$x1 + 0.05}] [expr {$y1 + 0.05}] [expr {$x2 - 0.05}] [expr {$y2 - 0.05}]
    if {$x2 - $x1 > $y2 - $y1} {
        set cut [list [expr {$x1 + 0.6}] [expr {$y1 + 0.165}] [expr {$x2 - 0.6}] [expr {$y2 - 0.165}]]
    } else {
        set cut [list [expr {$x1 + 0.165}] [expr {$y1 + 0.6}] [expr {$x2 - 0.165}] [expr {$y2 - 0.6}]]
    }
    rect $contact {*}$cut
    rect mcon {*}$cut
}

# tap ring centred on the rectangle's outline
proc ring {tap contact x1 y1 x2 y2} {
    set a [expr {$x1 - 0.25}]
    set b [expr {$y1 - 0.25}]
    set c [expr {$x2 + 0.25}]
    set d [expr {$y2 + 0.25}]
    tapbar $tap $contact $a $b $c [expr {$y1 + 0.25}]
    tapbar $tap $contact $a [expr {$y2 - 0.25}] $c $d
    tapbar $tap $contact $a $b [expr {$x1 + 0.25}] $d
    tapbar $tap $contact [expr {$x2 - 0.25}] $b $c $d
}

# Drain and source nets of each unit, left to right. The mirror row is
# D BBBB A BBBB D (A = M3, B = M4) and the well row D M9 M1 M9 M2 M9 D.
set nrow {{VSS VSS} {NR VBP} {NR VBP} {NR VBP} {NR VBP} {VSS NB}
          {VBP NR} {VBP NR} {VBP NR} {VBP NR} {VSS VSS}}
set prow {{VDD VDD} {VDD DETB} {VBP VDD} {VDD DETB} {VDD NB} {DETB VDD} {VDD VDD}}

# NMOS mirror row
for {set i 0} {$i < 11} {incr i} {
    mos N$i n [expr {$i * 5.0}] 0 4 4
}

# PMOS row in the well
set yp 9.0
for {set j 0} {$j < 7} {incr j} {
    mos P$j p [expr {25.0 + ($j - 3) * 3.5}] $yp 4 2
}

# start-up and power-down
mos M7 n 55.5 0 1 0.5
mos M6 n 58.5 0 1 0.5
mos M8 p 58.04 $yp 1 4
mos M5 p 45.0 $yp 1 0.5
mos M10 n 49.0 -6.0 0.42 20
mos M11 n 49.0 -7.6 0.42 20
mos M12 n 49.0 -9.2 0.42 20

# R1, six straight segments in series. Each segment brings its own head
# resistance, so the drawn total (177.9 um) is shorter than a single
# piece for the same 2 uA. The schematic carries the drawn total.
set rseg 6
set rlen 29.65
set rx 19.5
set ry -10.0
place R1 res_high_po_0p69 $rx $ry w 1.0 wmax 0 l $rlen nx $rseg guard 0 rotate 90

# wells and rings
rect nwell 10.42 4.42 61.78 13.58
ring mvnsd mvnsc 11.0 5.0 61.2 13.0
ring mvpsd mvpsc -3.5 -15.5 63.5 15.5

# bus heights
set bus(VSS) -2.95
set bus(NR) -3.6
set bus(NB) 2.75
set bus(VBP) 3.75
set bus(DETB) [expr {$yp + 3.05}]
set bus(VDD) [expr {$yp + 4.0}]

# VBP runs outside the well, between the two rows
hwire m1 $bus(VBP) [expr {$term(N1,right) - 0.16}] [expr {$term(M5,left) + 0.16}]
hwire m1 $bus(NR) 2.6 [expr {$term(N9,right) + 0.16}]
hwire m1 $bus(DETB) 18.9 59.3

# The VSS bus is also a tap row, so that the mirror row meets the latch-up
# rule (n diffusion within 15 um of a p tap).
tapbar mvpsd mvpsc -3.5 -3.2 59.6 -2.7

# NB gate bus over the active units, extended above the end dummy
rect m1 [expr {$term(N1,x) - 1.98}] 2.16 [expr {$term(N9,x) + 1.98}] 2.9
hwire m1 $bus(NB) $term(N9,x) 58.3

# VBP gate bus under the active well units, tied to the VBP bus by M1's stub
rect m1 [expr {$term(P1,x) - 0.98}] [expr {$yp - 2.8}] [expr {$term(P5,x) + 0.98}] [expr {$term(P1,bottom) + 0.115}]
via $term(P2,left) [expr {$yp - 2.5}]

# unit strips to their buses
for {set i 0} {$i < 11} {incr i} {
    lassign [lindex $nrow $i] left right
    stub $term(N$i,left) 0 $bus($left)
    stub $term(N$i,right) 0 $bus($right)
}
for {set j 0} {$j < 7} {incr j} {
    lassign [lindex $prow $j] left right
    stub $term(P$j,left) $yp $bus($left)
    stub $term(P$j,right) $yp $bus($right)
}

# dummy gates
foreach i {0 10} {
    rect m1 [expr {$term(N$i,x) - 0.5}] [expr {$bus(VSS) + 0.15}] [expr {$term(N$i,x) + 0.5}] [expr {$term(N$i,bottom) + 0.115}]
}
foreach j {0 6} {
    stub $term(P$j,x) [gatetap P$j top] $bus(VDD)
}

# M5 pull-up: gate brought out sideways past its VDD stub
stub $term(M5,left) $yp $bus(VBP)
stub $term(M5,right) $yp $bus(VDD)
set y [gatetap M5 top]
set ypdbtop [expr {$y + 0.01}]
hwire m1 $ypdbtop 44.84 46.67 0.32
stack 46.5 $ypdbtop

# M8 injector: gate up to DETB, drain straight down to M7 as SW
rect m1 57.54 [expr {$term(M8,top) - 0.115}] 58.54 [expr {$bus(DETB) - 0.15}]
stub $term(M8,right) $yp $bus(VDD)
stub $term(M8,left) $yp 0

# M7 and M6 beside the row
stub $term(M7,left) 0 $bus(NB)
stub $term(M6,left) 0 $bus(NB)
rect m1 $term(M6,right) -0.2 59.6 0.2
rect m1 59.3 $bus(VSS) 59.6 0.2
# PDB_HV on m3 from M7's gate to M5's, PD_HV on m2
set y [gatetap M7 bottom]
stack 55.5 $y
hwire m3 $y 53.03 55.67 0.34
vwire m3 53.2 [expr {$y - 0.17}] [expr {$ypdbtop + 0.17}] 0.34
hwire m3 $ypdbtop 46.33 53.37 0.34
set y [gatetap M6 bottom]
via 58.5 $y
vwire m2 58.5 $y -4.6

# weak sink: gates to VDD, series chain on alternate ends
rect m1 39.02 [expr {$term(M11,top) - 0.115}] 58.98 [expr {$term(M10,bottom) + 0.115}]
rect m1 39.02 [expr {$term(M12,top) - 0.115}] 58.98 [expr {$term(M11,bottom) + 0.115}]
# VDD on m3 from the well ring
stack 50.0 [expr {$term(M10,top) + 0.1}]
stack 50.0 5.0
vwire m3 50.0 [expr {$term(M10,top) + 0.1}] 5.0 0.34

# D1 and D2 jumpers outside the strips
foreach {upper lower side} {M10 M11 left M11 M12 right} {
    set x $term($upper,$side)
    set y1 [expr {$term($lower,y) - 0.21}]
    set y2 [expr {$term($upper,y) + 0.21}]
    if {$side eq "left"} {
        set outer [expr {$x - 0.755}]
        set inner [expr {$x + 0.115}]
    } else {
        set outer [expr {$x + 0.755}]
        set inner [expr {$x - 0.115}]
    }
    rect m1 $outer $y1 $inner [expr {$y1 + 0.42}]
    rect m1 $outer [expr {$y2 - 0.42}] $inner $y2
    rect m1 $outer $y1 [expr {$outer + ($side eq "left" ? 0.3 : -0.3)}] $y2
}
stub $term(M12,left) $term(M12,y) -15.5
stack $term(M10,right) -6.0
stack $term(M10,right) $bus(DETB)
vwire m3 $term(M10,right) -6.0 $bus(DETB) 0.34

# R1 chain: NR at the top left, VSS at the bottom left. The generator
# spaces segments at w + 0.48 um.
set rend [expr {$rlen / 2.0 + 1.0}]
for {set k 0} {$k < $rseg} {incr k} {
    set yseg($k) [expr {$ry + ($rseg - 1) / 2.0 * 1.48 - $k * 1.48}]
}
for {set k 0} {$k < $rseg - 1} {incr k} {
    if {$k % 2 == 0} {
        set x [expr {$rx + $rend}]
    } else {
        set x [expr {$rx - $rend}]
    }
    rect m1 [expr {$x - 0.9}] [expr {$yseg([expr {$k + 1}]) - 0.45}] [expr {$x + 0.9}] [expr {$yseg($k) + 0.45}]
}
set x [expr {$rx - $rend}]
rect m1 [expr {$x - 0.9}] [expr {$yseg(0) - 0.45}] [expr {$x + 0.9}] [expr {$bus(NR) + 0.15}]
set last [expr {$rseg - 1}]
rect m1 -3.5 [expr {$yseg($last) - 0.45}] [expr {$x + 0.9}] [expr {$yseg($last) + 0.45}]

# ports, each carried out to the cell's edge for the macro's wiring
proc pin {name layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    label $name c $layer
    port make
}
via 30.0 13.15
rect m2 29.0 13.0 31.0 15.935
via 10.0 $bus(VBP)
rect m2 9.8 [expr {$bus(VBP) - 0.16}] 10.2 15.935
rect m2 58.5 -4.45 63.935 -4.15
rect m3 53.03 $ypdbtop 53.37 15.935
pin VDD metal2 29.0 14.935 31.0 15.935
pin VSS metal1 20.0 -15.935 40.0 -15.335
pin VBP metal2 9.8 14.935 10.2 15.935
pin PD_HV metal2 62.935 -4.45 63.935 -4.15
pin PDB_HV metal3 53.03 14.935 53.37 15.935

select top cell
writeall force $cell
gds write $cell.gds
quit -noprompt
