v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} 0 -300 0 0 {name=p1 lab=VSS}
C {devices/ipin.sym} 0 -260 0 0 {name=p2 lab=VREF}
C {devices/ipin.sym} 0 -240 0 0 {name=p3 lab=PD_HV}
C {devices/ipin.sym} 0 -220 0 0 {name=p4 lab=PDB_HV}
C {devices/opin.sym} 0 -180 0 0 {name=p5 lab=VREF_SS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 0 0 0 {name=M1 L=0.5 W=2 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 220 -30 0 1 {name=l1 lab=VREF}
C {devices/lab_pin.sym} 180 0 0 0 {name=l2 lab=PDB_HV}
C {devices/lab_pin.sym} 220 30 0 1 {name=l3 lab=RIN}
C {devices/lab_pin.sym} 220 0 0 1 {name=l4 lab=VSS}
T {opens in power-down so that the reference source is not loaded} 260 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 600 0 0 0 {name=R1 W=1 L=156 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 600 -30 0 0 {name=l5 lab=RIN}
C {devices/lab_pin.sym} 600 30 0 0 {name=l6 lab=VREF_SS}
C {devices/lab_pin.sym} 580 0 0 0 {name=l7 lab=VSS}
T {50 kohm, with C1 a 1 us ramp: OUT settles in about 4 us} 660 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 0 0 0 {name=C1 model=cap_mim_m3_1 W=25 L=25 MF=16 spiceprefix=X}
C {devices/lab_pin.sym} 1000 -30 0 1 {name=l8 lab=VREF_SS}
C {devices/lab_pin.sym} 1000 30 0 1 {name=l9 lab=VSS}
T {20 pF, so that kT/C is 14 uV at the EA input} 1060 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 200 0 0 {name=M2 L=0.5 W=10 nf=2 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 220 170 0 1 {name=l10 lab=VREF_SS}
C {devices/lab_pin.sym} 180 200 0 0 {name=l11 lab=PD_HV}
C {devices/lab_pin.sym} 220 230 0 1 {name=l12 lab=VSS}
C {devices/lab_pin.sym} 220 200 0 1 {name=l13 lab=VSS}
T {resets the ramp, empties C1 within a 100 ns PD pulse} 260 140 0 0 0.2 0.2 {}
T {Soft start of the error amplifier's reference} 0 -480 0 0 0.3 0.3 {}
