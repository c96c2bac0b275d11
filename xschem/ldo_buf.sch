v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} 0 -300 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} 0 -280 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} 0 -240 0 0 {name=p3 lab=VBP}
C {devices/ipin.sym} 0 -220 0 0 {name=p4 lab=EA_OUT}
C {devices/opin.sym} 0 -180 0 0 {name=p5 lab=GATE}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 300 -200 0 0 {name=MU
L=2
W=60
nf=15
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
C {devices/lab_pin.sym} 320 -230 0 1 {name=l1 lab=VDD}
C {devices/lab_pin.sym} 280 -200 0 0 {name=l2 lab=VBP}
C {devices/lab_pin.sym} 320 -170 0 1 {name=l3 lab=GATE}
C {devices/lab_pin.sym} 320 -200 0 1 {name=l4 lab=VDD}
T {pull-up, 15 bias units for 30 uA.
It sets how fast GATE recovers when a load step
drags it down through the pass device Cgs} 420 -215 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 300 -50 0 0 {name=MF
L=0.5
W=80
nf=4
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
C {devices/lab_pin.sym} 320 -80 0 1 {name=l5 lab=GATE}
C {devices/lab_pin.sym} 280 -50 0 0 {name=l6 lab=EA_OUT}
C {devices/lab_pin.sym} 320 -20 0 1 {name=l7 lab=VSS}
C {devices/lab_pin.sym} 320 -50 0 1 {name=l8 lab=GATE}
T {follower in its own well tied to GATE, wide at
minimum L for gm/Id near 16 and a GATE pole
far above crossover} 420 -65 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 150 0 0 {name=CB model=cap_mim_m3_1 W=22 L=22 MF=4 spiceprefix=X}
C {devices/lab_pin.sym} 300 120 0 1 {name=l9 lab=VBP}
C {devices/lab_pin.sym} 300 180 0 1 {name=l10 lab=VDD}
T {VBP bypass to VDD, about 4 pF, so that the pull-up and the
EA tail keep their Vsg when VDD moves at 1 MHz (+5 dB of PSRR)} 420 135 0 0 0.2 0.2 {}
