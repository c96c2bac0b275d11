v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} 0 -300 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} 0 -280 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} 0 -240 0 0 {name=p3 lab=VBP}
C {devices/ipin.sym} 0 -220 0 0 {name=p4 lab=PD_HV}
C {devices/opin.sym} 0 -180 0 0 {name=p5 lab=RAMP}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 200 0 0 0 {name=M1
L=2
W=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 220 -30 0 1 {name=l1 lab=VDD}
C {devices/lab_pin.sym} 180 0 0 0 {name=l2 lab=VBP}
C {devices/lab_pin.sym} 220 30 0 1 {name=l3 lab=RAMP}
C {devices/lab_pin.sym} 220 0 0 1 {name=l4 lab=VDD}
T {one bias unit, about 2 uA; off in power-down with VBP at VDD} 260 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 0 0 0 {name=C1 model=cap_mim_m3_1 W=28 L=28 MF=2 spiceprefix=X}
C {devices/lab_pin.sym} 1000 -30 0 1 {name=l8 lab=RAMP}
C {devices/lab_pin.sym} 1000 30 0 1 {name=l9 lab=VSS}
T {3.2 pF: the ramp passes 1.2 V after 1.9 us at tt, 3 us at ss_cold} 1060 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 200 0 0 {name=M2 L=0.5 W=10 nf=2 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 220 170 0 1 {name=l10 lab=RAMP}
C {devices/lab_pin.sym} 180 200 0 0 {name=l11 lab=PD_HV}
C {devices/lab_pin.sym} 220 230 0 1 {name=l12 lab=VSS}
C {devices/lab_pin.sym} 220 200 0 1 {name=l13 lab=VSS}
T {resets the ramp, empties C1 within a 100 ns PD pulse} 260 140 0 0 0.2 0.2 {}
T {Soft-start ramp for the error amplifier's second reference input. It rises past VREF
towards VDD, so the ramp leads only until it meets VREF.} 0 -480 0 0 0.3 0.3 {}
