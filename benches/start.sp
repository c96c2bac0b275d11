* bedrock-rail start: bias reference after a 10 us supply ramp, PD low
.param vdd=3.3 vddl=1.8

* VDD ramps from 0; the bias and its users share the pin through 1 ohm
VSUP vsup 0 PWL(0 0 10u {vdd})
RSUP vsup VDD 1
VLOGIC VDDL 0 {vddl}
VREFSRC vref_src 0 1.2
RREF vref_src VREF 10k
VPD pd_src 0 0
RPD pd_src PD 100

* the buffer's pull-up is 15 bias units, so its supply current is the
* reference current times 15; VBUF is its ammeter
VBUF VDD vdd_buffer 0
XLS VDDL VDD 0 PD PD_HV PDB_HV ldo_ls
XBIAS VDD 0 PD_HV PDB_HV VBP ldo_bias
XSS VDD 0 VBP PD_HV RAMP ldo_softstart
XEA VDD 0 VBP VREF RAMP FB EA_OUT ldo_ea
XBUF vdd_buffer 0 VBP EA_OUT GATE ldo_buf
XCLAMP PD_HV GATE EA_OUT OUT 0 ldo_clamp

* the rest of the loop, so that the buffer sits at its working point
XPASS VDD GATE OUT 0 ldo_pass
XDIV OUT PGTAP FB 0 ldo_div
XCOUT OUT 0 ldo_cout
CLNA OUT 0 20p

.control
save i(vbuf) v(vbp) v(vdd)
tran 10n 20u
meas tran buffer_current avg i(vbuf) from=15u to=20u
let i_bias = buffer_current*1e6/15
print i_bias
.endc
.end
