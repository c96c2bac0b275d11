* bedrock-rail ref_settle: cold start through the bypass window, and a 100 ns PD pulse from a settled reference
.param vdd=3.3 vddl=1.8
.param cold=1 icv=0 pulse=5u
.param release={cold*2u + (1-cold)*(pulse+110n)}
.param fast_start=2u
.param fast_on={release+fast_start} fast_off={release+4u}

VSUP vsup 0 {vdd}
RSUP vsup VDD 1
VLOGIC VDDL 0 {vddl}
VREFSRC vref_src 0 1.2
RREF vref_src VREF 10k

* cold start: PD high until 2 us. Pulse: PD low from the start, high for
* 100 ns at 5 us. FAST is high from 2.0 to 4.0 us after the release, as the
* sequencer counts it.
VPD PD_HV 0 PWL(0 {vdd*cold} 2u {vdd*cold} {2u+10n} 0 {pulse} 0 {pulse+10n} {vdd*(1-cold)}
+ {pulse+100n} {vdd*(1-cold)} {pulse+110n} 0)
VPDB PDB_HV 0 PWL(0 {vdd*(1-cold)} 2u {vdd*(1-cold)} {2u+10n} {vdd} {pulse} {vdd} {pulse+10n} {vdd*cold}
+ {pulse+100n} {vdd*cold} {pulse+110n} {vdd})
VFAST FAST_HV 0 PWL(0 0 {fast_on} 0 {fast_on+10n} {vdd} {fast_off} {vdd} {fast_off+10n} 0)
VFASTB FASTB_HV 0 PWL(0 {vdd} {fast_on} {vdd} {fast_on+10n} 0 {fast_off} 0 {fast_off+10n} {vdd})
VSELL SEL 0 {vddl}
VSEL SEL_HV 0 {vdd}
VSELB SELB_HV 0 0

* code 16
VT0 T0_HV 0 0
VT0B T0B_HV 0 {vdd}
VT1 T1_HV 0 0
VT1B T1B_HV 0 {vdd}
VT2 T2_HV 0 0
VT2B T2B_HV 0 {vdd}
VT3 T3_HV 0 0
VT3B T3B_HV 0 {vdd}
VT4 T4_HV 0 {vdd}
VT4B T4B_HV 0 0

XREF VDD VDDL 0 PD_HV PDB_HV SEL SEL_HV SELB_HV FAST_HV FASTB_HV
+ T0_HV T0B_HV T1_HV T1B_HV T2_HV T2B_HV T3_HV T3B_HV T4_HV T4B_HV
+ VREF VREF_INT VREF_SEL ldo_ref

* the filter capacitor empty for the cold start, at its settled value for the pulse
.ic v(vref_int)={icv}

.csparam window_end={release+4u}
.csparam before={pulse-100n}
.csparam pulse_start={pulse}
.csparam pulse_stop={pulse+40u}

.control
set num_threads=1
save v(vref_int) v(xref.vtap)

* cold start: error at the end of the window, 4.0 us after the release, as a
* magnitude, against the tap 12 to 14 us after the release, once the window
* divider's timer has let go of it
tran 5n 16u
meas tran vref_window find v(vref_int) at=$&window_end
meas tran vref_final avg v(xref.vtap) from=14u to=16u
let settle_error_pct = abs(vref_window - vref_final)/vref_final*100
print settle_error_pct

* settled reference, then the pulse
alterparam cold=0
reset
op
let settled = v(vref_int)
set icvalue = "$&settled"
alterparam icv=$icvalue
reset
tran 5n 46u
meas tran vref_before find v(vref_int) at=$&before
meas tran pulse_high max v(vref_int) from=$&pulse_start to=$&pulse_stop
meas tran pulse_low min v(vref_int) from=$&pulse_start to=$&pulse_stop
let pulse_move_mv = max(abs(pulse_high - vref_before), abs(pulse_low - vref_before))*1000
print pulse_move_mv
.endc
.end
