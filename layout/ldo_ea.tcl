# ldo_ea: error amplifier, PMOS pair into an NMOS mirror with a MIM to VSS

# Lengths are in um. The mirror row sits at the origin, the pair above its left
# half with the soft-start device MR at its left, the tail at the top right and
# the MIM between the tail and the mirror.

# compensation MIM side, as CC in the schematic
set cc_side 26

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

load ldo_ea -silent

# Devices
# doverlap 0 gives every pair and mirror unit its own diffusion, so each unit
# can be wired to either side and a dummy can be shorted on itself. The MIM is
# drawn as ny 2 and turned, because with nx 2 the generator leaves the two top
# plates apart with a bottom-plate strap between them.
# MR keeps its own guard ring 0.4 from the pair's, close enough that the two
# wells merge into one.
set px -26.7
set py 24.2
set rx [expr {$px - 17.045}]
set ry 36.0
set tx -0.2
set ty [expr {$py + 13.09 + 0.9}]
set mx 16.5
set my 19.8

place xpair sky130_fd_pr__pfet_g5v0d10v5 $px $py \
    {w 15 l 4 nf 6 m 2 doverlap 0 guard 1 viagl 100 viagr 100}
place xramp sky130_fd_pr__pfet_g5v0d10v5 $rx $ry \
    {w 4 l 1 nf 1 m 1 guard 1 topc 1 botc 0}
place xtail sky130_fd_pr__pfet_g5v0d10v5 $tx $ty \
    {w 4 l 2 nf 6 m 1 guard 1 viagl 100 viagr 100}
place xmirror sky130_fd_pr__nfet_g5v0d10v5 0 0 \
    {w 7.5 l 14 nf 6 m 1 doverlap 0 guard 1 viagl 100 viagr 100}
place xcc sky130_fd_pr__cap_mim_m3_1 $mx $my [list w $cc_side l $cc_side nx 1 ny 2] 90

# Input pair, ABBA over BAAB
# Every row has its own metal2 tracks over the diffusion. Units are 4.89 apart
# with their contact columns 2.145 from the gate. Each unit names its gate and
# drain nets.
set pair_row(top) {
    dummy
    {VREF MIRROR}
    {FB EA_OUT}
    {FB EA_OUT}
    {VREF MIRROR}
    dummy
}
set pair_row(bottom) {
    dummy
    {FB EA_OUT}
    {VREF MIRROR}
    {VREF MIRROR}
    {FB EA_OUT}
    dummy
}
set track(TAIL) 13.09
set track(FB) 10.59
set track(VREF) 8.09
set track(EA_OUT) 5.59
set track(MIRROR) 3.09

# Every gate strap runs down to the innermost gate track, past its own via,
# so the units of both sides carry the same metal1 over the channel.
set strap_end [expr {min($track(VREF), $track(FB)) - 0.3}]

foreach row {top bottom} sign {1 -1} {
    foreach net {TAIL FB VREF EA_OUT MIRROR} {
        set y [expr {$py + $sign * $track($net)}]
        if {$net eq "TAIL"} {
            rect m2 [expr {$px - 15.2}] [expr {$y - 0.4}] [expr {$px + 15.2}] [expr {$y + 0.4}]
        } else {
            rect m2 [expr {$px - 10.0}] [expr {$y - 0.4}] [expr {$px + 10.0}] [expr {$y + 0.4}]
        }
    }
    set tail_y [expr {$py + $sign * $track(TAIL)}]
    set pad_y [expr {$py + $sign * 16.025}]
    set inner_y [expr {$py + $sign * 0.155}]
    set strap_y [expr {$py + $sign * $strap_end}]

    foreach unit $pair_row($row) index {0 1 2 3 4 5} {
        set gx [expr {$px - 12.225 + 4.89 * $index}]
        set left [expr {$gx - 2.145}]
        set right [expr {$gx + 2.145}]

        if {$unit eq "dummy"} {
            rect m1 [expr {$gx - 2.26}] [expr {min($pad_y, $inner_y)}] \
                [expr {$gx + 2.26}] [expr {max($pad_y, $inner_y)}]
            via1 $gx $tail_y
            continue
        }
        lassign $unit gate_net drain_net

        # drains on the outer side of each half row
        if {$index < 3} {
            set drain $left
            set source $right
        } else {
            set drain $right
            set source $left
        }
        via1 $source $tail_y
        via1 $drain [expr {$py + $sign * $track($drain_net)}]

        rect m1 [expr {$gx - 0.3}] [expr {min($pad_y, $strap_y)}] \
            [expr {$gx + 0.3}] [expr {max($pad_y, $strap_y)}]
        via1 $gx [expr {$py + $sign * $track($gate_net)}]
    }
}

