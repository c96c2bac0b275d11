* bedrock-rail pass_vgs: drawn pass device against the kit device, Vgs at 8 mA
.param vdd=3.3 vddl=1.8

VSUP VDD 0 {vdd}
VGND VSS 0 0
VSET set 0 {vdd - 1.8}

* drawn cell, OUT held 1.8 V under VDD through its gate
XPASS VDD GATE OUT VSS ldo_pass
ILOAD OUT 0 8m
EGATE GATE OUT set OUT 1000

* kit device with the schematic's sizes, held the same way
XREF VDD GREF OUTR OUTR sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=2000 nf=100
+ ad=290 as=295.8 pd=2029 ps=2069.58
IREF OUTR 0 8m
EREF GREF OUTR set OUTR 1000

.control
set num_threads=1
op
let vgs = v(gate) - v(out)
let vds = v(vdd) - v(out)
let vgs_shift_mv = (vgs - (v(gref) - v(outr))) * 1000
print vgs vds vgs_shift_mv
.endc
.end
