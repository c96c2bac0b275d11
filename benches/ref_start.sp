* bedrock-rail ref_start: on-chip reference after a supply ramp and after a brown-out, PD low, SEL high
.param vdd=3.3 vddl=1.8

* VDD comes up in 10 us, runs, dips to 0.5 V for 4.5 us and comes back in 5 us
VSUP vsup 0 PWL(0 0 10u {vdd} 30u {vdd} 30.5u 0.5 35u 0.5 40u {vdd})
RSUP vsup VDD 1
VLOGIC VDDL 0 {vddl}
VREFSRC vref_src 0 1.2
RREF vref_src VREF 10k

* the level-shifted controls follow VDD: running, internal reference, code 16.
* FAST is held high so that VREF_INT follows the core without the filter's
* 1.6 ms time constant.
VPD PD_HV 0 0
EPDB PDB_HV 0 VDD 0 1
VSELL SEL 0 {vddl}
ESEL SEL_HV 0 VDD 0 1
VSELB SELB_HV 0 0
EFAST FAST_HV 0 VDD 0 1
VFASTB FASTB_HV 0 0
VT0 T0_HV 0 0
ET0B T0B_HV 0 VDD 0 1
VT1 T1_HV 0 0
ET1B T1B_HV 0 VDD 0 1
VT2 T2_HV 0 0
ET2B T2B_HV 0 VDD 0 1
VT3 T3_HV 0 0
ET3B T3B_HV 0 VDD 0 1
ET4 T4_HV 0 VDD 0 1
VT4B T4B_HV 0 0

XREF VDD VDDL 0 PD_HV PDB_HV SEL SEL_HV SELB_HV FAST_HV FASTB_HV
+ T0_HV T0B_HV T1_HV T1B_HV T2_HV T2B_HV T3_HV T3B_HV T4_HV T4B_HV
+ VREF VREF_INT VREF_SEL ldo_ref

.control
set num_threads=1
save v(vref_int) v(vdd) v(xref.vbg) v(xref.sup)
tran 10n 60u
meas tran ref_start_ramp avg v(vref_int) from=25u to=30u
meas tran ref_start_brownout avg v(vref_int) from=55u to=60u
print ref_start_ramp ref_start_brownout

* the row judges both phases under one name
echo vref_int = $&ref_start_ramp
echo vref_int = $&ref_start_brownout
.endc
.end
