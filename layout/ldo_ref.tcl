# ldo_ref: trimmed bandgap reference with its filter and output selector

# Lengths are in um with the origin at the cell's lower-left corner. Devices
# stand in rows, each group in its own ring, with a channel of tracks (one per
# net) under and over every row. Terminals come down or up to their tracks on
# metal2. Tracks of nets that leave a channel run to a spine of metal2
# columns, one per net, between the left and the right column of rows, and
# the ports come off the spine on metal3. Left of the spine the tracks are
# metal1, right of it metal3.
#
# The script runs twice: a dry pass only collects the nets of every channel,
# which sets the channel heights, and the second pass draws.

# Sizes and counts
# MOS units are {name model w l drain gate source}. A device of several
# fingers is drawn as that many units of w/nf, and a wide one that needs no
# matching as units of at most 10 um.
set pair_unit_w 10
set pair_l 4
set unit_l 55.8
set divider_top_l 47.62
set r1a_tail_l 18.3
set r1b_tail_l 20.0
set trim_l {8.64 17.79 36.07 72.65 145.79}
set trim_segment_max 36.5
set degeneration_l 470
set degeneration_segments 10
set window_w 4.0
set window_top_l 19.68
set window_total_l [expr {32 * 23.17}]
set window_segments 14
set zero_l 1100
set zero_segments 21
set filter_w 0.35
set filter_total_l [expr {36 * 500.0}]
set filter_segments 84
set filter_cap {nfet_01v8 20 20}
set filter_cap_units 30
set filter_cap_columns 3
# MIMs {name side top bottom}: the Miller capacitor, and the core's capacitor
# across R1B
set mims {
    {xcc 14 NZ N1}
    {xcff 14 B VBG}
}
set mim_nets [concat {*}[lmap mim $mims {lrange $mim 2 3}]]

# Emitter nets of the single unit Q1 and the eight units of Q2
set pnp_emitters {A C}

# Left ports, from the bottom, at a 21 um pitch
set control_names {SEL FAST T0 T1 T2 T3 T4}
set control_pitch 21.0
set control_y 3.385
set control_bar_y 5.885

# Top ports, from the left
# The spine starts at spine_x however narrow the left column is, so that the
# top ports stay where the macro reaches them.
set top_ports {VDDL SEL PD_HV PDB_HV VREF VREF_SEL VREF_INT VDD}
set spine_x 197.56

# Nets kept clear of the control lines
# PD_HV and PDB_HV swing 3.3 V in a few ns at every PD edge, and VREF is a
# 10 kohm node in the macro. These nets take the channel slots farthest from
# the left ports' metal3, and a VSS column and jog run between them and the
# control ports' columns and jogs.
set quiet_nets {VREF VREF_SEL}

proc rect {layer x0 y0 x1 y1} {
    if {$::dry} {
        return
    }
    box values [expr {min($x0, $x1)}]um [expr {min($y0, $y1)}]um \
        [expr {max($x0, $x1)}]um [expr {max($y0, $y1)}]um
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

proc hline {layer y x0 x1 {width 0.3}} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {min($x0, $x1) - $half}] [expr {$y - $half}] [expr {max($x0, $x1) + $half}] [expr {$y + $half}]
}

proc vline {layer x y0 y1 {width 0.3}} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {$x - $half}] [expr {min($y0, $y1) - $half}] [expr {$x + $half}] [expr {max($y0, $y1) + $half}]
}

proc place {name device x y params} {
    if {$::dry} {
        return
    }
    set cell [magic::gencell_makecell sky130::$device {*}$params]
    getcell $cell child 0 0 parent ${x}um ${y}um
    identify $name
}

proc pin {name layer x0 y0 x1 y1} {
    box values ${x0}um ${y0}um ${x1}um ${y1}um
    label $name c $layer
    port make
}

# Tap ring of 0.5 um bars with metal1 all round, on the given outer edge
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
        rect $layer [expr {$x0 + 0.7}] [expr {$y0 + 0.165}] [expr {$x1 - 0.7}] [expr {$y0 + 0.335}]
        rect $layer [expr {$x0 + 0.7}] [expr {$y1 - 0.335}] [expr {$x1 - 0.7}] [expr {$y1 - 0.165}]
        rect $layer [expr {$x0 + 0.165}] [expr {$y0 + 0.7}] [expr {$x0 + 0.335}] [expr {$y1 - 0.7}]
        rect $layer [expr {$x1 - 0.335}] [expr {$y0 + 0.7}] [expr {$x1 - 0.165}] [expr {$y1 - 0.7}]
    }
}

# Terminal, later taken to its track
proc term {channel net x y} {
    via1 $x $y
    lappend ::terms($channel) [list $net $x $y]
}

# MOS rows
# A group is {kind body units}, drawn inside its own ring: hvp and lvp in an
# n-well tied to body, hvn and lvn in a substrate ring. Sources and drains go
# down to the lower channel, gates up from the top contact to the upper one.
# The ring's tie goes down from its lower left corner.
array set ring_kind {
    hvp {mvnsd mvnsc 1}
    lvp {nsd nsc 1}
    hvn {mvpsd mvpsc 0}
    lvn {psd psc 0}
}

