v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} 0 -300 0 0 {name=p1 lab=VDD}
C {devices/ipin.sym} 0 -280 0 0 {name=p2 lab=GATE}
C {devices/iopin.sym} 0 -260 0 0 {name=p3 lab=OUT}
C {devices/iopin.sym} 0 -240 0 0 {name=p4 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 300 -100 0 0 {name=MP
L=0.5
W=2000
nf=100
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 320 -130 0 1 {name=l1 lab=VDD}
C {devices/lab_pin.sym} 280 -100 0 0 {name=l2 lab=GATE}
C {devices/lab_pin.sym} 320 -70 0 1 {name=l3 lab=OUT}
C {devices/lab_pin.sym} 320 -100 0 1 {name=l4 lab=OUT}
T {pass device, 100 fingers of 20 um in an isolated
p-well tied to OUT. W 2 mm holds Vgs at 8 mA near 1.02 V
at ss_cold, which leaves GATE room under the pull-up.
L 0.5 um is the 5 V device's shortest.} 420 -115 0 0 0.2 0.2 {}
