# ldo_clamp: power-down clamps on GATE and EA_OUT and the OUT discharge

# Lengths are in um, with the origin at the lower-left corner of the outline,
# which is the thick-oxide rim 0.185 outside the substrate ring. The clamps
# sit in the left column, M3 under M1 and M2, and R1 stands in the right
# column with DIS at its bottom head.

proc rect {layer x0 y0 x1 y1} {
    box values ${x0}um ${y0}um ${x1}um ${y1}um
    paint $layer
}

proc pad {layer x y half} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# via1 cuts over a region, with metal1 and metal2 around them
proc via1 {x0 y0 x1 y1} {
    foreach layer {m1 m2} {
        rect $layer [expr {$x0 - 0.06}] [expr {$y0 - 0.06}] [expr {$x1 + 0.06}] [expr {$y1 + 0.06}]
    }
    rect via1 $x0 $y0 $x1 $y1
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
proc ring {x0 y0 x1 y1} {
    set x2 [expr {$x0 + 0.5}]
    set y2 [expr {$y0 + 0.5}]
    set x3 [expr {$x1 - 0.5}]
    set y3 [expr {$y1 - 0.5}]
    foreach layer {mvpsd li m1} {
        rect $layer $x0 $y0 $x1 $y2
        rect $layer $x0 $y3 $x1 $y1
        rect $layer $x0 $y0 $x2 $y1
        rect $layer $x3 $y0 $x1 $y1
    }
    foreach layer {mvpsc mcon} {
        rect $layer [expr {$x0 + 0.6}] [expr {$y0 + 0.165}] [expr {$x1 - 0.6}] [expr {$y0 + 0.335}]
        rect $layer [expr {$x0 + 0.6}] [expr {$y1 - 0.335}] [expr {$x1 - 0.6}] [expr {$y1 - 0.165}]
        rect $layer [expr {$x0 + 0.165}] [expr {$y0 + 0.6}] [expr {$x0 + 0.335}] [expr {$y1 - 0.6}]
        rect $layer [expr {$x1 - 0.335}] [expr {$y0 + 0.6}] [expr {$x1 - 0.165}] [expr {$y1 - 0.6}]
    }
}

load ldo_clamp -silent

# Floor plan
set width 9.95
set height 16.15
set rim 0.185
set band 2.2
set column 2.575
set m3_y 5.185
set pair_y 13.185
set r1_x 6.665
set r1_y 8.785

# Devices
# Each clamp gate is contacted only on the side that faces the PD_HV spine,
# so the source strips can run straight out to VSS. With one contact row the
# generator moves the diffusion 0.155 away from it, which the placement undoes.
set shift 0.155
place xm3 sky130_fd_pr__nfet_g5v0d10v5 $column [expr {$m3_y + $shift}] \
    {w 5 l 0.5 nf 2 m 1 guard 0 topc 1 botc 0}
place xm1 sky130_fd_pr__nfet_g5v0d10v5 [expr {$column - 0.75}] [expr {$pair_y + 0.21 - $shift}] \
    {w 0.42 l 0.5 nf 1 m 1 guard 0 topc 0 botc 1}
place xm2 sky130_fd_pr__nfet_g5v0d10v5 [expr {$column + 0.75}] [expr {$pair_y + 0.5 - $shift}] \
    {w 1 l 0.5 nf 1 m 1 guard 0 topc 0 botc 1}
place xr1 sky130_fd_pr__res_high_po_0p69 $r1_x $r1_y \
    {w 4 l 8 wmax 0 nx 1 guard 0}

# Guard ring and VSS band
ring $rim $rim [expr {$width - $rim}] [expr {$height - $rim}]
rect m1 $rim $rim [expr {$width - $rim}] $band
via1 0.5 0.5 [expr {$width - 0.5}] [expr {$band - 0.3}]
rect m2 0 0 $width $band

# M3 sources down into the band
foreach side {-1 1} {
    set x [expr {$column + $side * 0.79}]
    rect m1 [expr {$x - 0.2}] [expr {$band - 0.1}] [expr {$x + 0.2}] [expr {$m3_y - 2.4}]
}

# DIS from the M3 drain to the bottom head of R1
set dis_bottom [expr {$r1_y - 5.85}]
set dis_top [expr {$r1_y - 4.15}]
via1 [expr {$column - 0.13}] [expr {$dis_bottom + 0.15}] [expr {$column + 0.13}] [expr {$m3_y + 2.2}]
rect m2 [expr {$column - 0.25}] $dis_bottom [expr {$r1_x + 1.98}] $dis_top
via1 [expr {$r1_x - 1.7}] [expr {$dis_bottom + 0.15}] [expr {$r1_x + 1.7}] [expr {$dis_top - 0.15}]

# PD_HV spine from the M3 gate pads up to the M1 and M2 gate pads
set spine_top [expr {$pair_y - 0.16}]
rect m1 [expr {$column - 0.625}] [expr {$m3_y + 2.66}] [expr {$column + 0.625}] [expr {$m3_y + 2.89}]
rect m1 [expr {$column - 0.2}] [expr {$m3_y + 2.66}] [expr {$column + 0.2}] $spine_top
rect m1 [expr {$column - 0.98}] [expr {$pair_y - 0.39}] [expr {$column + 0.98}] $spine_top
set pd_y 10.185
via1 [expr {$column - 0.13}] [expr {$pd_y - 0.13}] [expr {$column + 0.13}] [expr {$pd_y + 0.13}]
rect m2 0 [expr {$pd_y - 0.2}] [expr {$column + 0.19}] [expr {$pd_y + 0.2}]

# M1 and M2 sources up to the ring
foreach {x bottom} [list [expr {$column - 0.355}] [expr {$pair_y + 0.3}] \
                        [expr {$column + 0.355}] [expr {$pair_y + 0.9}]] {
    rect m1 [expr {$x - 0.15}] $bottom [expr {$x + 0.15}] [expr {$height - $rim - 0.1}]
}

# Clamp drains straight up to the top edge on narrow metal2
set gate_x [expr {$column - 1.145}]
set ea_x [expr {$column + 1.145}]
via1 [expr {$gate_x - 0.13}] [expr {$pair_y + 0.08}] [expr {$gate_x + 0.13}] [expr {$pair_y + 0.34}]
via1 [expr {$ea_x - 0.13}] [expr {$pair_y + 0.37}] [expr {$ea_x + 0.13}] [expr {$pair_y + 0.63}]
rect m2 [expr {$gate_x - 0.15}] $pair_y [expr {$gate_x + 0.15}] $height
rect m2 [expr {$ea_x - 0.15}] [expr {$pair_y + 0.3}] [expr {$ea_x + 0.15}] $height

# OUT from the top head of R1
set out_bottom [expr {$r1_y + 4.15}]
via1 [expr {$r1_x - 1.7}] [expr {$out_bottom + 0.15}] [expr {$r1_x + 1.7}] [expr {$r1_y + 5.7}]
rect m2 [expr {$r1_x - 1.98}] $out_bottom [expr {$r1_x + 1.98}] $height

# Ports
pin VSS metal2 0 0 $width $band
pin OUT metal2 [expr {$r1_x - 1.98}] [expr {$height - 0.5}] [expr {$r1_x + 1.98}] $height
pin GATE metal2 [expr {$gate_x - 0.15}] [expr {$height - 0.5}] [expr {$gate_x + 0.15}] $height
pin EA_OUT metal2 [expr {$ea_x - 0.15}] [expr {$height - 0.5}] [expr {$ea_x + 0.15}] $height
pin PD_HV metal2 0 [expr {$pd_y - 0.2}] 0.5 [expr {$pd_y + 0.2}]

gds write ldo_clamp
quit -noprompt
