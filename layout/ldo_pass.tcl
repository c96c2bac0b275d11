# ldo_pass: 5 V NMOS pass device in an isolated p-well over deep n-well

# Lengths are in um, with the origin at the centre of the two finger rows.
# Every finger column carries its own net (even columns OUT, odd columns VDD)
# up to metal2 stripes, which comb into an OUT bus on the left and a VDD bus
# on the right.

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

# Tap ring of width 0.6 on the given outer edge, with li and metal1 all round
proc ring {tap contact x0 y0 x1 y1} {
    set x2 [expr {$x0 + 0.6}]
    set y2 [expr {$y0 + 0.6}]
    set x3 [expr {$x1 - 0.6}]
    set y3 [expr {$y1 - 0.6}]
    foreach layer [list $tap li m1] {
        rect $layer $x0 $y0 $x1 $y2
        rect $layer $x0 $y3 $x1 $y1
        rect $layer $x0 $y0 $x2 $y1
        rect $layer $x3 $y0 $x1 $y1
    }
    foreach layer [list $contact mcon] {
        rect $layer [expr {$x0 + 0.9}] [expr {$y0 + 0.215}] [expr {$x1 - 0.9}] [expr {$y0 + 0.385}]
        rect $layer [expr {$x0 + 0.9}] [expr {$y1 - 0.385}] [expr {$x1 - 0.9}] [expr {$y1 - 0.215}]
        rect $layer [expr {$x0 + 0.215}] [expr {$y0 + 0.9}] [expr {$x0 + 0.385}] [expr {$y1 - 0.9}]
        rect $layer [expr {$x1 - 0.385}] [expr {$y0 + 0.9}] [expr {$x1 - 0.215}] [expr {$y1 - 0.9}]
    }
}

load ldo_pass -silent

# Devices
# Two rows of 50 fingers of 20 um. Each finger has a poly contact at both
# ends, so the gate is fed from both sides of every row.
set row_y 11.8
set pitch 0.79
set first_column -19.75
place xtop sky130_fd_pr__nfet_g5v0d10v5 0 $row_y \
    {w 20 l 0.5 nf 50 m 1 guard 0}
place xbottom sky130_fd_pr__nfet_g5v0d10v5 0 -$row_y \
    {w 20 l 0.5 nf 50 m 1 guard 0}

# Gate straps and trunks
foreach y0 {21.96 0.74 -1.64 -22.86} {
    rect m1 -21.2 $y0 21.2 [expr {$y0 + 0.9}]
}
rect m1 -21.2 -22.86 -20.3 22.86
rect m1 20.3 -22.86 21.2 22.86
for {set x -20.0} {$x <= 20.0} {set x [expr {$x + 4.0}]} {
    via1 $x 22.41
}
rect m2 -20.2 22.16 20.2 22.76
rect m2 -0.5 22.16 0.5 29.1

# Drain and source stripes
# Metal2 is rated 2.8 mA per um of width (average DC, Tj 90 C) in the kit's
# sky130_fd_sc_hd technology LEF (nom corner, layer met2, DCCURRENTDENSITY), so
# 8 mA needs 2.9 um. Each bus is 6.3 um wide and each stripe of 4.6 um carries
# 2 mA.
set stripe_height 4.6
set bus_inner 21.5
set bus_outer 27.8
set stripes {}
foreach row {top bottom} sign {1 -1} {
    foreach net {VDD OUT VDD OUT} index {0 1 2 3} {
        set outer [expr {$sign * (21.8 - 5.1 * $index)}]
        set inner [expr {$outer - $sign * $stripe_height}]
        lappend stripes $net [expr {min($outer, $inner)}] [expr {max($outer, $inner)}]
    }
}
foreach {net y0 y1} $stripes {
    if {$net eq "OUT"} {
        rect m2 -$bus_inner $y0 20.2 $y1
        set parity 0
    } else {
        rect m2 -20.2 $y0 $bus_inner $y1
        set parity 1
    }
    for {set column $parity} {$column <= 50} {incr column 2} {
        set x [expr {$first_column + $pitch * $column}]
        rect m1 [expr {$x - 0.19}] [expr {$y0 + 0.25}] [expr {$x + 0.19}] [expr {$y1 - 0.25}]
        rect via1 [expr {$x - 0.13}] [expr {$y0 + 0.3}] [expr {$x + 0.13}] [expr {$y1 - 0.3}]
    }
}
rect m2 -$bus_outer -29.1 -$bus_inner 29.1
rect m2 $bus_inner -29.1 $bus_outer 29.1

# Wells and rings
# The p-tap between the rows keeps every drain within the 15 um latch-up
# distance (LU.2.1) of a body tap. It runs under the gate trunks on li alone.
rect dnwell -24.9 -26.2 24.9 26.2
rect nwell -26.2 -27.5 26.2 -24.9
rect nwell -26.2 24.9 26.2 27.5
rect nwell -26.2 -27.5 -23.6 27.5
rect nwell 23.6 -27.5 26.2 27.5
ring mvpsd mvpsc -22.6 -23.9 22.6 23.9
ring mvnsd mvnsc -25.2 -26.5 25.2 26.5
ring mvpsd mvpsc -27.8 -29.1 27.8 29.1
rect mvpsd -22.3 -0.3 22.3 0.3
rect li -22.3 -0.3 22.3 0.3
rect mvpsc -19.5 -0.085 19.5 0.085

# Ring ties
for {set y -20.0} {$y <= 20.0} {set y [expr {$y + 4.0}]} {
    via1 -22.3 $y
    via1 24.9 $y
}

# Ports
pin VDD metal2 26.8 -29.1 $bus_outer 29.1
pin GATE metal2 -0.5 28.1 0.5 29.1
pin OUT metal2 -$bus_outer -29.1 -26.8 29.1
pin VSS metal1 -5.0 -29.1 5.0 -28.5

gds write ldo_pass
quit -noprompt