proc mos_row {row x0 y0 groups} {
    global ring_kind
    set max_w 0
    foreach group $groups {
        foreach unit [lindex $group 2] {
            set max_w [expr {max($max_w, [lindex $unit 2])}]
        }
    }
    set half [expr {$max_w / 2.0 + 1.9}]
    set ring_bottom [expr {$y0 + 0.4}]
    set yc [expr {$ring_bottom + $half}]
    set x [expr {$x0 + 0.4}]
    foreach group $groups {
        lassign $group kind body units
        lassign $ring_kind($kind) tap contact well
        set ring_left $x
        set xd [expr {$x + 1.7}]
        foreach unit $units {
            lassign $unit name model w l drain gate source
            set xc [expr {$xd + $l / 2.0 + 0.29}]
            set strip [expr {$l / 2.0 + 0.145}]
            set bar [expr {$yc + $w / 2.0 + ([string match *pfet* $model] ? 0.32 : 0.275)}]
            rect m1 [expr {$xc - 0.16}] [expr {$bar - 0.115}] [expr {$xc + 0.16}] [expr {$bar + 0.44}]
            term $row.hi $gate $xc [expr {$bar + 0.25}]

            # A switch on a quiet net has no lower gate contact, and its
            # terminals leave from the strips' lower ends, so that its wiring
            # adds little to the device's own gate to drain capacitance. The
            # generator moves a device without that contact down, hence the
            # shift.
            if {[lsearch $::quiet_nets $drain] >= 0 || [lsearch $::quiet_nets $source] >= 0} {
                set shift [expr {[string match *pfet* $model] ? 0.18 : 0.155}]
                place $name sky130_fd_pr__$model $xc [expr {$yc + $shift}] [list w $w l $l nf 1 guard 0 botc 0]
                set term_y [expr {$yc - $w / 2.0 + 0.25}]
            } else {
                place $name sky130_fd_pr__$model $xc $yc [list w $w l $l nf 1 guard 0]
                # The lower gate contact of a thin device is under metal1's
                # minimum area on its own, so it gets a pad as well.
                set low_bar [expr {2.0 * $yc - $bar}]
                rect m1 [expr {$xc - 0.16}] [expr {$low_bar - 0.3}] [expr {$xc + 0.16}] [expr {$low_bar + 0.115}]
                set term_y $yc
            }
            term $row.lo $drain [expr {$xc - $strip}] $term_y
            term $row.lo $source [expr {$xc + $strip}] $term_y
            set xd [expr {$xc + $l / 2.0 + 0.29 + 1.0}]
        }
        set ring_right [expr {$xd + 0.7}]
        set ring_top [expr {$yc + $half}]
        ring $tap $contact $ring_left $ring_bottom $ring_right $ring_top
        if {$well} {
            rect nwell [expr {$ring_left - 0.33}] [expr {$ring_bottom - 0.33}] \
                [expr {$ring_right + 0.33}] [expr {$ring_top + 0.33}]
        }
        term $row.lo $body [expr {$ring_left + 0.25}] [expr {$ring_bottom + 0.25}]
        set x [expr {$ring_right + 3.0}]
    }
    return [list [expr {$x - 3.0 + 0.4 - $x0}] [expr {2.0 * $half + 0.8}]]
}

# Resistor arrays
# One letter per unit, left to right. D is a dummy whose heads run out to the
# ring, and every other letter names a section {length start end track}. A
# section's units are joined in series from left to right, alternately under
# and over, on its own metal2 track over the heads, from the start net at the
# first unit's top head (bottom head with first_side -1) to the end net. Start
# and end go to the channels from beyond the longest unit's tracks, so that a
# short unit among long ones does not take its terminal across their tracks.
proc res_array {row x0 y0 w pattern sections {first_side 1}} {
    set pitch [expr {$w + 0.48}]
    set device [expr {$w < 0.69 ? "res_high_po_0p35" : "res_high_po_0p69"}]
    set count [string length $pattern]
    set max_l 0
    set tracks 1
    foreach {letter section} $sections {
        set max_l [expr {max($max_l, [lindex $section 0])}]
        set tracks [expr {max($tracks, [lindex $section 3] + 1)}]
    }
    set head_half [expr {min(0.45, $w / 2.0 - 0.05)}]
    set term_off [expr {max(2.6, 0.55 + 0.5 * $tracks + 0.55)}]
    set reach [expr {$max_l / 2.0 + $term_off + 1.2}]
    set yc [expr {$y0 + $reach}]
    set first_x [expr {$x0 + 1.7 + $w / 2.0 + 0.5}]

    for {set i 0} {$i < $count} {incr i} {
        set letter [string index $pattern $i]
        set x [expr {$first_x + $i * $pitch}]
        if {$letter eq "D"} {
            set l $max_l
        } else {
            set l [lindex [dict get $sections $letter] 0]
            lappend units($letter) $i
        }
        place r${row}_$i sky130_fd_pr__$device $x $yc [list w $w l $l nx 1 guard 0 wmax 0]
    }

    set ring_left $x0
    set ring_right [expr {$first_x + ($count - 1) * $pitch + $w / 2.0 + 0.5 + 1.2 + 0.5}]
    ring psd psc $ring_left $y0 $ring_right [expr {$yc + $reach}]

    # dummies to the ring
    foreach i [list 0 [expr {$count - 1}]] {
        if {[string index $pattern $i] ne "D"} {
            continue
        }
        set x [expr {$first_x + $i * $pitch}]
        set edge [expr {$i == 0 ? $ring_left + 0.25 : $ring_right - 0.25}]
        foreach sign {-1 1} {
            set y [expr {$yc + $sign * ($max_l / 2.0 + 1.1)}]
            rect m1 $x [expr {$y - 0.8}] $edge [expr {$y + 0.8}]
        }
    }

    # series joins and section ends
    foreach {letter section} $sections {
        lassign $section l start end track
        set list $units($letter)
        set n [llength $list]
        set head [expr {$l / 2.0 + 1.0}]
        set off [expr {$l / 2.0 + 0.55 + 0.5 * $track}]
        for {set k 0} {$k < $n - 1} {incr k} {
            set sign [expr {$k % 2 == 0 ? -$first_side : $first_side}]
            set y [expr {$yc + $sign * $off}]
            set xa [expr {$first_x + [lindex $list $k] * $pitch}]
            set xb [expr {$first_x + [lindex $list [expr {$k + 1}]] * $pitch}]
            hline m2 $y $xa $xb
            foreach x [list $xa $xb] {
                rect m1 [expr {$x - $head_half}] [expr {$yc + $sign * $head}] [expr {$x + $head_half}] $y
                via1 $x $y
            }
        }
        set last_side [expr {$n % 2 == 0 ? $first_side : -$first_side}]
        set ends [list $start [lindex $list 0] $first_side $end [lindex $list end] $last_side]
        foreach {net i sign} $ends {
            set x [expr {$first_x + $i * $pitch}]
            set y [expr {$yc + $sign * ($max_l / 2.0 + $term_off)}]
            rect m1 [expr {$x - $head_half}] [expr {$yc + $sign * $head}] [expr {$x + $head_half}] [expr {$y + $sign * 0.19}]
            term [expr {$sign > 0 ? "$row.hi" : "$row.lo"}] $net $x $y
        }
    }
    term $row.lo VSS [expr {$ring_left + 0.25}] [expr {$y0 + 0.25}]
    return [list [expr {$ring_right - $x0}] [expr {2.0 * $reach}]]
}

