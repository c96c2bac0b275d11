* bedrock-rail ref_noise: noise and supply rejection of VREF_SEL on the internal reference, code 16
.param vdd=3.3 vddl=1.8 code=16 pd=0 sel=1
.param b0={code-2*floor(code/2)} b1={floor(code/2)-2*floor(code/4)} b2={floor(code/4)-2*floor(code/8)}
.param b3={floor(code/8)-2*floor(code/16)} b4={floor(code/16)}

VSUP vsup 0 {vdd} ac 1
VDDAMP vsup VDD 0
VLOGIC VDDL 0 {vddl}
VREFSRC vref_src 0 1.2
RREF vref_src VREF 10k

* mode: running, internal reference, no bypass
VPD PD_HV 0 {vdd*pd}
VPDB PDB_HV 0 {vdd*(1-pd)}
VSELL SEL 0 {vddl*sel}
VSEL SEL_HV 0 {vdd*sel}
VSELB SELB_HV 0 {vdd*(1-sel)}
VFAST FAST_HV 0 0
VFASTB FASTB_HV 0 {vdd}

* trim code
VT0 T0_HV 0 {vdd*b0}
VT0B T0B_HV 0 {vdd*(1-b0)}
VT1 T1_HV 0 {vdd*b1}
VT1B T1B_HV 0 {vdd*(1-b1)}
VT2 T2_HV 0 {vdd*b2}
VT2B T2B_HV 0 {vdd*(1-b2)}
VT3 T3_HV 0 {vdd*b3}
VT3B T3B_HV 0 {vdd*(1-b3)}
VT4 T4_HV 0 {vdd*b4}
VT4B T4B_HV 0 {vdd*(1-b4)}

XREF VDD VDDL 0 PD_HV PDB_HV SEL SEL_HV SELB_HV FAST_HV FASTB_HV
+ T0_HV T0B_HV T1_HV T1B_HV T2_HV T2B_HV T3_HV T3B_HV T4_HV T4B_HV
+ VREF VREF_INT VREF_SEL ldo_ref

.control
set num_threads=1
op
noise v(vref_sel) vsup dec 20 100 1meg
setplot noise2
let vn_ref_uv = onoise_total*1e6
print vn_ref_uv
setplot noise1
let density_1k = onoise_spectrum[20]*1e9
print density_1k
ac dec 10 100 10meg
meas ac gain_1mhz find vdb(vref_sel) at=1meg
let psrr_ref_1mhz = -gain_1mhz
print psrr_ref_1mhz
meas ac gain_1khz find vdb(vref_sel) at=1k
let psrr_ref_1khz = -gain_1khz
print psrr_ref_1khz
.endc
.end
