* bedrock-rail restart: bias reference after a supply dip, PD low, no clock
.param vdd=3.3 vddl=1.8

* VDD comes up, runs, dips to 0.5 V for 4.5 us and comes back in 5 us
VSUP vsup 0 PWL(0 0 10u {vdd} 30u {vdd} 30.5u 0.5 35u 0.5 40u {vdd})
RSUP vsup VDD 1
VLOGIC VDDL 0 {vddl}
VREFSRC vref_src 0 1.2
RREF vref_src VREF 10k
VPD pd_src 0 0
RPD pd_src PD 100

* the buffer's pull-up is 15 bias units; VBUF is its ammeter
VBUF VDD vdd_buffer 0
XLS VDDL VDD 0 PD PD_HV PDB_HV ldo_ls
XBIAS VDD 0 PD_HV PDB_HV VBP ldo_bias
XSS VDD 0 VBP PD_HV RAMP ldo_softstart
XEA VDD 0 VBP VREF RAMP FB EA_OUT ldo_ea
XBUF vdd_buffer 0 VBP EA_OUT GATE ldo_buf
XCLAMP PD_HV GATE EA_OUT OUT 0 ldo_clamp
XPASS VDD GATE OUT 0 ldo_pass
XDIV OUT PGTAP FB 0 ldo_div
XCOUT OUT 0 ldo_cout
CLNA OUT 0 20p

.control
save i(vbuf)
tran 10n 60u
meas tran before avg i(vbuf) from=25u to=30u
meas tran after avg i(vbuf) from=55u to=60u
let i_bias_before = before*1e6/15
let i_bias_restart = after*1e6/15
print i_bias_before i_bias_restart
.endc
.end