# MOS capacitor grid
# Units with one gate contact, on top, so that their source and drain strips
# run straight down into a tap bar under every row. The gate contacts of a row
# share a metal2 line, and the lines meet in a metal2 riser at the right that
# goes down to the lower channel.
proc cap_grid {row x0 y0 device count columns gate bulk} {
    lassign $device model w l
    set pitch_x [expr {$l + 0.58 + 0.6}]
    set pitch_y [expr {$w + 2.2}]
    set rows [expr {($count + $columns - 1) / $columns}]
    set width [expr {$columns * $pitch_x + 2.4}]
    set height [expr {$rows * $pitch_y + 1.5}]
    set riser [expr {$x0 + $width - 0.9}]
    set strip [expr {$l / 2.0 + 0.145}]
    set placed 0
    for {set r 0} {$r < $rows} {incr r} {
        set bar_y [expr {$y0 + $r * $pitch_y}]
        set yc [expr {$bar_y + 1.3 + $w / 2.0}]
        if {$r > 0} {
            foreach layer {psd li m1} {
                rect $layer $x0 $bar_y [expr {$x0 + $width}] [expr {$bar_y + 0.5}]
            }
            foreach layer {psc mcon} {
                rect $layer [expr {$x0 + 0.7}] [expr {$bar_y + 0.165}] [expr {$x0 + $width - 0.7}] [expr {$bar_y + 0.335}]
            }
        }
        set gate_y [expr {$yc + $w / 2.0 + 0.275}]
        for {set c 0} {$c < $columns && $placed < $count} {incr c} {
            set xc [expr {$x0 + 1.2 + $pitch_x * ($c + 0.5)}]
            place xc${row}_$placed sky130_fd_pr__$model $xc [expr {$yc + 0.155}] \
                [list w $w l $l nf 1 guard 0 topc 1 botc 0]
            foreach sign {-1 1} {
                set x [expr {$xc + $sign * $strip}]
                rect m1 [expr {$x - 0.115}] [expr {$bar_y + 0.3}] [expr {$x + 0.115}] $yc
            }
            via1 $xc $gate_y
            incr placed
        }
        hline m2 $gate_y [expr {$x0 + 1.2}] $riser 0.38
    }
    ring psd psc $x0 $y0 [expr {$x0 + $width}] [expr {$y0 + $height}]
    vline m2 $riser [expr {$y0 - 0.5}] $gate_y 0.38
    term $row.lo $gate $riser [expr {$y0 - 0.5}]
    term $row.lo $bulk [expr {$x0 + 0.25}] [expr {$y0 + 0.25}]
    return [list $width [expr {$height + 0.8}]]
}

