# ldo_ls: power-down level shifter from VDDL to VDD

# Lengths are in um, with the latch's mirror axis at x = 0. The NMOS row sits
# at y = 0, the VDD well above it holds the latch PMOS and the buffers, and the
# two 20 um pull-up devices run across its top. The input PMOS has its own
# VDDL well at the left end of the NMOS row.

proc rect {layer x0 y0 x1 y1} {
    box values ${x0}um ${y0}um ${x1}um ${y1}um
    paint $layer
}

proc pad {layer x y half} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc hline {layer y x0 x1 {width 0.3}} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {min($x0, $x1) - $half}] [expr {$y - $half}] [expr {max($x0, $x1) + $half}] [expr {$y + $half}]
}

proc vline {layer x y0 y1 {width 0.3}} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {$x - $half}] [expr {min($y0, $y1) - $half}] [expr {$x + $half}] [expr {max($y0, $y1) + $half}]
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

proc stack {x y} {
    via1 $x $y
    via2 $x $y
}

proc place {name device x y params} {
    set cell [magic::gencell_makecell sky130::$device {*}$params]
    getcell $cell child 0 0 parent ${x}um ${y}um
    identify $name
}

# One finger with its gate contact on one side only, so that the other side is
# free for the strips. Records the strip and gate pad positions.
# With a single gate contact the generator centres the drawing on its own
# outline, which puts the diffusion 0.155 (NMOS) or 0.18 um (PMOS) off the
# origin. The shift is undone here so that (x, y) is the channel's centre.
proc mos {name device x y w l side} {
    global at
    set top [expr {$side eq "top"}]
    set pmos [string match *pfet* $device]
    set offset [expr {$pmos ? 0.32 : 0.275}]
    set shift [expr {$pmos ? 0.18 : 0.155}]
    set sign [expr {$top ? 1 : -1}]
    place $name sky130_fd_pr__$device $x [expr {$y + $sign * $shift}] \
        [list w $w l $l nf 1 guard 0 topc $top botc [expr {!$top}]]
    set at($name,x) $x
    set at($name,left) [expr {$x - $l / 2.0 - 0.145}]
    set at($name,right) [expr {$x + $l / 2.0 + 0.145}]
    set at($name,gate) [expr {$y + $sign * ($w / 2.0 + $offset)}]
    set at($name,bottom) [expr {$y - $w / 2.0}]
    set at($name,top) [expr {$y + $w / 2.0}]
}

# Tap ring of 0.5 um bars on the given outer edge. With metal, the li is
# strapped to metal1 all round; without, the bars are li only.
proc ring {tap contact x0 y0 x1 y1 metal} {
    set x2 [expr {$x0 + 0.5}]
    set y2 [expr {$y0 + 0.5}]
    set x3 [expr {$x1 - 0.5}]
    set y3 [expr {$y1 - 0.5}]
    set layers [list $tap li]
    if {$metal} {
        lappend layers m1
    }
    foreach layer $layers {
        rect $layer $x0 $y0 $x1 $y2
        rect $layer $x0 $y3 $x1 $y1
        rect $layer $x0 $y0 $x2 $y1
        rect $layer $x3 $y0 $x1 $y1
    }
    set cuts [list $contact]
    if {$metal} {
        lappend cuts mcon
    }
    foreach layer $cuts {
        rect $layer [expr {$x0 + 0.7}] [expr {$y0 + 0.165}] [expr {$x1 - 0.7}] [expr {$y0 + 0.335}]
        rect $layer [expr {$x0 + 0.7}] [expr {$y1 - 0.335}] [expr {$x1 - 0.7}] [expr {$y1 - 0.165}]
        rect $layer [expr {$x0 + 0.165}] [expr {$y0 + 0.7}] [expr {$x0 + 0.335}] [expr {$y1 - 0.7}]
        rect $layer [expr {$x1 - 0.335}] [expr {$y0 + 0.7}] [expr {$x1 - 0.165}] [expr {$y1 - 0.7}]
    }
}

