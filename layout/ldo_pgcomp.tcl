# ldo_pgcomp: clocked power-good comparator with its RC input filters

# Lengths are in um, with x = 0 on the axis of symmetry. From the bottom up:
# the two MIMs, the two filter resistors, the 5 V input pair, then the 1.8 V
# NMOS row and PMOS row with their metal2 tracks. Each half of the core is the
# mirror image of the other, with ON, XP, ONB, SETB, Q on the left and OP, XN,
# OPB, RSTB, QB on the right.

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

proc vline {layer x y0 y1 width} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {$x - $half}] [expr {min($y0, $y1)}] [expr {$x + $half}] [expr {max($y0, $y1)}]
}

proc hline {layer y x0 x1 width} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {min($x0, $x1)}] [expr {$y - $half}] [expr {max($x0, $x1)}] [expr {$y + $half}]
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

# Tap bar 0.5 wide with its contact strip, and metal1 over it if asked
proc tapbar {kind x0 y0 x1 y1 {metal 0} {inset 0.4}} {
    set diff [expr {$kind eq "p" ? "psd" : "nsd"}]
    set contact [expr {$kind eq "p" ? "psc" : "nsc"}]
    rect $diff $x0 $y0 $x1 $y1
    rect li $x0 $y0 $x1 $y1
    if {$x1 - $x0 > $y1 - $y0} {
        set cut [list [expr {$x0 + $inset}] [expr {$y0 + 0.165}] [expr {$x1 - $inset}] [expr {$y1 - 0.165}]]
    } else {
        set cut [list [expr {$x0 + 0.165}] [expr {$y0 + $inset}] [expr {$x1 - 0.165}] [expr {$y1 - $inset}]]
    }
    rect $contact {*}$cut
    if {$metal} {
        rect mcon {*}$cut
    }
}

proc tapring {kind x0 y0 x1 y1 {metal 0}} {
    tapbar $kind $x0 $y0 $x1 [expr {$y0 + 0.5}] $metal
    tapbar $kind $x0 [expr {$y1 - 0.5}] $x1 $y1 $metal
    tapbar $kind $x0 $y0 [expr {$x0 + 0.5}] $y1 $metal 0.8
    tapbar $kind [expr {$x1 - 0.5}] $y0 $x1 $y1 $metal 0.8
}

load ldo_pgcomp -silent

# Floorplan
set half_width 29.5
set slot_pitch 1.6
set track_pitch 0.6
set mim_x 13.0
set mim_y 14.0
set res_x 14.0
set res_y 33.0
set pair_y 41.2

# Nets of the right half, from those of the left half
set mirror {ON OP OP ON XP XN XN XP ONB OPB OPB ONB SETB RSTB RSTB SETB
    Q QB QB Q QMID QBMID QBMID QMID PGTAP_IN VREF_IN VREF_IN PGTAP_IN}

proc mirrored {net} {
    global mirror
    if {[dict exists $mirror $net]} {
        return [dict get $mirror $net]
    }
    return $net
}

# Core units of the left half, from the axis out: slot, type, width, then
# drain, gate and source. The right half is the mirror image, with its nets
# mapped through the list above.
set units {
    {2 n 1 TAIL CLK VSS}
    {3 p 0.5 XP CLK VDDL}
    {4 n 1 ON OP XP}
    {5 p 1 ON OP VDDL}
    {6 p 0.5 ON CLK VDDL}
    {7 n 0.42 ONB ON VSS}
    {8 p 0.42 ONB ON VDDL}
    {9 n 0.42 SETB ONB VSS}
    {10 p 0.84 SETB ONB VDDL}
    {11 n 0.84 Q SETB QMID}
    {12 p 0.84 Q SETB VDDL}
    {13 n 0.84 QMID QB VSS}
    {14 p 0.84 Q QB VDDL}
}

# The output inverter drives from QB alone, so it is placed on the axis and
# its PMOS is split into two halves that keep their nets on both sides.
set centre_units {
    {0 n 0.65 PGOOD QB VSS}
    {-1 p 0.63 PGOOD QB VDDL}
    {1 p 0.63 PGOOD QB VDDL}
}

foreach unit $units {
    lassign $unit slot type width drain gate source
    lappend placed [list [expr {-$slot}] $type $width $drain $gate $source]
    lappend placed [list $slot $type $width [mirrored $drain] [mirrored $gate] [mirrored $source]]
}
set placed [concat $centre_units $placed]