# TAIL rows joined on metal3 over the ring
set ring_x [expr {$px - 15.04}]
rect m3 [expr {$ring_x - 0.4}] [expr {$py - $track(TAIL) - 0.4}] \
    [expr {$ring_x + 0.4}] [expr {$py + $track(TAIL) + 0.4}]
via2 $ring_x [expr {$py + $track(TAIL)}]
via2 $ring_x [expr {$py - $track(TAIL)}]

# Soft-start device
# Source on the top TAIL track, drain down to the top MIRROR track.
set ramp_source [expr {$rx + 0.645}]
set ramp_drain [expr {$rx - 0.645}]
set mirror_track [expr {$py + $track(MIRROR)}]
rect m2 [expr {$ramp_source - 0.2}] [expr {$py + $track(TAIL) - 0.4}] \
    [expr {$px - 15.0}] [expr {$py + $track(TAIL) + 0.4}]
via1 $ramp_source [expr {$py + $track(TAIL)}]
rect m1 [expr {$ramp_drain - 0.15}] [expr {$mirror_track - 0.19}] \
    [expr {$ramp_drain + 0.15}] [expr {$ry - 1.9}]
via1 $ramp_drain $mirror_track
rect m2 [expr {$ramp_drain - 0.2}] [expr {$mirror_track - 0.4}] \
    [expr {$px - 9.8}] [expr {$mirror_track + 0.4}]
rect m1 [expr {$rx - 0.3}] [expr {$ry + 2.025}] [expr {$rx + 0.3}] [expr {$ry + 2.99}]
via1 $rx [expr {$ry + 2.8}]
via2 $rx [expr {$ry + 2.8}]

# Mirror, dummy M3 M4 M4 M3 dummy
set mirror_y(MIRROR) 2.4
set mirror_y(EA_OUT) 0.0
set mirror_y(VSS) -2.4
rect m2 -32.5 [expr {$mirror_y(MIRROR) - 0.4}] 30.0 [expr {$mirror_y(MIRROR) + 0.4}]
rect m2 -24.5 [expr {$mirror_y(EA_OUT) - 0.4}] 0.6 [expr {$mirror_y(EA_OUT) + 0.4}]
rect m2 -45.6 [expr {$mirror_y(VSS) - 0.4}] 45.6 [expr {$mirror_y(VSS) + 0.4}]
via1 -45.04 $mirror_y(VSS)
via1 45.04 $mirror_y(VSS)

foreach kind {D M3 M4 M4 M3 D} index {0 1 2 3 4 5} {
    set gx [expr {-37.225 + 14.89 * $index}]
    set left [expr {$gx - 7.145}]
    set right [expr {$gx + 7.145}]

    if {$kind eq "D"} {
        rect m1 [expr {$gx - 7.26}] -4.14 [expr {$gx + 7.26}] 4.14
        via1 $gx $mirror_y(VSS)
        continue
    }

    set outer [expr {$index < 3 ? $left : $right}]
    set inner [expr {$index < 3 ? $right : $left}]
    if {$kind eq "M3"} {
        via1 $outer $mirror_y(MIRROR)
        via1 $inner $mirror_y(VSS)
    } else {
        via1 $inner $mirror_y(EA_OUT)
        via1 $outer $mirror_y(VSS)
    }
    rect m1 [expr {$gx - 0.3}] [expr {$mirror_y(MIRROR) - 0.3}] [expr {$gx + 0.3}] 4.14
    via1 $gx $mirror_y(MIRROR)
}

