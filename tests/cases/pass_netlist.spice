* ldo_pass as the corner's netlist gives it
.subckt ldo_pass VDD GATE OUT VSS
XMP VDD GATE OUT OUT sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=2000 nf=100
CPW VDD OUT 1.21p m=1
CDN VDD VSS 0.48p m=1
.ends