# Metal2 track rows, bottom up in each band
# A net that stays in one half shares its row with its mirror net, so the two
# see the same neighbours. ON and OP, and Q and QB, reach both halves in the
# gate bands, so they have rows of their own between VSS shields.
set sd_rows {VSS {QMID QBMID} TAIL {XP XN} {ON OP} {ONB OPB} {SETB RSTB} {Q QB} PGOOD VDDL}
set gate_rows {VSS ON OP VSS Q QB VSS {SETB RSTB} {ONB OPB} CLK}
set ngate_y [expr {$pair_y + 4.7}]
set nrow_y [expr {$ngate_y + $track_pitch * ([llength $gate_rows] - 1) + 1.72}]
set sd_y [expr {$nrow_y + 0.6}]
set well_y0 [expr {$sd_y + $track_pitch * [llength $sd_rows]}]
set prow_y [expr {$well_y0 + 1.2}]
set pgate_y [expr {$prow_y + 1.8}]
set well_y1 [expr {$pgate_y + $track_pitch * [llength $gate_rows]}]
set top [expr {$well_y1 + 3.4}]

set shields {}
foreach band {ngate sd pgate} rows [list $gate_rows $sd_rows $gate_rows] {
    set y [set ${band}_y]
    foreach row $rows {
        if {$row eq "VSS"} {
            lappend shields $y
        }
        foreach net $row {
            set ${band}_track($net) $y
        }
        set y [expr {$y + $track_pitch}]
    }
}
set pair_track(PGTAP_IN) [expr {$pair_y - 2.4}]
set pair_track(VREF_IN) [expr {$pair_y - 1.8}]
set pair_track(TAIL) [expr {$pair_y + 1.7}]
set pair_track(XP) [expr {$pair_y + 2.3}]
set pair_track(XN) [expr {$pair_y + 2.9}]

# Each track is drawn at the end, over the span of what lands on it
proc land {band net x} {
    global reach
    lappend reach($band,$net) $x
}

# Core rows
# Units are placed by their diffusion edge next to the source and drain
# tracks. Each source and drain column jogs out to 0.5 from the gate so that
# neighbouring stubs keep their via spacing.
foreach unit $placed {
    lassign $unit slot type width drain gate source
    set x [expr {$slot * $slot_pitch}]
    set outer [expr {$slot <= 0 ? -1 : 1}]
    if {$type eq "n"} {
        set device sky130_fd_pr__nfet_01v8
        set y [expr {$nrow_y - $width / 2.0 - 0.155}]
        set edge $nrow_y
        set jog [expr {$nrow_y - 0.23}]
        set gate_end [expr {$nrow_y - $width - 0.16}]
        set band ngate
        set gate_y $ngate_track($gate)
        set contacts {topc 0 botc 1}
    } else {
        set device sky130_fd_pr__pfet_01v8
        set y [expr {$prow_y + $width / 2.0 + 0.18}]
        set edge $prow_y
        set jog [expr {$prow_y + 0.23}]
        set gate_end [expr {$prow_y + $width + 0.205}]
        set band pgate
        set gate_y $pgate_track($gate)
        set contacts {topc 1 botc 0}
    }
    place unit[expr {$slot + 20}] $device $x $y [list w $width l 0.15 nf 1 guard 0 {*}$contacts]

    foreach side {-1 1} {
        set net [expr {$side == $outer ? $drain : $source}]
        set stub [expr {$x + 0.5 * $side}]
        rect m1 [expr {$x + 0.105 * $side}] [expr {min($edge, $jog)}] \
            [expr {$x + 0.615 * $side}] [expr {max($edge, $jog)}]
        vline m1 $stub $jog $sd_track($net) 0.23
        via1 $stub $sd_track($net)
        land sd $net $stub
    }
    vline m1 $x $gate_end $gate_y 0.29
    via1 $x $gate_y
    land $band $gate $x
}

# Input pair, D A B B A D
# Both A units and both B units sit at the same mean distance from the axis,
# and in each pair one unit has its drain on the left and one on the right.
set pair_gate {A PGTAP_IN B VREF_IN}
set pair_drain {A XP B XN}
set pair_row {dummy A B B A dummy}
set pair_pitch 1.89
place m_pair sky130_fd_pr__nfet_g5v0d10v5 0 $pair_y \
    {w 2 l 1 nf 6 doverlap 0 guard 0 topc 0 botc 1}