# Bipolar array
# Five by five kit cells at the kit's 6.44 um pitch. Q1 is the middle cell and
# Q2 the eight round it, with their emitters on the nets single and eight; the
# outer sixteen are dummies. Every base is tied to the collector ring on li,
# and every dummy's emitter too. Q2's emitters share a metal2 loop, and Q1
# leaves on metal1 along the seam between two columns.
proc pnp_array {row x0 y0 single eight} {
    set step 6.44
    set size [expr {4 * $step + 6.7}]
    for {set i 0} {$i < 5} {incr i} {
        for {set j 0} {$j < 5} {incr j} {
            set x [expr {$x0 + $i * $step}]
            set y [expr {$y0 + $j * $step}]
            if {!$::dry} {
                getcell sky130_fd_pr__rf_pnp_05v5_W3p40L3p40 child 0 0 parent ${x}um ${y}um
                identify xq_${i}_$j
            }
            rect li [expr {$x + 0.13}] [expr {$y + 0.13}] [expr {$x + 1.3}] [expr {$y + 1.3}]
            if {$i == 0 || $i == 4 || $j == 0 || $j == 4} {
                rect li [expr {$x + 0.13}] [expr {$y + 3.1}] [expr {$x + 1.8}] [expr {$y + 3.6}]
            }
        }
    }
    # The outer collector rings have their own diffusion and contacts, so
    # only metal1 and its contacts go over them.
    set a 0.13
    set b [expr {$size - 0.13}]
    foreach {x1 y1 x2 y2} [list $a $a $b [expr {$a + 0.5}] $a [expr {$b - 0.5}] $b $b \
            $a $a [expr {$a + 0.5}] $b [expr {$b - 0.5}] $a $b $b] {
        rect m1 [expr {$x0 + $x1}] [expr {$y0 + $y1}] [expr {$x0 + $x2}] [expr {$y0 + $y2}]
        if {$x2 - $x1 > $y2 - $y1} {
            rect mcon [expr {$x0 + $x1 + 0.7}] [expr {$y0 + $y1 + 0.165}] [expr {$x0 + $x2 - 0.7}] [expr {$y0 + $y2 - 0.165}]
        } else {
            rect mcon [expr {$x0 + $x1 + 0.165}] [expr {$y0 + $y1 + 0.7}] [expr {$x0 + $x2 - 0.165}] [expr {$y0 + $y2 - 0.7}]
        }
    }

    set cx [expr {$x0 + 2 * $step + 3.35}]
    set cy [expr {$y0 + 2 * $step + 3.35}]
    foreach {i j} {-1 -1 0 -1 1 -1 -1 0 1 0 -1 1 0 1 1 1} {
        via1 [expr {$cx + $i * $step}] [expr {$cy + $j * $step}]
    }
    set loop [list [expr {$cx - $step}] [expr {$cy - $step}] [expr {$cx + $step}] [expr {$cy + $step}]]
    lassign $loop lx ly hx hy
    hline m2 $ly $lx $hx 0.6
    hline m2 $hy $lx $hx 0.6
    vline m2 $lx $ly $hy 0.6
    vline m2 $hx $ly $hy 0.6
    set seam [expr {$cx - $step / 2.0}]
    set low [expr {$cy - 2 * $step}]
    hline m1 $cy $cx $seam 0.6
    vline m1 $seam $cy $low 0.6
    term $row.lo $single $seam $low
    set tap [expr {$cx + $step / 2.0}]
    vline m2 $tap $ly $low 0.6
    term $row.lo $eight $tap $low
    term $row.lo VSS [expr {$x0 + 0.38}] [expr {$y0 + 0.38}]
    return [list $size $size]
}

# A row is a list of blocks {proc args}, left to right, 3 um apart
proc build_row {row x0 y0 blocks} {
    set x $x0
    set height 0
    foreach block $blocks {
        set kind [lindex $block 0]
        set size [$kind $row $x $y0 {*}[lrange $block 1 end]]
        set x [expr {$x + [lindex $size 0] + 3.0}]
        set height [expr {max($height, [lindex $size 1])}]
    }
    return [list [expr {$x - 3.0 - $x0}] $height]
}