# li to metal1 on a bare ring bar
proc tie {x y} {
    pad m1 $x $y 0.19
    pad mcon $x $y 0.085
}

proc pin {name layer x0 y0 x1 y1} {
    box values ${x0}um ${y0}um ${x1}um ${y1}um
    label $name c $layer
    port make
}

load ldo_ls -silent

# Substrate ring's outer edge
set left -12.65
set right 12.65
set bottom -4.2
set top 14.25

# The thick-oxide marker that Magic writes around the ring reaches 0.185 um
# past it, so that is the cell's outline and every port runs out to it.
set edge 0.185
set outline_left [expr {$left - $edge}]
set outline_right [expr {$right + $edge}]
set outline_bottom [expr {$bottom - $edge}]
set outline_top [expr {$top + $edge}]

# Rows
set yp 6.8
set y8 10.0
set y7 11.6

# Devices
mos M1 pfet_01v8 -9.6 -0.4 1 0.35 top
mos M2 nfet_01v8 -6.4 0 0.5 0.35 top
mos M13 nfet_g5v0d10v5 -3.4 0 0.42 1 top
mos M3 nfet_g5v0d10v5 -1.0 0 4 0.5 top
mos M4 nfet_g5v0d10v5 1.0 0 4 0.5 top
mos M10 nfet_g5v0d10v5 3.2 0 0.5 0.5 top
mos M12 nfet_g5v0d10v5 5.2 0 1.5 0.5 top
mos M5 pfet_g5v0d10v5 -1.25 $yp 0.42 1 top
mos M6 pfet_g5v0d10v5 1.25 $yp 0.42 1 top
mos M9 pfet_g5v0d10v5 3.2 $yp 1 0.5 top
mos M11 pfet_g5v0d10v5 5.2 $yp 3 0.5 top
mos M8 pfet_g5v0d10v5 0 $y8 0.42 20 top
mos M7 pfet_g5v0d10v5 0 $y7 0.42 20 bottom

# Wells and rings
rect nwell -11.53 4.02 11.53 13.13
ring mvnsd mvnsc -11.2 4.35 11.2 12.8 1
# The VDDL ring is left bare on li, so that the PD riser can cross it on
# metal1. It is tied to metal1 only where VDDL enters.
rect nwell -11.05 -1.95 -8.15 1.5
ring nsd nsc -10.85 -1.75 -8.35 1.3 0
ring mvpsd mvpsc $left $bottom $right $top 1
rect m1 $left $bottom $right [expr {$bottom + 2.0}]

# Sources to VSS
foreach {name side} {M2 right M13 left M3 left M4 right M10 left M12 left} {
    vline m1 $at($name,$side) $at($name,bottom) [expr {$bottom + 1.9}] 0.23
}

# Sources to VDD
foreach {name side} {M5 left M6 right M9 left M11 left} {
    vline m1 $at($name,$side) $at($name,bottom) 4.6 0.23
}
vline m1 $at(M7,right) $y7 12.55 0.23

# Latch
# A and B rise on mirrored metal2 from the pull-downs to the PMOS drains, and
# each crosses to the far gate on metal3. Both tracks and both gate risers run
# up to the B strap, although A crosses lower, so the latch wiring loads the
# two nodes alike. B's fan-out to the keeper, the buffers and M8 comes on top.
set y_a 7.95
set y_b 8.75
set xa $at(M3,right)
set xb $at(M4,left)
via1 $xa 0
via1 $xa $yp
via1 $xb 0
via1 $xb $yp
vline m2 $xa 0 $y_b
vline m2 $xb 0 $y_b
via2 $xa $y_a
via2 $xb $y_b
hline m3 $y_a $xa 1.25 0.4
stack 1.25 $y_a
vline m1 1.25 $at(M6,gate) $y_b
stack -1.25 $y_b
vline m1 -1.25 $at(M5,gate) $y_b

# Keeper drain onto A
via1 $at(M13,right) 0
hline m2 0 $at(M13,right) $xa

