* two MIM units between EA_OUT and VSS, one between VBP and VDD
.subckt ldo_mim EA_OUT VSS VBP VDD
X0 EA_OUT VSS sky130_fd_pr__cap_mim_m3_1 l=26 w=26
X1 EA_OUT VSS sky130_fd_pr__cap_mim_m3_1 l=26 w=26
X2 VBP VDD sky130_fd_pr__cap_mim_m3_1 l=10 w=20
Cw0 EA_OUT VSS 2.0e-13
Cw1 EA_OUT VDD 2.0e-16
Cw2 VDD VBP 4.0e-14
.ends