# Devices
# The mirror has a dummy at each end, shorted to VSS.
set mirror_units {
    {XDM0 nfet_g5v0d10v5 8 4 VSS VSS VSS}
    {XM3 nfet_g5v0d10v5 8 4 N0 N0 S3}
    {XM4 nfet_g5v0d10v5 8 4 N1 N0 S4}
    {XM5 nfet_g5v0d10v5 8 4 N2 N1 S5}
    {XDM1 nfet_g5v0d10v5 8 4 VSS VSS VSS}
    {XMB2 nfet_g5v0d10v5 0.55 20 VBPR VDDR VBN}
    {XMBN nfet_g5v0d10v5 0.42 4 VBN VBN VSS}
}
set sense_units {
    {XML4 nfet_g5v0d10v5 0.42 0.5 LN3 TMR VSS}
    {XML3 nfet_g5v0d10v5 0.42 0.5 FOOT FASTB_HV LN3}
    {XMTR nfet_g5v0d10v5 1 0.5 TMR PD_HV VSS}
    {XMTK nfet_g5v0d10v5 10 10 VSS TMR VSS}
    {XMSV nfet_g5v0d10v5 0.42 4 SUP VBG VSS}
    {XMS5 nfet_g5v0d10v5 0.42 1 RUN SUP VSS}
}
set switch_units {
    {XM7_0 nfet_g5v0d10v5 10 0.5 VDDR N2 VBG}
    {XM7_1 nfet_g5v0d10v5 10 0.5 VDDR N2 VBG}
    {XMT0 nfet_g5v0d10v5 10 0.5 TA1 T0_HV A}
    {XMT1 nfet_g5v0d10v5 10 0.5 TA2 T1_HV TA1}
    {XMT2 nfet_g5v0d10v5 10 0.5 TA3 T2_HV TA2}
    {XMT3 nfet_g5v0d10v5 10 0.5 TA4 T3_HV TA3}
    {XMT4 nfet_g5v0d10v5 10 0.5 TA5 T4_HV TA4}
    {XMF0_0 nfet_g5v0d10v5 10 0.5 DFB FOOT VSS}
    {XMF0_1 nfet_g5v0d10v5 10 0.5 DFB FOOT VSS}
    {XMF1_0 nfet_g5v0d10v5 10 0.5 FS FAST_HV VTAPF}
    {XMF1_1 nfet_g5v0d10v5 10 0.5 FS FAST_HV VTAPF}
    {XMF2_0 nfet_g5v0d10v5 10 0.5 VREF_INT FAST_HV FS}
    {XMF2_1 nfet_g5v0d10v5 10 0.5 VREF_INT FAST_HV FS}
    {XMF3 nfet_g5v0d10v5 1 0.5 FS FASTB_HV VTAP}
}
set bias_units {
    {XMB1 pfet_g5v0d10v5 4 4 VBPR VBPR VDDR}
    {XMT_0 pfet_g5v0d10v5 4 4 TAIL VBPR VDDR}
    {XMT_1 pfet_g5v0d10v5 4 4 TAIL VBPR VDDR}
    {XM6_0 pfet_g5v0d10v5 4 4 N2 VBPR VDDR}
    {XMT_2 pfet_g5v0d10v5 4 4 TAIL VBPR VDDR}
    {XMT_3 pfet_g5v0d10v5 4 4 TAIL VBPR VDDR}
    {XM6_1 pfet_g5v0d10v5 4 4 N2 VBPR VDDR}
    {XMTC pfet_g5v0d10v5 0.42 12 TMR VBPR VDDR}
    {XMSI pfet_g5v0d10v5 0.42 20 A VBPR VDDR}
    {XMSP pfet_g5v0d10v5 0.42 2 SUP VBPR VDDR}
    {XMS3 pfet_g5v0d10v5 2 0.5 N2 RUN KS}
    {XMS6 pfet_g5v0d10v5 2 0.5 KS FAST_HV VDDR}
    {XMS4 pfet_g5v0d10v5 0.42 1 RUN SUP VDDR}
}
set supply_units {
    {XMH1_0 pfet_g5v0d10v5 10 0.5 VDDM PD_HV VDD}
    {XMH1_1 pfet_g5v0d10v5 10 0.5 VDDM PD_HV VDD}
    {XMH1_2 pfet_g5v0d10v5 10 0.5 VDDM PD_HV VDD}
    {XMH2_0 pfet_g5v0d10v5 10 0.5 VDDR SELB_HV VDDM}
    {XMH2_1 pfet_g5v0d10v5 10 0.5 VDDR SELB_HV VDDM}
    {XMH2_2 pfet_g5v0d10v5 10 0.5 VDDR SELB_HV VDDM}
    {XML1 pfet_g5v0d10v5 0.42 0.5 FOOT FASTB_HV VDD}
    {XML2 pfet_g5v0d10v5 0.42 0.5 FOOT TMR VDD}
}
set isolation_units {
    {XMI3 pfet_g5v0d10v5 4 0.5 VREF_INT SELB_HV ISO2}
    {XMI2 pfet_g5v0d10v5 4 0.5 ISO2 PD_HV ISO1}
    {XMI1 pfet_g5v0d10v5 4 0.5 ISO1 SUP VF}
}
set selector_groups {
    {lvp VDDL {{XMN1 pfet_01v8 1 0.35 SELB SEL VDDL}}}
    {lvn VSS {{XMN2 nfet_01v8 0.5 0.35 SELB SEL VSS}}}
    {lvp WP {{XMP1 pfet_01v8 10 0.35 VREF SEL WP} {XMP2 pfet_01v8 10 0.35 VREF_SEL SEL WP}}}
    {lvp WI {{XMP3 pfet_01v8 10 0.35 VREF_INT SELB WI} {XMP4 pfet_01v8 10 0.35 VREF_SEL SELB WI}}}
}

# Input pair, D ABBA BAAB BAAB ABBA D in one row: both sides have their
# centroid at the row's middle. A units are M1 (gate B, drain N0), B units M2
# (gate A, drain N1).
set pair_pattern DABBABAABBAABABBAD
set pair_row {}
set index 0
foreach letter [split $pair_pattern {}] {
    switch $letter {
        A {set nets {N0 B TAIL}}
        B {set nets {N1 A TAIL}}
        D {set nets {VDDR VDDR VDDR}}
    }
    lappend pair_row [concat [list XP$index pfet_g5v0d10v5 $pair_unit_w $pair_l] $nets]
    incr index
}

# Core resistors
# One array of W=1 units: a is R1A (VBG to NAX), b is R1B (VBG to NB29), p is
# R3 (B to C), d is RDB (VTAP to VSS) and t is RDT (VBG to VTAP). The long
# units stand mirrored about the array's middle, with RDT and one R1B unit in
# the two middle places, so every section has its centroid there. The short
# pieces sit at the ends inside the dummies: the trim segments RT0 to RT4
# (e to i, from A up to TA5) and R1AX (x) on the left, R1B's last piece (j) on
# the right.
set core_side dbadbdbdabpdbdbdabddbadbdbdabpdbdbdabd
set core_long [string reverse $core_side]tb$core_side
set core_sections [list \
    a [list $unit_l VBG NAX 0] \
    b [list $unit_l VBG NB29 1] \
    p [list $unit_l B C 2] \
    d [list $unit_l VTAP VSS 3] \
    t [list $divider_top_l VBG VTAP 0] \
    x [list $r1a_tail_l NAX TA5 0] \
    j [list $r1b_tail_l NB29 B 0]]
