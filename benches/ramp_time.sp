* bedrock-rail ramp_time: soft-start ramp from PD_HV release to 1.2 V, and its reset by a 100 ns PD_HV pulse
.param vdd=3.3 vddl=1.8

VSUP VDD 0 {vdd}

* VBP from a diode-connected bias unit. Its 2 uA comes from an ideal source,
* which the bench may use because it is not part of the IP.
XUNIT VBP VBP VDD VDD sky130_fd_pr__pfet_g5v0d10v5 L=2 W=4
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
IUNIT VBP 0 2u

* PD_HV from the level shifter's output stage: VDD-domain edges of 2 ns
* behind 2 kohm. It is released at 1 us and pulsed for 100 ns at 8 us.
VPDHV pdhv_src 0 PWL(0 {vdd} 1u {vdd} 1.002u 0 8u 0 8.002u {vdd} 8.1u {vdd} 8.102u 0)
RPDHV pdhv_src PD_HV 2k

XSS VDD 0 VBP PD_HV RAMP ldo_softstart

* error amplifier's ramp input device
XLOAD VDD RAMP VDD VDD sky130_fd_pr__pfet_g5v0d10v5 L=1 W=4
+ ad=1.16 as=1.16 pd=8.58 ps=8.58

.control
set num_threads=1
save v(ramp) v(pd_hv) v(vdd)
tran 1n 8.3u
let half = v(vdd)[0]/2
meas tran release when v(pd_hv)=$&half fall=1
meas tran crossing when v(ramp)=1.2 rise=1 from=1u
meas tran pulse_end when v(pd_hv)=$&half fall=2
meas tran ramp_before find v(ramp) at=8u
meas tran ramp_after find v(ramp) at=$&pulse_end
let ramp_time_us = (crossing - release)*1e6
let ramp_reset_mv = ramp_after*1000
print ramp_time_us ramp_reset_mv ramp_before
.endc
.end