set tap_y0 [expr {$pair_y + 3.6}]
set tap_y1 [expr {$tap_y0 + 0.5}]
foreach kind $pair_row index {0 1 2 3 4 5} {
    set x [expr {($index - 2.5) * $pair_pitch}]
    if {$kind eq "dummy"} {
        rect m1 [expr {$x - 0.76}] [expr {$pair_y - 1.235}] [expr {$x + 0.76}] [expr {$pair_y + 1.155}]
        vline m1 $x [expr {$pair_y + 1.0}] $tap_y1 0.4
        rect mcon [expr {$x - 0.085}] [expr {$tap_y0 + 0.165}] [expr {$x + 0.085}] [expr {$tap_y1 - 0.165}]
        continue
    }
    set outer [expr {$index < 3 ? -1 : 1}]
    foreach side {-1 1} {
        set net [expr {$side == $outer ? [dict get $pair_drain $kind] : "TAIL"}]
        set column [expr {$x + 0.645 * $side}]
        vline m1 $column [expr {$pair_y + 1.0}] $pair_track($net) 0.23
        via1 $column $pair_track($net)
    }
    set net [dict get $pair_gate $kind]
    vline m1 $x [expr {$pair_y - 1.005}] $pair_track($net) 0.3
    via1 $x $pair_track($net)
}

# Metal3 columns between the bands
# Each column carries one net at one place on the left and its mirror net at
# the same place on the right.
set columns {
    {0.9 TAIL pair sd}
    {1.8 XP pair sd}
    {2.7 ON ngate pgate}
    {3.6 ONB ngate pgate}
    {4.5 SETB ngate pgate}
    {5.4 Q ngate pgate}
}
foreach column $columns {
    lassign $column offset net low high
    foreach side {-1 1} {
        set x [expr {$offset * $side}]
        if {$side == 1} {
            set net [mirrored $net]
        }
        set y0 [set ${low}_track($net)]
        set y1 [set ${high}_track($net)]
        vline m3 $x [expr {$y0 - 0.24}] [expr {$y1 + 0.24}] 0.4
        foreach band {pair ngate sd pgate} {
            if {[info exists ${band}_track($net)]} {
                set y [set ${band}_track($net)]
                if {$y >= $y0 && $y <= $y1} {
                    via2 $x $y
                    land $band $net $x
                }
            }
        }
    }
}

# CLK from its two gate tracks up to the top edge
vline m3 0 [expr {$ngate_track(CLK) - 0.24}] $top 0.4
foreach band {ngate pgate} {
    via2 0 [set ${band}_track(CLK)]
    land $band CLK 0
}

# PGOOD and VDDL from their tracks up to the top edge
set pgood_x -7.0
vline m3 $pgood_x [expr {$sd_track(PGOOD) - 0.24}] $top 0.4
via2 $pgood_x $sd_track(PGOOD)
land sd PGOOD $pgood_x
set vddl_x0 6.2
set vddl_x1 8.2
rect m3 $vddl_x0 [expr {$sd_track(VDDL) - 0.24}] $vddl_x1 $top
foreach x {6.5 7.2 7.9} {
    via2 $x $sd_track(VDDL)
    land sd VDDL $x
}

# Substrate taps
# The tap bar between the pair and the NMOS row has no metal1, so the stubs
# cross it. It joins the ring at both ends.
set ring_inner [expr {$half_width - 1.5}]
set bar_x [expr {$half_width - 0.6}]
tapbar p -$bar_x $tap_y0 $bar_x $tap_y1
tapring p [expr {-$half_width + 0.5}] 0.5 [expr {$half_width - 0.5}] [expr {$top - 0.5}] 1
rect m1 -$half_width 0 $half_width 1.5
rect m1 -$half_width [expr {$top - 1.5}] $half_width $top
rect m1 -$half_width 0 -$ring_inner $top
rect m1 $ring_inner 0 $half_width $top
set ring_x [expr {$half_width - 0.75}]
foreach y $shields {
    hline m2 $y -$ring_x $ring_x 0.3
    via1 -$ring_x $y
    via1 $ring_x $y
}

# N-well and its tap ring to VDDL
# The ring is drawn in local interconnect only, so that the PMOS stubs pass
# over it on metal1. Its two lower corners come down to the VDDL track.
set well_x 24.5
rect nwell [expr {-$well_x - 0.4}] [expr {$well_y0 - 0.4}] [expr {$well_x + 0.4}] [expr {$well_y1 + 0.9}]
tapring n -$well_x $well_y0 $well_x [expr {$well_y1 + 0.5}]
foreach side {-1 1} {
    set x [expr {($well_x - 0.25) * $side}]
    rect mcon [expr {$x - 0.085}] [expr {$well_y0 + 0.165}] [expr {$x + 0.085}] [expr {$well_y0 + 0.335}]
    vline m1 $x [expr {$well_y0 + 0.5}] $sd_track(VDDL) 0.3
    via1 $x $sd_track(VDDL)
    land sd VDDL $x
}

