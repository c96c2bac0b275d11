v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} 0 -300 0 0 {name=p1 lab=OUT}
C {devices/opin.sym} 0 -280 0 0 {name=p2 lab=PGTAP}
C {devices/opin.sym} 0 -260 0 0 {name=p3 lab=FB}
C {devices/iopin.sym} 0 -240 0 0 {name=p4 lab=VSS}
T {every unit is res_high_po 5.73 x 3.13 um, about 250 ohm.
95 equal units in one string keep FB = 0.8 OUT and
PGTAP = 0.8421 OUT matched, and 23.8 kohm sets the
62 uA minimum load} 300 -330 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 300 -150 0 0 {name=RT[15:1]
W=5.73
L=3.13
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 300 -180 0 1 {name=l1 lab=OUT,T[14:1]}
C {devices/lab_pin.sym} 300 -120 0 1 {name=l2 lab=T[14:1],PGTAP}
C {devices/lab_pin.sym} 280 -150 0 0 {name=l3 lab=VSS}
T {OUT to PGTAP, 15 units} 420 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 300 0 0 0 {name=RM[4:1]
W=5.73
L=3.13
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 300 -30 0 1 {name=l4 lab=PGTAP,M[3:1]}
C {devices/lab_pin.sym} 300 30 0 1 {name=l5 lab=M[3:1],FB}
C {devices/lab_pin.sym} 280 0 0 0 {name=l6 lab=VSS}
T {PGTAP to FB, 4 units} 420 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 300 150 0 0 {name=RB[76:1]
W=5.73
L=3.13
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 300 120 0 1 {name=l7 lab=FB,B[75:1]}
C {devices/lab_pin.sym} 300 180 0 1 {name=l8 lab=B[75:1],VSS}
C {devices/lab_pin.sym} 280 150 0 0 {name=l9 lab=VSS}
T {FB to VSS, 76 units} 420 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 0 0 0 {name=CF model=cap_mim_m3_1 W=35 L=35 MF=4 spiceprefix=X}
C {devices/lab_pin.sym} 700 -30 0 1 {name=l10 lab=OUT}
C {devices/lab_pin.sym} 700 30 0 1 {name=l11 lab=FB}
T {feed-forward, 10 pF puts its zero with the
4.75 kohm upper leg near 3.4 MHz, at crossover} 760 -10 0 0 0.2 0.2 {}
