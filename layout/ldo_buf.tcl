# ldo_buf layout, in um with the MIM array centred on the origin

proc rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# Each device is placed by its own origin, so the strip pitches (2.29 and
# 0.79 um) and pad heights used below are those of the generator's drawing.
proc place {name device x y args} {
    box values 0 0 0 0
    magic::gencell sky130::$device $name {*}$args
    set def [instance list celldef $name]
    select cell $name
    delete
    getcell $def child 0 0 parent ${x}um ${y}um
    identify $name
    select clear
}

# Cuts with their metal pads, grown enough for the one-sided enclosure rules
proc via {type below above x1 y1 x2 y2} {
    set g [expr {$type eq "via1" ? 0.06 : 0.09}]
    rect $below [expr {$x1 - $g}] [expr {$y1 - $g}] [expr {$x2 + $g}] [expr {$y2 + $g}]
    rect $above [expr {$x1 - $g}] [expr {$y1 - $g}] [expr {$x2 + $g}] [expr {$y2 + $g}]
    rect $type $x1 $y1 $x2 $y2
}

proc frame {layer x1 y1 x2 y2 width} {
    rect $layer $x1 $y1 $x2 [expr {$y1 + $width}]
    rect $layer $x1 [expr {$y2 - $width}] $x2 $y2
    rect $layer $x1 $y1 [expr {$x1 + $width}] $y2
    rect $layer [expr {$x2 - $width}] $y1 $x2 $y2
}

proc pin {name layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    label $name c $layer
    port make
}

load ldo_buf
drc off

# Devices
set xu 4.68
set yu 29.0
set xf 28.225
set yf 24.0
place cb sky130_fd_pr__cap_mim_m3_1 0 0 w 22 l 22 nx 2 ny 2
place mu sky130_fd_pr__pfet_g5v0d10v5 $xu $yu w 4 l 2 nf 15 \
    topc 0 botc 1 viagt 100
place mf sky130_fd_pr__pfet_g5v0d10v5 $xf $yf w 20 l 0.5 nf 4 \
    topc 1 botc 0 viagl 100

# Pull-up sources to the VDD ring, drains to the GATE stripe
for {set k 0} {$k < 16} {incr k} {
    set x [expr {$xu - 17.175 + 2.29 * $k}]
    if {$k % 2 == 0} {
        rect m1 [expr {$x - 0.115}] [expr {$yu + 2.1}] [expr {$x + 0.115}] [expr {$yu + 2.8}]
    } else {
        via via1 m1 m2 [expr {$x - 0.13}] [expr {$yu - 1.55}] [expr {$x + 0.13}] [expr {$yu + 1.9}]
    }
}
rect m2 [expr {$xu - 15.6}] [expr {$yu - 1.65}] 25.0 [expr {$yu + 2.0}]

# Pull-up gate bar and the VBP drop to the MIM top plates
set ybar [expr {$yu - 2.14}]
rect m1 [expr {$xu - 17.01}] [expr {$ybar - 0.115}] [expr {$xu + 17.01}] [expr {$ybar + 0.115}]
rect m1 -0.8 [expr {$ybar - 0.5}] 0.8 [expr {$ybar + 0.115}]
via via1 m1 m2 -0.6 [expr {$ybar - 0.42}] 0.6 [expr {$ybar + 0.06}]
rect m2 -0.8 24.3 0.8 [expr {$ybar + 0.115}]
rect m3 -2.7 24.3 0.8 25.3
via via2 m2 m3 -0.6 24.5 0.6 25.1
via via3 m3 m4 -2.5 24.5 -1.5 25.1

# Top plates of the two columns joined above the array
rect m4 -13.52 23.6 -13.0 25.4
rect m4 11.54 23.6 12.06 25.4
rect m4 -13.52 24.2 12.06 25.4

# Bottom plates carried up under the bar, so it sees VDD and not the substrate
rect m3 -24.46 23.0 -3.3 25.6
rect m3 1.4 23.0 24.46 25.6