# Tail
# Its TAIL track lines up with the pair's top TAIL track and runs into it. The
# VDD track carries on to the pair's ring, which ties the pair's well.
set vdd_y [expr {$ty + 0.9}]
set tail_y [expr {$ty - 0.9}]
rect m2 [expr {$px + 14.85}] [expr {$vdd_y - 0.4}] 45.6 [expr {$vdd_y + 0.4}]
rect m2 [expr {$px + 15.0}] [expr {$tail_y - 0.4}] [expr {$tx + 5.2}] [expr {$tail_y + 0.4}]
via1 [expr {$px + 15.04}] $vdd_y
via1 [expr {$tx - 7.54}] $vdd_y
via1 [expr {$tx + 7.54}] $vdd_y
for {set column 0} {$column <= 6} {incr column} {
    set x [expr {$tx - 6.87 + 2.29 * $column}]
    if {$column % 2 == 0} {
        via1 $x $vdd_y
    } else {
        via1 $x $tail_y
    }
}
rect m1 [expr {$tx - 6.705}] [expr {$ty + 2.205}] [expr {$tx + 6.705}] [expr {$ty + 2.5}]
rect m1 [expr {$tx - 0.3}] [expr {$ty + 2.205}] [expr {$tx + 0.3}] [expr {$ty + 3.7}]

# Metal3 runs over the pair
# Each run is centred on one column of units and spans both rows, so every
# unit of either side lies under the same metal3.
set top_y [expr {$ty + 3.7}]
foreach net {VREF MIRROR FB EA_OUT} index {1 2 3 4} {
    set x [expr {$px - 12.225 + 4.89 * $index}]
    set column_x($net) $x
    if {[info exists mirror_y($net)]} {
        set bottom [expr {$mirror_y($net) - 0.4}]
        via2 $x $mirror_y($net)
    } else {
        set bottom [expr {$py - 16.2}]
    }
    set top [expr {$net eq "MIRROR" ? $py + 16.2 : $top_y}]
    rect m3 [expr {$x - 0.4}] $bottom [expr {$x + 0.4}] $top
    via2 $x [expr {$py + $track($net)}]
    via2 $x [expr {$py - $track($net)}]
}
rect m3 [expr {$rx - 0.4}] [expr {$ry + 2.54}] [expr {$rx + 0.4}] $top_y

# Compensation MIM
# The metal4 patch spans both tabs that the turn can leave at the left end, so
# it holds for either sense of rotation. The strap from EA_OUT runs between
# the pair's rows, clear of every gate.
set cc_left [expr {$mx - $cc_side - 1.6}]
set cc_via [expr {$cc_left - 1.3}]
rect m4 [expr {$cc_left - 1.8}] [expr {$my - 0.99}] [expr {$cc_left + 0.5}] [expr {$my + 0.99}]
via3 $cc_via $my
rect m3 [expr {$column_x(EA_OUT) - 0.4}] [expr {$py - 0.4}] [expr {$cc_via + 0.4}] [expr {$py + 0.4}]
rect m3 [expr {$cc_via - 0.4}] $my [expr {$cc_via + 0.4}] [expr {$py + 0.4}]
rect m3 19.5 [expr {$mirror_y(VSS) - 0.4}] 20.5 [expr {$my - $cc_side / 2.0 + 0.5}]
via2 20.0 $mirror_y(VSS)

# Ports
pin RAMP metal3 [expr {$rx - 0.4}] [expr {$top_y - 0.8}] [expr {$rx + 0.4}] $top_y
foreach net {VREF FB EA_OUT} {
    pin $net metal3 [expr {$column_x($net) - 0.4}] [expr {$top_y - 0.8}] \
        [expr {$column_x($net) + 0.4}] $top_y
}
pin VBP metal1 [expr {$tx - 0.3}] [expr {$top_y - 0.6}] [expr {$tx + 0.3}] $top_y
pin VDD metal2 44.8 [expr {$vdd_y - 0.4}] 45.6 [expr {$vdd_y + 0.4}]
pin VSS metal2 -45.6 [expr {$mirror_y(VSS) - 0.4}] -44.8 [expr {$mirror_y(VSS) + 0.4}]

gds write ldo_ea
quit -noprompt