set core_pattern D
set nodes {A TA1 TA2 TA3 TA4 TA5}
foreach length $trim_l letter {e f g h i} k {0 1 2 3 4} {
    set pieces [expr {int(ceil($length / $trim_segment_max))}]
    append core_pattern [string repeat $letter $pieces]
    lappend core_sections $letter [list [expr {$length / $pieces}] [lindex $nodes $k] [lindex $nodes [expr {$k + 1}]] 0]
}
append core_pattern x${core_long}jD

# Mirror degeneration: RS3, RS4 and RS5 in segments, ABCCBA repeated
set segment_l [expr {double($degeneration_l) / $degeneration_segments}]
set degeneration_pattern D[string repeat xyzzyx [expr {$degeneration_segments / 2}]]D
set degeneration_sections [list \
    x [list $segment_l VSS S3 0] \
    y [list $segment_l VSS S4 1] \
    z [list $segment_l VSS S5 2]]

# Window divider: RDTF in the middle of RDBF, whose segments run from VTAPF
# to DFB
set side [expr {$window_segments / 2}]
set window_pattern D[string repeat d $side]t[string repeat d [expr {$window_segments - $side}]]D
set window_sections [list \
    t [list $window_top_l VBG VTAPF 0] \
    d [list [expr {$window_total_l / $window_segments}] VTAPF DFB 1]]

# Miller zero resistor, and the filter resistor with both ends at the bottom
set zero_pattern D[string repeat z $zero_segments]D
set zero_sections [list z [list [expr {double($zero_l) / $zero_segments}] N2 NZ 0]]
set filter_pattern D[string repeat f $filter_segments]D
set filter_sections [list f [list [expr {$filter_total_l / $filter_segments}] VTAP VF 0]]

# MIM column; the plates are strapped to the spine once the spine is placed.
# A bottom plate is metal3, so the lowest MIM stands midway between two pairs
# of left ports, whose metal3 crosses the left column, and the next ones stack
# above it, clear of the strap under them.
proc cap_block {row x0 y0} {
    global mims mim_at control_y control_bar_y control_pitch
    set widest 0
    foreach mim $mims {
        set widest [expr {max($widest, [lindex $mim 1])}]
    }
    set x [expr {$x0 + 0.5 + $widest / 2.0 + 0.93}]
    set y [expr {($control_y + $control_bar_y + $control_pitch) / 2.0}]
    set half [expr {[lindex $mims 0 1] / 2.0 + 0.93}]
    while {$y < $y0 + 1.0 + $half} {
        set y [expr {$y + $control_pitch}]
    }
    foreach mim $mims {
        lassign $mim name side
        set half [expr {$side / 2.0 + 0.93}]
        if {[info exists top]} {
            set y [expr {$top + 2.0 + $half}]
        }
        set mim_at($name) [list $x $y]
        if {!$::dry} {
            set cell [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w $side l $side nx 1 ny 1]
            getcell $cell child 0 0 parent ${x}um ${y}um
            identify $name
        }
        set top [expr {$y + $side / 2.0 + 1.6}]
    }
    return [list [expr {$widest + 2.86}] [expr {$top - $y0 + 3.0}]]
}

# Rows, the left column from the bottom
# RS3 to RS5 stand at the left end of the lowest row, right under M3 to M5.
# The start-up's devices and the window timer stand near the spine, at the
# right of the bias group and in a ring of their own, to keep SUP, RUN and
# TMR short. Wiring on SUP slows the start-up's sense node, and wiring on TMR
# holds the window divider's foot on for longer than the timer was sized for.
set rows [list \
    window [list [list res_array 1.0 $degeneration_pattern $degeneration_sections] [list res_array $window_w $window_pattern $window_sections] [list res_array 1.0 $zero_pattern $zero_sections]] \
    nmos [list [list mos_row [list [list hvn VSS $mirror_units] [list hvn VSS $switch_units] [list hvp VREF_INT $isolation_units] [list hvp VDD $supply_units] [list hvn VSS $sense_units]]] [list mos_row $selector_groups]] \
    pmos [list [list mos_row [list [list hvp VDDR $pair_row] [list hvp VDDR $bias_units]]]] \
    core [list [list res_array 1.0 $core_pattern $core_sections] [concat pnp_array $pnp_emitters] [list cap_block]]]
set right_rows [list \
    filter [list [list res_array $filter_w $filter_pattern $filter_sections -1] [list cap_grid $filter_cap $filter_cap_units $filter_cap_columns VREF_INT VSS]]]

# Channels right of the spine run on metal3, so that they cross the spine
# without meeting the left column's metal1 tracks.
set track_pitch 0.5
set right_pitch 0.8

proc channel_nets {channel {pass terms}} {
    upvar #0 $pass list
    set nets {}
    if {[info exists list($channel)]} {
        foreach t $list($channel) {
            if {[lsearch $nets [lindex $t 0]] < 0} {
                lappend nets [lindex $t 0]
            }
        }
    }
    return $nets
}

proc is_right {channel} {
    return [expr {[lsearch [dict keys $::right_rows] [lindex [split $channel .] 0]] >= 0}]
}

