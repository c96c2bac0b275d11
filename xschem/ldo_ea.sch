v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} 0 -300 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} 0 -280 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} 0 -240 0 0 {name=p3 lab=VBP}
C {devices/ipin.sym} 0 -220 0 0 {name=p4 lab=VREF}
C {devices/ipin.sym} 0 -210 0 0 {name=p7 lab=RAMP}
C {devices/ipin.sym} 0 -200 0 0 {name=p5 lab=FB}
C {devices/opin.sym} 0 -160 0 0 {name=p6 lab=EA_OUT}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 300 -200 0 0 {name=MT
L=2
W=24
nf=6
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
C {devices/lab_pin.sym} 320 -170 0 1 {name=l3 lab=TAIL}
C {devices/lab_pin.sym} 320 -200 0 1 {name=l4 lab=VDD}
T {tail, 6 bias units for 12 uA} 420 -215 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 200 -50 0 0 {name=M1
L=4
W=60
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
C {devices/lab_pin.sym} 220 -80 0 1 {name=l5 lab=TAIL}
C {devices/lab_pin.sym} 180 -50 0 0 {name=l6 lab=VREF}
C {devices/lab_pin.sym} 220 -20 0 1 {name=l7 lab=MIRROR}
C {devices/lab_pin.sym} 220 -50 0 1 {name=l8 lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 440 -50 0 0 {name=M2
L=4
W=60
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
C {devices/lab_pin.sym} 460 -80 0 1 {name=l9 lab=TAIL}
C {devices/lab_pin.sym} 420 -50 0 0 {name=l10 lab=FB}
C {devices/lab_pin.sym} 460 -20 0 1 {name=l11 lab=EA_OUT}
C {devices/lab_pin.sym} 460 -50 0 1 {name=l12 lab=VDD}
T {input pair in a well tied to VDD, so that the VREF device
draws no gate charge while TAIL moves at wake.
240 um2 each for offset, gm/Id near 12.
FB drives the output side, so EA_OUT falls as FB rises.
Four 15 um units per side for the common centroid} 560 -90 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 100 0 0 {name=M3
L=14
W=15
nf=2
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
C {devices/lab_pin.sym} 220 70 0 1 {name=l13 lab=MIRROR}
C {devices/lab_pin.sym} 180 100 0 0 {name=l14 lab=MIRROR}
C {devices/lab_pin.sym} 220 130 0 1 {name=l15 lab=VSS}
C {devices/lab_pin.sym} 220 100 0 1 {name=l16 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 440 100 0 0 {name=M4
L=14
W=15
nf=2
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
C {devices/lab_pin.sym} 460 70 0 1 {name=l17 lab=EA_OUT}
C {devices/lab_pin.sym} 420 100 0 0 {name=l18 lab=MIRROR}
C {devices/lab_pin.sym} 460 130 0 1 {name=l19 lab=VSS}
C {devices/lab_pin.sym} 460 100 0 1 {name=l20 lab=VSS}
T {mirror load, 210 um2 at long L so its gm/Id
stays near 5 and its offset share stays small.
Longer L moves the mirror pole below 6 MHz
and costs phase at no load.
Two 7.5 um fingers each, interdigitated} 560 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 100 0 0 {name=CC model=cap_mim_m3_1 W=26 L=26 MF=2 spiceprefix=X}
C {devices/lab_pin.sym} 1000 70 0 1 {name=l21 lab=EA_OUT}
C {devices/lab_pin.sym} 1000 130 0 1 {name=l22 lab=VSS}
T {compensation, 3 pF for a 2.6 MHz crossover
and 4 V/us slew from the tail: 2.7 pF of MIM, and the
drawn cell adds about 0.2 pF of wiring and junctions} 1080 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 200 -350 0 0 {name=MR
L=1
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
C {devices/lab_pin.sym} 220 -380 0 1 {name=l23 lab=TAIL}
C {devices/lab_pin.sym} 180 -350 0 0 {name=l24 lab=RAMP}
C {devices/lab_pin.sym} 220 -320 0 1 {name=l25 lab=MIRROR}
C {devices/lab_pin.sym} 220 -350 0 1 {name=l26 lab=VDD}
T {soft-start input beside M1: the lower of VREF and RAMP leads.
Small, so that it is off once RAMP is a few tens of mV above VREF
and adds little capacitance to MIRROR and TAIL} 320 -380 0 0 0.2 0.2 {}
