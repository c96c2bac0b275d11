v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} 0 -400 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} 0 -380 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} 0 -360 0 0 {name=p3 lab=PD_HV}
C {devices/ipin.sym} 0 -340 0 0 {name=p4 lab=PDB_HV}
C {devices/opin.sym} 0 -320 0 0 {name=p5 lab=VBP}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 200 0 0 0 {name=M1 L=2 W=4 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 220 30 0 1 {name=l1 lab=VBP}
C {devices/lab_pin.sym} 180 0 0 0 {name=l2 lab=VBP}
C {devices/lab_pin.sym} 220 -30 0 1 {name=l3 lab=VDD}
C {devices/lab_pin.sym} 220 0 0 1 {name=l4 lab=VDD}
T {bias unit finger, diode for VBP} 260 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 600 0 0 0 {name=M2 L=2 W=4 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 620 30 0 1 {name=l5 lab=NB}
C {devices/lab_pin.sym} 580 0 0 0 {name=l6 lab=VBP}
C {devices/lab_pin.sym} 620 -30 0 1 {name=l7 lab=VDD}
C {devices/lab_pin.sym} 620 0 0 1 {name=l8 lab=VDD}
T {bias unit finger, mirror into M3} 660 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1000 0 0 0 {name=M3 L=4 W=4 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1020 -30 0 1 {name=l9 lab=NB}
C {devices/lab_pin.sym} 980 0 0 0 {name=l10 lab=NB}
C {devices/lab_pin.sym} 1020 30 0 1 {name=l11 lab=VSS}
C {devices/lab_pin.sym} 1020 0 0 1 {name=l12 lab=VSS}
T {W/L 1 keeps it near strong inversion, large for matching} 1060 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1400 0 0 0 {name=M4 L=4 W=32 nf=8 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1420 -30 0 1 {name=l13 lab=VBP}
C {devices/lab_pin.sym} 1380 0 0 0 {name=l14 lab=NB}
C {devices/lab_pin.sym} 1420 30 0 1 {name=l15 lab=NR}
C {devices/lab_pin.sym} 1420 0 0 1 {name=l16 lab=VSS}
T {8 copies of M3, K=8 lowers mirror error gain} 1460 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} -1000 200 0 0 {name=R1 W=1 L=29.65 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} -1000 170 0 0 {name=lr0a lab=NR}
C {devices/lab_pin.sym} -1000 230 0 0 {name=lr0b lab=NR1}
C {devices/lab_pin.sym} -1020 200 0 0 {name=lr0c lab=VSS}
C {sky130_fd_pr/res_high_po.sym} -760 200 0 0 {name=R2 W=1 L=29.65 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} -760 170 0 0 {name=lr1a lab=NR1}
C {devices/lab_pin.sym} -760 230 0 0 {name=lr1b lab=NR2}
C {devices/lab_pin.sym} -780 200 0 0 {name=lr1c lab=VSS}
C {sky130_fd_pr/res_high_po.sym} -520 200 0 0 {name=R3 W=1 L=29.65 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} -520 170 0 0 {name=lr2a lab=NR2}
C {devices/lab_pin.sym} -520 230 0 0 {name=lr2b lab=NR3}
C {devices/lab_pin.sym} -540 200 0 0 {name=lr2c lab=VSS}
C {sky130_fd_pr/res_high_po.sym} -280 200 0 0 {name=R4 W=1 L=29.65 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} -280 170 0 0 {name=lr3a lab=NR3}
C {devices/lab_pin.sym} -280 230 0 0 {name=lr3b lab=NR4}
C {devices/lab_pin.sym} -300 200 0 0 {name=lr3c lab=VSS}
C {sky130_fd_pr/res_high_po.sym} -40 200 0 0 {name=R5 W=1 L=29.65 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} -40 170 0 0 {name=lr4a lab=NR4}
C {devices/lab_pin.sym} -40 230 0 0 {name=lr4b lab=NR5}
C {devices/lab_pin.sym} -60 200 0 0 {name=lr4c lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 200 200 0 0 {name=R6 W=1 L=29.65 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 200 170 0 0 {name=lr5a lab=NR5}
C {devices/lab_pin.sym} 200 230 0 0 {name=lr5b lab=VSS}
C {devices/lab_pin.sym} 180 200 0 0 {name=lr5c lab=VSS}
T {R1 to R6 in series set 2 uA, current goes as 1/R^2.
Six segments as drawn, each head counts} 260 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 600 200 0 0 {name=M5 L=0.5 W=1 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 620 230 0 1 {name=l20 lab=VBP}
C {devices/lab_pin.sym} 580 200 0 0 {name=l21 lab=PDB_HV}
C {devices/lab_pin.sym} 620 170 0 1 {name=l22 lab=VDD}
C {devices/lab_pin.sym} 620 200 0 1 {name=l23 lab=VDD}
T {VBP to VDD in power-down} 660 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1000 200 0 0 {name=M6 L=0.5 W=1 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1020 170 0 1 {name=l24 lab=NB}
C {devices/lab_pin.sym} 980 200 0 0 {name=l25 lab=PD_HV}
C {devices/lab_pin.sym} 1020 230 0 1 {name=l26 lab=VSS}
C {devices/lab_pin.sym} 1020 200 0 1 {name=l27 lab=VSS}
T {NB to VSS in power-down} 1060 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1400 200 0 0 {name=M7 L=0.5 W=1 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1420 170 0 1 {name=l28 lab=SW}
C {devices/lab_pin.sym} 1380 200 0 0 {name=l29 lab=PDB_HV}
C {devices/lab_pin.sym} 1420 230 0 1 {name=l30 lab=NB}
C {devices/lab_pin.sym} 1420 200 0 1 {name=l31 lab=VSS}
T {start-up series switch, open in power-down} 1460 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 200 400 0 0 {name=M8 L=4 W=1 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 220 370 0 1 {name=l32 lab=VDD}
C {devices/lab_pin.sym} 180 400 0 0 {name=l33 lab=DETB}
C {devices/lab_pin.sym} 220 430 0 1 {name=l34 lab=SW}
C {devices/lab_pin.sym} 220 400 0 1 {name=l35 lab=VDD}
T {start-up injector into NB, long so the kick stays near 20 uA} 260 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 600 400 0 0 {name=M9 L=2 W=12 nf=3 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 620 370 0 1 {name=l36 lab=VDD}
C {devices/lab_pin.sym} 580 400 0 0 {name=l37 lab=VBP}
C {devices/lab_pin.sym} 620 430 0 1 {name=l38 lab=DETB}
C {devices/lab_pin.sym} 620 400 0 1 {name=l39 lab=VDD}
T {detect, three bias units against the 2 uA sink below,
so DETB rises once the reference carries half its current at ss} 660 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1000 400 0 0 {name=M10 L=20 W=0.42 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1020 370 0 1 {name=l40 lab=DETB}
C {devices/lab_pin.sym} 980 400 0 0 {name=l41 lab=VDD}
C {devices/lab_pin.sym} 1020 430 0 1 {name=l42 lab=D1}
C {devices/lab_pin.sym} 1020 400 0 1 {name=l43 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1000 600 0 0 {name=M11 L=20 W=0.42 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1020 570 0 1 {name=l44 lab=D1}
C {devices/lab_pin.sym} 980 600 0 0 {name=l45 lab=VDD}
C {devices/lab_pin.sym} 1020 630 0 1 {name=l46 lab=D2}
C {devices/lab_pin.sym} 1020 600 0 1 {name=l47 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1000 800 0 0 {name=M12 L=20 W=0.42 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1020 770 0 1 {name=l48 lab=D2}
C {devices/lab_pin.sym} 980 800 0 0 {name=l49 lab=VDD}
C {devices/lab_pin.sym} 1020 830 0 1 {name=l50 lab=VSS}
C {devices/lab_pin.sym} 1020 800 0 1 {name=l51 lab=VSS}
T {always-on sink, three long devices in series for about 2 uA.
It holds DETB low whenever the reference is off, so the injector
restarts a reference that collapsed while running} 1060 340 0 0 0.2 0.2 {}
T {Beta-multiplier bias reference with start-up and power-down} 0 -480 0 0 0.3 0.3 {}