# Tracks
foreach key [array names reach] {
    lassign [split $key ,] band net
    set xs [lsort -real $reach($key)]
    hline m2 [set ${band}_track($net)] [expr {[lindex $xs 0] - 0.3}] [expr {[lindex $xs end] + 0.3}] 0.3
}
foreach net {PGTAP_IN VREF_IN TAIL XP XN} {
    hline m2 $pair_track($net) -3.8 3.8 0.3
}

# Filter MIMs
# The top plate reaches the PGTAP_IN or VREF_IN column on metal3 through a
# metal4 tab above the plate, away from the bottom plate's metal3.
set tab_y [expr {$mim_y + 13.0}]
foreach side {-1 1} name {c_tap c_ref} net {PGTAP_IN VREF_IN} {
    set x [expr {$mim_x * $side}]
    place $name sky130_fd_pr__cap_mim_m3_1 $x $mim_y {w 22 l 22 nx 1 ny 1}
    set tab_x [expr {6.5 * $side}]
    rect m4 [expr {$tab_x - 1.5}] [expr {$mim_y + 10.5}] [expr {$tab_x + 1.5}] [expr {$tab_y + 0.4}]
    via3 $tab_x $tab_y
    hline m3 $tab_y $tab_x [expr {2.2 * $side}] 0.4

    # bottom plate down to the ring
    rect m3 [expr {$x - 1.0}] 0 [expr {$x + 1.0}] [expr {$mim_y - 10.0}]
    foreach dx {-0.5 0.5} {
        via2 [expr {$x + $dx}] 0.75
        via1 [expr {$x + $dx}] 0.75
    }
}

# Filter resistors, seven segments each
# Segment 0 is the top one. The outer end of segment 0 is the pin, and the
# inner end of segment 6 is the filter node. Links alternate inner and outer.
set segment_length 21.3
set segments 7
set head [expr {($segment_length - 0.16) / 2.0 + 1.0775}]
foreach side {-1 1} name {r_tap r_ref} pin_net {PGTAP VREF} node {PGTAP_IN VREF_IN} {
    set centre [expr {$res_x * $side}]
    place $name sky130_fd_pr__res_high_po_0p69 $centre $res_y \
        [list w 1.0 wmax 0 l $segment_length nx $segments guard 0] 90
    set inner_x [expr {$centre - $head * $side}]
    set outer_x [expr {$centre + $head * $side}]
    for {set k 0} {$k < $segments - 1} {incr k} {
        set x [expr {$k % 2 == 0 ? $inner_x : $outer_x}]
        set y [expr {$res_y + 4.44 - 1.48 * $k}]
        rect m1 [expr {$x - 1.0}] [expr {$y - 1.93}] [expr {$x + 1.0}] [expr {$y + 0.45}]
    }

    set pin_y [expr {$res_y + 4.44}]
    via1 $outer_x $pin_y
    hline m2 $pin_y $outer_x [expr {$half_width * $side}] 0.5

    set node_x [expr {2.2 * $side}]
    set node_y [expr {$res_y - 4.44}]
    hline m1 $node_y $inner_x $node_x 0.45
    via1 $node_x $node_y
    via2 $node_x $node_y
    vline m3 $node_x [expr {$tab_y - 0.2}] [expr {$pair_track($node) + 0.24}] 0.4
    via2 $node_x $pair_track($node)
}

# Ports
pin VDDL metal3 $vddl_x0 [expr {$top - 1.0}] $vddl_x1 $top
pin VSS metal3 [expr {-$mim_x - 1.0}] 0 [expr {-$mim_x + 1.0}] 1.0
pin CLK metal3 -0.2 [expr {$top - 1.0}] 0.2 $top
pin PGTAP metal2 -$half_width [expr {$res_y + 4.19}] [expr {-$half_width + 1.0}] [expr {$res_y + 4.69}]
pin VREF metal2 [expr {$half_width - 1.0}] [expr {$res_y + 4.19}] $half_width [expr {$res_y + 4.69}]
pin PGOOD metal3 [expr {$pgood_x - 0.2}] [expr {$top - 1.0}] [expr {$pgood_x + 0.2}] $top

gds write ldo_pgcomp
quit -noprompt
