# ldo_softstart: soft-start ramp, one bias unit charging two MIM units

# Lengths are in um with the origin at the centre of the MIM pair. The two
# transistors sit under the left unit's bottom plate, which is VSS and
# screens them from the top plate. The outline is the bottom plates, the top
# plate's via on the left and the substrate ring's top side.

proc rect {layer x0 y0 x1 y1} {
    box values ${x0}um ${y0}um ${x1}um ${y1}um
    paint $layer
}

proc pad {layer x y half} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc via1 {x y} {
    pad m1 $x $y 0.16
    pad m2 $x $y 0.16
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

# Tap ring 0.5 wide inside the given outer edge, with li and metal1 all round
proc ring {tap contact x0 y0 x1 y1} {
    set x2 [expr {$x0 + 0.5}]
    set y2 [expr {$y0 + 0.5}]
    set x3 [expr {$x1 - 0.5}]
    set y3 [expr {$y1 - 0.5}]
    foreach layer [list $tap li m1] {
        rect $layer $x0 $y0 $x1 $y2
        rect $layer $x0 $y3 $x1 $y1
        rect $layer $x0 $y0 $x2 $y1
        rect $layer $x3 $y0 $x1 $y1
    }
    foreach layer [list $contact mcon] {
        rect $layer [expr {$x0 + 0.6}] [expr {$y0 + 0.165}] [expr {$x1 - 0.6}] [expr {$y0 + 0.335}]
        rect $layer [expr {$x0 + 0.6}] [expr {$y1 - 0.335}] [expr {$x1 - 0.6}] [expr {$y1 - 0.165}]
        rect $layer [expr {$x0 + 0.165}] [expr {$y0 + 0.6}] [expr {$x0 + 0.335}] [expr {$y1 - 0.6}]
        rect $layer [expr {$x1 - 0.335}] [expr {$y0 + 0.6}] [expr {$x1 - 0.165}] [expr {$y1 - 0.6}]
    }
}

load ldo_softstart -silent

# Outline and devices
# The MIM is drawn as ny 2 and turned, so the two units stand side by side
# with their top plates joined in the middle; with nx 2 the generator would
# leave the top plates apart. After the turn the top plate's metal4 tabs
# stick out 0.6 past the bottom plates at both ends, at y 0.47 to 0.99.
set left -31.0
set right 29.6
set bottom -14.93
set top 15.435
set tab_low 0.47
set tab_high 0.99

set px -26.0
set py 5.0
set nx [expr {$px + 1.145}]
set ny -4.0

place xc1 sky130_fd_pr__cap_mim_m3_1 0 0 {w 28 l 28 nx 1 ny 2} 90
place xm1 sky130_fd_pr__pfet_g5v0d10v5 $px $py \
    {w 4 l 2 nf 1 guard 1 topc 0 botc 1 viagl 100}
place xm2 sky130_fd_pr__nfet_g5v0d10v5 $nx $ny {w 5 l 0.5 nf 2 guard 0}

# The ring sits 0.185 inside the outline, so that its thick-oxide layer
# ends at the ports' edges. Nothing below metal2 may cross an edge of the
# MIM layer (capm.10), which comes within 0.2 of the plates' top edge, so
# the ring's top side runs just above the plates.
set inset 0.185
ring mvpsd mvpsc [expr {$left + $inset}] [expr {$bottom + $inset}] \
    [expr {$right - $inset}] [expr {$top - $inset}]

# XM1: source to its well ring, gate down to VBP
rect m1 [expr {$px - 1.93}] [expr {$py - 1.0}] [expr {$px - 1.03}] [expr {$py + 1.0}]
via1 $px [expr {$py - 2.2}]
rect m2 $left [expr {$py - 2.35}] $px [expr {$py - 2.05}]

# XM2: both gates to PD_HV, sources out to the ring on metal2
rect m1 [expr {$nx - 0.625}] [expr {$ny - 2.89}] [expr {$nx + 0.625}] [expr {$ny - 2.66}]
via1 $nx [expr {$ny - 2.95}]
rect m2 $left [expr {$ny - 3.1}] $nx [expr {$ny - 2.8}]
set ring_x [expr {$left + $inset + 0.25}]
foreach x [list [expr {$nx - 0.79}] [expr {$nx + 0.79}] $ring_x] {
    via1 $x [expr {$ny - 1.2}]
}
rect m2 $ring_x [expr {$ny - 1.35}] [expr {$nx + 0.95}] [expr {$ny - 1.05}]

# RAMP: both drains on one metal2 trunk, out to the top plate's left tab.
# Its metal3 keeps 1.34 from the MIM layer (capm.11).
set ramp_x [expr {$left + 0.5}]
set ramp_y [expr {($tab_low + $tab_high) / 2.0}]
via1 $nx [expr {$ny + 1.5}]
via1 $nx [expr {$py + 0.2}]
rect m2 [expr {$nx - 0.15}] [expr {$ny + 1.5}] [expr {$nx + 0.15}] [expr {$py + 0.2}]
rect m2 $ramp_x [expr {$ramp_y - 0.15}] $nx [expr {$ramp_y + 0.15}]
via2 $ramp_x $ramp_y
via3 $ramp_x $ramp_y
rect m4 $ramp_x $tab_low -29.6 $tab_high

# Substrate ring to the bottom plate, along the bottom side only, where the
# via2 cuts keep clear of the MIM layer
foreach x {-20.0 -10.0 10.0 20.0} {
    via1 $x [expr {$bottom + $inset + 0.25}]
    via2 $x [expr {$bottom + $inset + 0.25}]
}

# Ports
# VDD comes down from the top edge to XM1's source strap.
rect m2 [expr {$px - 2.2}] [expr {$py - 1.0}] [expr {$px - 0.2}] $top
foreach y [list [expr {$py - 0.6}] [expr {$py + 0.6}]] {
    via1 [expr {$px - 1.48}] $y
}
rect m3 $left [expr {$ramp_y - 0.4}] [expr {$ramp_x + 0.26}] [expr {$ramp_y + 0.4}]
pin VDD metal2 [expr {$px - 2.2}] [expr {$top - 2.0}] [expr {$px - 0.2}] $top
pin VSS metal3 -12.0 $bottom -8.0 [expr {$bottom + 2.0}]
pin VBP metal2 $left [expr {$py - 2.35}] [expr {$left + 1.0}] [expr {$py - 2.05}]
pin PD_HV metal2 $left [expr {$ny - 3.1}] [expr {$left + 1.0}] [expr {$ny - 2.8}]
pin RAMP metal3 $left [expr {$ramp_y - 0.4}] [expr {$ramp_x + 0.26}] [expr {$ramp_y + 0.4}]

# Magic's own check, for the log
select top cell
drc check
drc catchup
puts "magic drc: [drc listall count total]"
foreach {why boxes} [drc listall why] {
    puts "  $why at [lrange $boxes 0 0]"
}

gds write ldo_softstart
quit -noprompt