# Bottom plates joined and brought up to the pull-up's VDD ring
rect m3 -0.6 -23.0 0.6 23.0
set xring [expr {$xu - 17.82}]
set yring [expr {$yu + 2.72}]
rect m1 $xring $yring [expr {$xring + 2.0}] [expr {$yring + 1.4}]
via via1 m1 m2 [expr {$xring + 0.2}] [expr {$yring + 0.7}] [expr {$xring + 1.8}] [expr {$yring + 1.2}]
rect m2 -15.2 [expr {$yring + 0.6}] [expr {$xring + 1.9}] [expr {$yring + 1.3}]
rect m3 -15.2 22.5 -13.6 [expr {$yring + 1.3}]
via via2 m2 m3 -15.0 [expr {$yring + 0.7}] -13.8 [expr {$yring + 1.2}]

# Follower drains to the VSS stripe, sources to the GATE stripe
for {set k 0} {$k < 5} {incr k} {
    set x [expr {$xf - 1.58 + 0.79 * $k}]
    if {$k % 2 == 0} {
        via via1 m1 m2 [expr {$x - 0.13}] [expr {$yf - 9.5}] [expr {$x + 0.13}] [expr {$yf - 0.5}]
    } else {
        via via1 m1 m2 [expr {$x - 0.13}] [expr {$yf + 0.5}] [expr {$x + 0.13}] [expr {$yf + 9.5}]
    }
}
set xbody [expr {$xf - 2.25}]
via via1 m1 m2 [expr {$xbody - 0.13}] [expr {$yf + 0.5}] [expr {$xbody + 0.13}] [expr {$yf + 9.5}]
rect m2 22.6 [expr {$yf + 0.4}] [expr {$xf + 1.8}] [expr {$yf + 9.6}]

# Follower gate bar, out through the top of its well
set ygate [expr {$yf + 10.14}]
rect m1 [expr {$xf - 1.415}] [expr {$ygate - 0.115}] [expr {$xf + 1.415}] [expr {$ygate + 0.115}]
rect m1 [expr {$xf - 0.4}] $ygate [expr {$xf + 0.4}] 36.1
via via1 m1 m2 [expr {$xf - 0.3}] 35.5 [expr {$xf + 0.3}] 36.0

# VSS tap ring round the cell
set x1 -26.0
set y1 -25.1
set x2 32.45
set y2 36.8
frame mvpsubdiff $x1 $y1 $x2 $y2 0.5
frame mvpsc [expr {$x1 + 0.165}] [expr {$y1 + 0.165}] [expr {$x2 - 0.165}] [expr {$y2 - 0.165}] 0.17
frame viali [expr {$x1 + 0.165}] [expr {$y1 + 0.165}] [expr {$x2 - 0.165}] [expr {$y2 - 0.165}] 0.17
frame li $x1 $y1 $x2 $y2 0.5
frame m1 [expr {$x1 - 1.0}] [expr {$y1 - 1.0}] [expr {$x2 + 1.0}] [expr {$y2 + 1.0}] 1.5

# Follower drains out to the ring
rect m2 [expr {$xf - 1.8}] [expr {$yf - 9.6}] [expr {$x2 + 1.0}] [expr {$yf - 0.4}]
via via1 m1 m2 [expr {$x2 - 0.4}] [expr {$yf - 9.5}] [expr {$x2 + 0.9}] [expr {$yf - 0.5}]

# Ports, each carried up to the top edge for the macro's wiring
set edge [expr {$y2 + 1.0}]
rect m3 -15.2 26.0 -13.6 $edge
rect m4 -7.6 24.2 -6.4 $edge
rect m2 [expr {$xf - 0.3}] 35.5 [expr {$xf + 0.3}] $edge
via via2 m2 m3 23.5 [expr {$yf + 8.0}] 24.1 [expr {$yf + 9.0}]
rect m3 23.4 [expr {$yf + 7.9}] 24.2 $edge
pin VDD m3 -15.2 [expr {$edge - 1.0}] -13.6 $edge
pin VSS m1 [expr {$x2 - 0.5}] 0 [expr {$x2 + 1.0}] 10
pin VBP m4 -7.6 [expr {$edge - 1.0}] -6.4 $edge
pin EA_OUT m2 [expr {$xf - 0.3}] [expr {$edge - 1.0}] [expr {$xf + 0.3}] $edge
pin GATE m3 23.4 [expr {$edge - 1.0}] 24.2 $edge

# Magic's own check, for the log
drc on
select top cell
drc check
drc catchup
puts "magic drc: [drc listall count total]"
foreach {why boxes} [drc listall why] {
    puts "  $why at [lrange $boxes 0 0]"
}

gds write ldo_buf.gds
quit -noprompt
