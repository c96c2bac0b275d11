* two wire loads and lines that are not
.subckt ldo_core VDD VSS OUT GATE
cw_gate GATE VSS 150f
cw_out OUT VSS 1.5p
xpass VDD GATE OUT VSS ldo_pass
.ends ldo_core