# Slots of the quiet nets: farthest from every left port's metal3 line
proc quiet_order {channel nets} {
    global quiet_nets control_names control_pitch control_y control_bar_y channel_y track_pitch
    set quiet [lmap net $nets {expr {[lsearch $quiet_nets $net] >= 0 ? $net : [continue]}}]
    if {[llength $quiet] == 0 || [is_right $channel]} {
        return $nets
    }
    set lines {}
    for {set k 0} {$k < [llength $control_names]} {incr k} {
        lappend lines [expr {$control_y + $k * $control_pitch}] [expr {$control_bar_y + $k * $control_pitch}]
    }
    set slots {}
    for {set i 0} {$i < [llength $nets]} {incr i} {
        set y [expr {$channel_y($channel) + 0.6 + $i * $track_pitch}]
        lappend slots [list $i [tcl::mathfunc::min {*}[lmap line $lines {expr {abs($y - $line)}}]]]
    }
    set best [lsort -integer [lmap slot [lrange [lsort -real -decreasing -index 1 $slots] 0 [llength $quiet]-1] {lindex $slot 0}]]
    set others [lmap net $nets {expr {[lsearch $quiet $net] < 0 ? $net : [continue]}}]
    set order {}
    for {set i 0} {$i < [llength $nets]} {incr i} {
        set k [lsearch $best $i]
        if {$k >= 0} {
            lappend order [lindex $quiet $k]
        } else {
            set others [lassign $others net]
            lappend order $net
        }
    }
    return $order
}

proc channel_height {channel} {
    set n [llength [channel_nets $channel dry_terms]]
    set pitch [expr {[is_right $channel] ? $::right_pitch : $::track_pitch}]
    return [expr {$n == 0 ? 1.0 : 1.2 + $n * $pitch}]
}

# Dry pass
set dry 1
array unset terms
foreach {row blocks} [concat $rows $right_rows] {
    build_row $row 0 0 $blocks
}

# Drawing pass
array set dry_terms [array get terms]
array unset terms
set dry 0
load ldo_ref -silent

proc stack_rows {rows x y} {
    global channel_y
    set widest 0
    foreach {row blocks} $rows {
        set channel_y($row.lo) $y
        set y [expr {$y + [channel_height $row.lo]}]
        lassign [build_row $row $x $y $blocks] width height
        set widest [expr {max($widest, $width)}]
        set y [expr {$y + $height}]
        set channel_y($row.hi) $y
        set y [expr {$y + [channel_height $row.hi]}]
        puts "row $row: lo [llength [channel_nets $row.lo dry_terms]] nets, hi [llength [channel_nets $row.hi dry_terms]] nets, [format %.2f $width] x [format %.2f $height]"
    }
    return [list $widest $y]
}

lassign [stack_rows $rows 1.0 1.0] left_width left_top
puts "left column: [format %.2f $left_width] x [format %.2f $left_top]"
set left_width [expr {$left_width + 1.0}]

# Spine
# Nets seen in more than one channel, and the ports, get a metal2 column. The
# left ports' columns come first, so that their metal3 from the left edge ends
# before any other column. The right column's nets come after the amplifier
# MIM's, and the top ports' columns come last, with a VSS shield column just
# before the quiet nets'. The top ports leave their columns on metal3 over the
# left column, each one higher than the one before, so that no two cross.
set left_ports {}
foreach name $control_names {
    lappend left_ports ${name}_HV ${name}B_HV
}
set channel_count [dict create]
set right_nets {}
foreach channel [array names dry_terms] {
    foreach net [lsort -unique [lmap t $dry_terms($channel) {lindex $t 0}]] {
        dict incr channel_count $net
        if {[is_right $channel] && [lsearch $right_nets $net] < 0} {
            lappend right_nets $net
        }
    }
}
set spine {}
foreach net $left_ports {
    if {[dict exists $channel_count $net]} {
        lappend spine $net
    }
}
dict for {net count} $channel_count {
    if {$count > 1 && [lsearch [concat $spine $top_ports $right_nets $mim_nets] $net] < 0} {
        lappend spine $net
    }
}
foreach net $mim_nets {
    if {[lsearch [concat $spine $top_ports] $net] < 0} {
        lappend spine $net
    }
}
foreach net $right_nets {
    if {[lsearch [concat $spine $top_ports] $net] < 0} {
        lappend spine $net
    }
}
foreach net $top_ports {
    if {$net eq [lindex $quiet_nets 0]} {
        lappend spine shield
    }
    if {[dict exists $channel_count $net]} {
        lappend spine $net
    }
}
set spine_pitch 0.6
set spine_left [expr {max($left_width + 2.0, $spine_x)}]
set x $spine_left
foreach net $spine {
    set column($net) $x
    set x [expr {$x + $spine_pitch}]
}
set spine_right [expr {$x - $spine_pitch + 2.0}]

# Right column
set right_left [expr {$spine_right + 2.0}]
lassign [stack_rows $right_rows $right_left 1.0] right_width right_top
puts "right column: [format %.2f $right_width] x [format %.2f $right_top]"
set right_edge [expr {$right_left + $right_width + 1.0}]

# Channels
proc column_reach {net y} {
    global reach
    if {![info exists reach($net)]} {
        set reach($net) [list $y $y]
    }
    lassign $reach($net) low high
    set reach($net) [list [expr {min($low, $y)}] [expr {max($high, $y)}]]
}

