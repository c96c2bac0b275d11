* bedrock-rail bias_ref: reference current of one bias unit
.param vdd=3.3 vddl=1.8

VSUP vsup 0 {vdd}
RSUP vsup VDD 1
VPDHV pdhv_src 0 0
RPDHV pdhv_src PD_HV 1k
VPDBHV pdbhv_src 0 {vdd}
RPDBHV pdbhv_src PDB_HV 1k

XBIAS VDD 0 PD_HV PDB_HV VBP ldo_bias

* one bias unit (the pull-up's finger) into an ammeter at 1.5 V
XUNIT sink VBP VDD VDD sky130_fd_pr__pfet_g5v0d10v5 L=2 W=4
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
VSINK sink 0 1.5
* the rest of the VBP load: tail and pull-up gates
CVBP VBP VDD 0.3p

.nodeset v(xbias.nb)=1.0 v(vbp)=2.1

.control
op
let i_ref = i(vsink)*1e6
print i_ref
.endc
.end
