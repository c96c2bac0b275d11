* bedrock-rail ea_open: error amplifier open-loop gain, loaded by the follower and the pass gate
.param vdd=3.3 vddl=1.8

VSUP vsup 0 {vdd}
RSUP vsup VDD 1
VREFSRC vref_src 0 1.2
RREF vref_src VREF 10k
VPDHV pdhv_src 0 0
RPDHV pdhv_src PD_HV 1k
VPDBHV pdbhv_src 0 {vdd}
RPDBHV pdbhv_src PDB_HV 1k

XBIAS VDD 0 PD_HV PDB_HV VBP ldo_bias
XEA VDD 0 VBP VREF VDD FB EA_OUT ldo_ea
XBUF VDD 0 VBP EA_OUT GATE ldo_buf

* pass device as in ldo_pass, with the LNA at 8 mA
XPASS VDD GATE OUT OUT sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=2000 nf=100
+ ad=290 as=296 pd=2029 ps=2070
CLNA OUT 0 20p
ILNA OUT 0 8m

* DC feedback through a large inductor sets the working point; the AC
* drive reaches FB through a large capacitor
LDC EA_OUT FB 1g
CAC FB drive 1
VAC drive 0 dc 0 ac 1

.nodeset v(xbias.nb)=1.0 v(vbp)=2.1

.control
ac dec 20 10 100meg
let gain = db(v(ea_out)/v(fb))
meas ac dc_gain_db find gain at=100
meas ac unity_hz when gain=0 fall=1
let unity_mhz = unity_hz/1e6
print unity_mhz
.endc
.end
