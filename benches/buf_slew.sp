* bedrock-rail buf_slew: follower slew at GATE with the pass device's gate as load
.param vdd=3.3 vddl=1.8

VSUP vsup 0 {vdd}
RSUP vsup VDD 1
VPDHV pdhv_src 0 0
RPDHV pdhv_src PD_HV 1k
VPDBHV pdbhv_src 0 {vdd}
RPDBHV pdbhv_src PDB_HV 1k

XBIAS VDD 0 PD_HV PDB_HV VBP ldo_bias
XBUF VDD 0 VBP EA_OUT GATE ldo_buf

* EA_OUT steps by 0.4 V in 1 ns from 1 kohm, faster than GATE can
VSTEP step_src 0 PWL(0 1.3 1u 1.3 1.001u 1.7 3u 1.7 3.001u 1.3 5u 1.3)
RSTEP step_src EA_OUT 1k

* pass device as in ldo_pass, with the LNA at 8 mA
XPASS VDD GATE OUT OUT sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=2000 nf=100
+ ad=290 as=296 pd=2029 ps=2070
CLNA OUT 0 20p
ILNA OUT 0 8m

.nodeset v(xbias.nb)=1.0 v(vbp)=2.1

.control
save v(gate) v(ea_out)
tran 0.5n 5u
meas tran gate_low avg v(gate) from=0.8u to=1u
meas tran gate_high avg v(gate) from=2.8u to=3u
let swing = gate_high - gate_low
let lo = gate_low + 0.2*swing
let hi = gate_low + 0.8*swing
meas tran rise_lo when v(gate)=$&lo rise=1 from=1u
meas tran rise_hi when v(gate)=$&hi rise=1 from=1u
meas tran fall_hi when v(gate)=$&hi fall=1 from=3u
meas tran fall_lo when v(gate)=$&lo fall=1 from=3u
let slew_rise = 0.6*swing/(rise_hi - rise_lo)/1e6
let slew_fall = 0.6*swing/(fall_lo - fall_hi)/1e6
print slew_rise slew_fall
.endc
.end
