# ldo_ea: error amplifier, PMOS pair into an NMOS mirror with a MIM to VSS

# Lengths are in um. The mirror row sits at the origin, the pair above its left
# half, the tail at the top right and the MIM between the tail and the mirror.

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
set px -30.0
set py 24.2
set tx -3.5
set ty [expr {$py + 13.09 + 0.9}]
set mx 16.5
set my 19.8

place xpair sky130_fd_pr__pfet_g5v0d10v5 $px $py \
    {w 15 l 4 nf 6 m 2 doverlap 0 guard 1 viagl 100 viagr 100}
place xtail sky130_fd_pr__pfet_g5v0d10v5 $tx $ty \
    {w 4 l 2 nf 6 m 1 guard 1 viagl 100 viagr 100}
place xmirror sky130_fd_pr__nfet_g5v0d10v5 0 0 \
    {w 7.5 l 14 nf 6 m 1 doverlap 0 guard 1 viagl 100 viagr 100}
place xcc sky130_fd_pr__cap_mim_m3_1 $mx $my {w 26 l 26 nx 1 ny 2} 90

# Input pair, ABBA over BAAB
# Every row has its own metal2 tracks over the diffusion. Units are 4.89 apart
# with their contact columns 2.145 from the gate, and each gate reaches its
# track through a metal1 strap over its own channel.
set pair_row(top) {D A B B A D}
set pair_row(bottom) {D B A A B D}
set gate_net(A) VREF
set gate_net(B) FB
set drain_net(A) MIRROR
set drain_net(B) EA_OUT
set track(TAIL) 13.09
set track(FB) 10.59
set track(VREF) 8.09
set track(EA_OUT) 5.59
set track(MIRROR) 3.09

foreach row {top bottom} sign {1 -1} {
    foreach net {TAIL FB VREF EA_OUT MIRROR} {
        set y [expr {$py + $sign * $track($net)}]
        if {$net eq "TAIL"} {
            rect m2 [expr {$px - 15.2}] [expr {$y - 0.4}] [expr {$px + 15.2}] [expr {$y + 0.4}]
            via1 [expr {$px - 15.04}] $y
            via1 [expr {$px + 15.04}] $y
        } else {
            rect m2 [expr {$px - 10.0}] [expr {$y - 0.4}] [expr {$px + 10.0}] [expr {$y + 0.4}]
        }
    }
    set tail_y [expr {$py + $sign * $track(TAIL)}]
    set pad_y [expr {$py + $sign * 16.025}]
    set inner_y [expr {$py + $sign * 0.155}]

    foreach kind $pair_row($row) index {0 1 2 3 4 5} {
        set gx [expr {$px - 12.225 + 4.89 * $index}]
        set left [expr {$gx - 2.145}]
        set right [expr {$gx + 2.145}]

        if {$kind eq "D"} {
            rect m1 [expr {$gx - 2.26}] [expr {min($pad_y, $inner_y)}] \
                [expr {$gx + 2.26}] [expr {max($pad_y, $inner_y)}]
            via1 $gx $tail_y
            continue
        }

        # drains on the outer side of each half row
        if {$index < 3} {
            set drain $left
            set source $right
        } else {
            set drain $right
            set source $left
        }
        via1 $source $tail_y
        via1 $drain [expr {$py + $sign * $track($drain_net($kind))}]

        set gate_y [expr {$py + $sign * $track($gate_net($kind))}]
        rect m1 [expr {$gx - 0.3}] [expr {min($pad_y, $gate_y - $sign * 0.3)}] \
            [expr {$gx + 0.3}] [expr {max($pad_y, $gate_y - $sign * 0.3)}]
        via1 $gx $gate_y
    }
}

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
# Its TAIL track lines up with the pair's top TAIL track and runs into it.
set vdd_y [expr {$ty + 0.9}]
set tail_y [expr {$ty - 0.9}]
rect m2 [expr {$tx - 7.7}] [expr {$vdd_y - 0.4}] 45.6 [expr {$vdd_y + 0.4}]
rect m2 [expr {$px + 15.0}] [expr {$tail_y - 0.4}] [expr {$tx + 5.2}] [expr {$tail_y + 0.4}]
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
set top_y [expr {$ty + 3.7}]
foreach {net x bottom} [list VREF -36.0 [expr {$py - 8.49}] \
                            MIRROR -32.0 [expr {$mirror_y(MIRROR) - 0.4}] \
                            FB -28.0 [expr {$py - 10.99}] \
                            EA_OUT -24.0 [expr {$mirror_y(EA_OUT) - 0.4}]] {
    set top [expr {$net eq "MIRROR" ? $py + 3.49 : $top_y}]
    rect m3 [expr {$x - 0.4}] $bottom [expr {$x + 0.4}] $top
    via2 $x [expr {$py + $track($net)}]
    via2 $x [expr {$py - $track($net)}]
}
via2 -32.0 $mirror_y(MIRROR)
via2 -24.0 $mirror_y(EA_OUT)

# Compensation MIM
# The metal4 patch spans both tabs that the turn can leave at the left end, so
# it holds for either sense of rotation.
rect m4 [expr {$mx - 29.4}] [expr {$my - 0.99}] [expr {$mx - 27.1}] [expr {$my + 0.99}]
via3 [expr {$mx - 28.9}] $my
rect m3 -24.0 [expr {$my - 0.4}] [expr {$mx - 28.9}] [expr {$my + 0.4}]
rect m3 19.5 [expr {$mirror_y(VSS) - 0.4}] 20.5 [expr {$my - 12.5}]
via2 20.0 $mirror_y(VSS)

# Ports
pin VREF metal3 -36.4 [expr {$top_y - 0.8}] -35.6 $top_y
pin FB metal3 -28.4 [expr {$top_y - 0.8}] -27.6 $top_y
pin EA_OUT metal3 -24.4 [expr {$top_y - 0.8}] -23.6 $top_y
pin VBP metal1 [expr {$tx - 0.3}] [expr {$top_y - 0.6}] [expr {$tx + 0.3}] $top_y
pin VDD metal2 44.8 [expr {$vdd_y - 0.4}] 45.6 [expr {$vdd_y + 0.4}]
pin VSS metal2 -45.6 [expr {$mirror_y(VSS) - 0.4}] -44.8 [expr {$mirror_y(VSS) + 0.4}]

gds write ldo_ea
quit -noprompt
