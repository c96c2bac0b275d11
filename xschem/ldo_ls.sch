v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} 0 -400 0 0 {name=p1 lab=VDDL}
C {devices/iopin.sym} 0 -380 0 0 {name=p2 lab=VDD}
C {devices/iopin.sym} 0 -360 0 0 {name=p3 lab=VSS}
C {devices/ipin.sym} 0 -340 0 0 {name=p4 lab=PD}
C {devices/opin.sym} 0 -320 0 0 {name=p5 lab=PD_HV}
C {devices/opin.sym} 0 -300 0 0 {name=p6 lab=PDB_HV}
C {sky130_fd_pr/pfet_01v8.sym} 200 0 0 0 {name=M1 L=0.35 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 30 0 1 {name=l1 lab=PDN}
C {devices/lab_pin.sym} 180 0 0 0 {name=l2 lab=PD}
C {devices/lab_pin.sym} 220 -30 0 1 {name=l3 lab=VDDL}
C {devices/lab_pin.sym} 220 0 0 1 {name=l4 lab=VDDL}
T {input inverter, drives M4 only, long to cut leakage from VDDL} 260 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=M2 L=0.35 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -30 0 1 {name=l5 lab=PDN}
C {devices/lab_pin.sym} 580 0 0 0 {name=l6 lab=PD}
C {devices/lab_pin.sym} 620 30 0 1 {name=l7 lab=VSS}
C {devices/lab_pin.sym} 620 0 0 1 {name=l8 lab=VSS}
T {input inverter, long to cut leakage from VDDL} 660 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1000 0 0 0 {name=M3 L=0.5 W=4 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1020 -30 0 1 {name=l9 lab=A}
C {devices/lab_pin.sym} 980 0 0 0 {name=l10 lab=PD}
C {devices/lab_pin.sym} 1020 30 0 1 {name=l11 lab=VSS}
C {devices/lab_pin.sym} 1020 0 0 1 {name=l12 lab=VSS}
T {pull-down, beats M5 at VDDL 1.62 V ss cold} 1060 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1400 0 0 0 {name=M4 L=0.5 W=4 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1420 -30 0 1 {name=l13 lab=B}
C {devices/lab_pin.sym} 1380 0 0 0 {name=l14 lab=PDN}
C {devices/lab_pin.sym} 1420 30 0 1 {name=l15 lab=VSS}
C {devices/lab_pin.sym} 1420 0 0 1 {name=l16 lab=VSS}
T {pull-down, beats M6 at VDDL 1.62 V ss cold} 1460 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 200 200 0 0 {name=M5 L=1 W=0.42 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 220 230 0 1 {name=l17 lab=A}
C {devices/lab_pin.sym} 180 200 0 0 {name=l18 lab=B}
C {devices/lab_pin.sym} 220 170 0 1 {name=l19 lab=VDD}
C {devices/lab_pin.sym} 220 200 0 1 {name=l20 lab=VDD}
T {cross-coupled pair, weak} 260 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 600 200 0 0 {name=M6 L=1 W=0.42 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 620 230 0 1 {name=l21 lab=B}
C {devices/lab_pin.sym} 580 200 0 0 {name=l22 lab=A}
C {devices/lab_pin.sym} 620 170 0 1 {name=l23 lab=VDD}
C {devices/lab_pin.sym} 620 200 0 1 {name=l24 lab=VDD}
T {cross-coupled pair, weak} 660 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1000 200 0 0 {name=M7 L=20 W=0.42 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1020 230 0 1 {name=l25 lab=X}
C {devices/lab_pin.sym} 980 200 0 0 {name=l26 lab=X}
C {devices/lab_pin.sym} 1020 170 0 1 {name=l27 lab=VDD}
C {devices/lab_pin.sym} 1020 200 0 1 {name=l28 lab=VDD}
T {diode, drops VSG of M8 below threshold while VDDL is up} 1060 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1400 200 0 0 {name=M8 L=20 W=0.42 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1420 230 0 1 {name=l29 lab=B}
C {devices/lab_pin.sym} 1380 200 0 0 {name=l30 lab=VDDL}
C {devices/lab_pin.sym} 1420 170 0 1 {name=l31 lab=X}
C {devices/lab_pin.sym} 1420 200 0 1 {name=l32 lab=VDD}
T {weak pull-up of B, on only when VDDL is absent} 1460 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 400 0 0 {name=M13 L=1 W=0.42 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 220 370 0 1 {name=l33 lab=A}
C {devices/lab_pin.sym} 180 400 0 0 {name=l34 lab=B}
C {devices/lab_pin.sym} 220 430 0 1 {name=l35 lab=VSS}
C {devices/lab_pin.sym} 220 400 0 1 {name=l36 lab=VSS}
T {keeper, pulls A low once B is high so M6 restores B to VDD} 260 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 600 400 0 0 {name=M9 L=0.5 W=1 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 620 430 0 1 {name=l37 lab=PDB_HV}
C {devices/lab_pin.sym} 580 400 0 0 {name=l38 lab=B}
C {devices/lab_pin.sym} 620 370 0 1 {name=l39 lab=VDD}
C {devices/lab_pin.sym} 620 400 0 1 {name=l40 lab=VDD}
T {buffer, 50 fF plus M11/M12} 660 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1000 400 0 0 {name=M10 L=0.5 W=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1020 370 0 1 {name=l41 lab=PDB_HV}
C {devices/lab_pin.sym} 980 400 0 0 {name=l42 lab=B}
C {devices/lab_pin.sym} 1020 430 0 1 {name=l43 lab=VSS}
C {devices/lab_pin.sym} 1020 400 0 1 {name=l44 lab=VSS}
T {buffer} 1060 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1400 400 0 0 {name=M11 L=0.5 W=3 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1420 430 0 1 {name=l45 lab=PD_HV}
C {devices/lab_pin.sym} 1380 400 0 0 {name=l46 lab=PDB_HV}
C {devices/lab_pin.sym} 1420 370 0 1 {name=l47 lab=VDD}
C {devices/lab_pin.sym} 1420 400 0 1 {name=l48 lab=VDD}
T {output driver, 150 fF} 1460 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 600 0 0 {name=M12 L=0.5 W=1.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 220 570 0 1 {name=l49 lab=PD_HV}
C {devices/lab_pin.sym} 180 600 0 0 {name=l50 lab=PDB_HV}
C {devices/lab_pin.sym} 220 630 0 1 {name=l51 lab=VSS}
C {devices/lab_pin.sym} 220 600 0 1 {name=l52 lab=VSS}
T {output driver} 260 540 0 0 0.2 0.2 {}
T {Power-down level shifter, VDDL to VDD, power-down when VDDL is absent} 0 -480 0 0 0.3 0.3 {}
