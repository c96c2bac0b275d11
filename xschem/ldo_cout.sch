v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} 0 -300 0 0 {name=p1 lab=OUT}
C {devices/iopin.sym} 0 -280 0 0 {name=p2 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 -100 0 0 {name=C1 model=cap_mim_m3_1 W=25 L=25 MF=4 spiceprefix=X}
C {devices/lab_pin.sym} 300 -130 0 1 {name=l1 lab=OUT}
C {devices/lab_pin.sym} 300 -70 0 1 {name=l2 lab=VSS}
T {output capacitor, four 25 x 25 um units for 5 pF; layout/ldo_cout.tcl draws the same count} 380 -110 0 0 0.2 0.2 {}