# B bus to the keeper, the buffer gates and M8
set xm8 $at(M8,right)
hline m3 $y_b -3.4 $xm8 0.4
vline m3 -3.4 $at(M13,gate) $y_b 0.4
stack -3.4 $at(M13,gate)
vline m3 2.2 2.3 $y_b 0.4
stack 2.2 2.3
hline m1 2.3 2.2 3.2
vline m1 3.2 $at(M10,gate) 2.3
stack 3.0 $y_b
vline m1 3.0 $at(M9,gate) $y_b
vline m3 $xm8 $y_b $y8 0.4
stack $xm8 $y8

# PDB_HV
set xpdb $at(M10,right)
via1 $xpdb 0
via1 $xpdb $yp
vline m2 $xpdb 0 9.3
via1 $xpdb 3.0
hline m1 3.0 $xpdb 5.2
vline m1 5.2 $at(M12,gate) 3.0
via1 $xpdb 9.3
hline m1 9.3 $xpdb 5.2
vline m1 5.2 $at(M11,gate) 9.3
via2 $xpdb 1.5

# PD_HV
set xpd $at(M12,right)
via1 $xpd 0
via1 $xpd $yp
vline m2 $xpd -1.0 $yp
via2 $xpd -1.0

# PD to the three input gates
hline m1 2.9 -11.4 -1.0
foreach name {M1 M2 M3} {
    vline m1 $at($name,x) [expr {$at($name,gate) + 0.05}] 2.9
}
via1 -11.4 2.9

# PDN from the input inverter to M4
set xn1 $at(M1,right)
set xn2 $at(M2,left)
via1 $xn1 -0.4
via1 $xn2 -0.2
hline m2 -0.4 $xn1 $xn2 0.38
vline m2 $xn2 -0.4 3.4
via1 $xn2 3.4
hline m1 3.4 $xn2 1.0
vline m1 1.0 $at(M4,gate) 3.4

# VDDL to the input PMOS and the gate of M8
set xvddl -9.0
vline m1 $at(M1,left) $at(M1,bottom) -1.5 0.23
rect m1 -10.3 -1.7 -9.6 -1.3
tie -9.95 -1.5
tie $xvddl 1.05
stack $xvddl 1.05
vline m3 $xvddl 1.05 $at(M8,gate) 0.6
stack $xvddl $at(M8,gate)

# X between the two long devices
set xx $at(M7,left)
via1 $xx $y8
via1 $xx $y7
vline m2 $xx $y8 $y7
rect m1 [expr {$xx - 0.115}] [expr {$at(M7,gate) - 0.115}] -9.9 [expr {$y7 - 0.1}]

# VDD tap to the top edge
rect m1 6.0 12.3 8.0 12.8
rect m2 6.0 12.3 8.0 12.8
rect via1 6.1 12.41 7.9 12.69
rect via2 6.1 12.4 7.9 12.7
rect m3 6.0 12.3 8.0 $outline_top

# VSS tap to the bottom edge
rect m2 -8.0 $outline_bottom -5.0 [expr {$bottom + 1.9}]
rect via1 -7.9 [expr {$bottom + 0.1}] -5.1 [expr {$bottom + 1.8}]

# Ports
rect m3 $outline_left 5.0 [expr {$xvddl + 0.3}] 7.0
pin VDDL metal3 $outline_left 5.0 $left 7.0
pin VDD metal3 6.0 $top 8.0 $outline_top
pin VSS metal2 -8.0 $outline_bottom -5.0 $bottom
rect m2 $outline_left 2.65 -11.4 3.15
pin PD metal2 $outline_left 2.65 $left 3.15
rect m3 [expr {$xpd - 0.24}] -1.25 $outline_right -0.75
pin PD_HV metal3 $right -1.25 $outline_right -0.75
rect m3 [expr {$xpdb - 0.24}] 1.25 $outline_right 1.75
pin PDB_HV metal3 $right 1.25 $outline_right 1.75

# Magic's own check, for the log
drc on
select top cell
drc check
drc catchup
puts "magic drc: [drc listall count total]"
foreach {why boxes} [drc listall why] {
    puts "  $why at [lrange $boxes 0 0]"
}

gds write ldo_ls
quit -noprompt
