v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} 0 -400 0 0 {name=p1 lab=PD_HV}
C {devices/iopin.sym} 0 -380 0 0 {name=p2 lab=GATE}
C {devices/iopin.sym} 0 -360 0 0 {name=p3 lab=EA_OUT}
C {devices/iopin.sym} 0 -340 0 0 {name=p4 lab=OUT}
C {devices/iopin.sym} 0 -320 0 0 {name=p5 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 0 0 0 {name=M1 L=0.5 W=0.42 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 220 -30 0 1 {name=l1 lab=GATE}
C {devices/lab_pin.sym} 180 0 0 0 {name=l2 lab=PD_HV}
C {devices/lab_pin.sym} 220 30 0 1 {name=l3 lab=VSS}
C {devices/lab_pin.sym} 220 0 0 1 {name=l4 lab=VSS}
T {minimum width, least junction and overlap on GATE} 260 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 600 0 0 0 {name=M2 L=0.5 W=1 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 620 -30 0 1 {name=l5 lab=EA_OUT}
C {devices/lab_pin.sym} 580 0 0 0 {name=l6 lab=PD_HV}
C {devices/lab_pin.sym} 620 30 0 1 {name=l7 lab=VSS}
C {devices/lab_pin.sym} 620 0 0 1 {name=l8 lab=VSS}
T {EA_OUT clamp} 660 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1000 0 0 0 {name=R1 W=4 L=8 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1000 -30 0 0 {name=l9 lab=OUT}
C {devices/lab_pin.sym} 1000 30 0 0 {name=l10 lab=DIS}
C {devices/lab_pin.sym} 980 0 0 0 {name=l11 lab=VSS}
T {about 740 ohm by the kit's equations at tt, which with the switch
makes 1.47 mA from 1.5 V; 4 um wide for the current} 1060 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1400 0 0 0 {name=M3 L=0.5 W=10 nf=2 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1420 -30 0 1 {name=l12 lab=DIS}
C {devices/lab_pin.sym} 1380 0 0 0 {name=l13 lab=PD_HV}
C {devices/lab_pin.sym} 1420 30 0 1 {name=l14 lab=VSS}
C {devices/lab_pin.sym} 1420 0 0 1 {name=l15 lab=VSS}
T {discharge switch, about 280 ohm on at tt} 1460 -60 0 0 0.2 0.2 {}
T {Power-down clamps of GATE and EA_OUT and output discharge} 0 -480 0 0 0.3 0.3 {}
