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
p-well tied to OUT. Vgs at 8 mA is 1.02 V at ss_cold,
which leaves GATE room under the pull-up} 420 -115 0 0 0.2 0.2 {}
C {devices/capa.sym} 300 100 0 0 {name=CPW
m=1
value=1.21p
}
C {devices/lab_pin.sym} 300 130 0 0 {name=l5 lab=OUT}
C {devices/lab_pin.sym} 300 70 0 0 {name=l6 lab=VDD}
T {p-well to deep n-well junction, p-well 64 x 46 um
(two rows of 50 fingers with a body tap between):
2944 um2 and 220 um of edge at the kit's zero-bias
0.382 fF/um2 and 0.374 fF/um} 420 85 0 0 0.2 0.2 {}
C {devices/capa.sym} 300 250 0 0 {name=CDN
m=1
value=0.48p
}
C {devices/lab_pin.sym} 300 280 0 0 {name=l7 lab=VSS}
C {devices/lab_pin.sym} 300 220 0 0 {name=l8 lab=VDD}
T {deep n-well to substrate junction, 70 x 52 um:
3640 um2 and 244 um of edge at 0.077 fF/um2 and 0.817 fF/um} 420 235 0 0 0.2 0.2 {}
T {Both junctions stay reverse biased, so they are entered as their zero-bias
capacitance. The kit's pw2dn and ps2dn diode models carry a series resistance of
900e-12 per unit area, which at these areas stops ngspice's operating point
(2944 um2 hangs, 300 um2 already gives 16 uA of false current).} 240 330 0 0 0.2 0.2 {}