foreach channel [array names terms] {
    set right [is_right $channel]
    set layer [expr {$right ? "m3" : "m1"}]
    set via [expr {$right ? "via2" : "via1"}]
    set y [expr {$channel_y($channel) + 0.6}]
    set nets [quiet_order $channel [channel_nets $channel]]
    foreach net $nets {
        set track($net) $y
        set y [expr {$y + ($right ? $right_pitch : $track_pitch)}]
    }
    foreach t $terms($channel) {
        lassign $t net x y
        vline m2 $x $y $track($net)
        $via $x $track($net)
        lappend span($channel,$net) $x
    }
    foreach net $nets {
        set xs $span($channel,$net)
        if {[info exists column($net)]} {
            lappend xs $column($net)
            $via $column($net) $track($net)
            column_reach $net $track($net)
        }
        hline $layer $track($net) [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs] [expr {$right ? 0.3 : 0.23}]
    }
}

# MIM straps
# A top plate's strap leaves from its top edge, clear of the bottom plate's
# metal4 tab on the right.
foreach mim $mims {
    lassign $mim name side plate_top plate_bottom
    lassign $mim_at($name) x y
    set half [expr {$side / 2.0 + 0.93}]
    rect m3 $column($plate_bottom) [expr {$y - 0.4}] [expr {$x - $half + 0.5}] [expr {$y + 0.4}]
    via2 $column($plate_bottom) $y
    column_reach $plate_bottom $y
    set top_y [expr {$y + $side / 2.0 + 1.2}]
    rect m4 [expr {$x - $side / 2.0}] [expr {$y + $side / 2.0 - 0.5}] \
        [expr {$x + $side / 2.0 - 1.5}] [expr {$top_y + 0.4}]
    rect m4 $column($plate_top) [expr {$top_y - 0.4}] [expr {$x + $side / 2.0 - 1.5}] [expr {$top_y + 0.4}]
    via3 $column($plate_top) $top_y
    via2 $column($plate_top) $top_y
    column_reach $plate_top $top_y
}

set jogged [lmap net [concat shield $top_ports] {expr {[info exists column($net)] ? $net : [continue]}}]
set jogs [expr {0.6 + 1.0 * [llength $jogged]}]
set cell_top [expr {max($left_top + $jogs, $right_top) + 1.0}]

# Left ports
foreach name $control_names k {0 1 2 3 4 5 6} {
    foreach net [list ${name}_HV ${name}B_HV] y [list [expr {$control_y + $k * $control_pitch}] [expr {$control_bar_y + $k * $control_pitch}]] {
        set end [expr {[info exists column($net)] ? $column($net) : 1.0}]
        rect m3 0 [expr {$y - 0.25}] $end [expr {$y + 0.25}]
        if {[info exists column($net)]} {
            via2 $end $y
            column_reach $net $y
        }
        pin $net metal3 0 [expr {$y - 0.25}] 1.0 [expr {$y + 0.25}]
    }
}

# Top ports
# A port with no device behind it (PDB_HV) is a pin alone. The shield jog
# runs on VSS right under the first quiet net's jog, from the last control
# port's riser to the shield column.
set jog_y [expr {$left_top + 0.6}]
set pin_x [expr {$spine_left - 3.0 - 3.0 * ([llength $top_ports] - 1) - 1.0}]
foreach net $top_ports {
    set half [expr {$net eq "VDD" ? 2.0 : 0.5}]
    if {$net eq "VDD"} {
        set pin_x [expr {$pin_x + 1.0}]
    }
    if {$net eq [lindex $quiet_nets 0]} {
        hline m3 $jog_y [expr {$riser_edge + 0.6}] $column(shield) 0.6
        via2 $column(VSS) $jog_y
        via2 $column(shield) $jog_y
        column_reach VSS $jog_y
        set low [tcl::mathfunc::min {*}[lmap quiet $quiet_nets {lindex $reach($quiet) 0}]]
        set reach(shield) [list [expr {$low - 1.0}] $jog_y]
        set jog_y [expr {$jog_y + 1.0}]
    }
    if {[info exists column($net)]} {
        set x $column($net)
        rect m3 [expr {$pin_x - $half}] [expr {$jog_y - 0.3}] $x [expr {$jog_y + 0.3}]
        rect m3 [expr {$pin_x - $half}] [expr {$jog_y - 0.3}] [expr {$pin_x + $half}] $cell_top
        via2 $x $jog_y
        column_reach $net $jog_y
        set riser_edge [expr {$pin_x + $half}]
        set jog_y [expr {$jog_y + 1.0}]
    } else {
        rect m3 [expr {$pin_x - $half}] [expr {$cell_top - 1.0}] [expr {$pin_x + $half}] $cell_top
    }
    pin $net metal3 [expr {$pin_x - $half}] [expr {$cell_top - 1.0}] [expr {$pin_x + $half}] $cell_top
    set pin_x [expr {$pin_x + 3.0}]
}

# VSS at the bottom edge
set x $column(VSS)
rect m3 [expr {$x - 2.0}] 0 [expr {$x + 2.0}] 0.9
via2 $x 0.6
column_reach VSS 0.6
pin VSS metal3 [expr {$x - 2.0}] 0 [expr {$x + 2.0}] 0.9

# Spine columns
foreach net [array names reach] {
    lassign $reach($net) low high
    vline m2 $column($net) $low $high 0.3
}

puts "ldo_ref: [format %.2f $right_edge] x [format %.2f $cell_top] um, spine [llength $spine] nets"

select top cell
gds write ldo_ref
quit -noprompt
