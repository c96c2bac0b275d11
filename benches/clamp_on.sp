* bedrock-rail clamp_on: on resistance of the OUT discharge path and the GATE clamp with PD_HV high
.param vdd=3.3 vddl=1.8

VGND VSS 0 0
VPDHV pdhv_src 0 {vdd}
RPDHV pdhv_src PD_HV 1k

XCLAMP PD_HV GATE EA_OUT OUT VSS ldo_clamp

VOUT OUT 0 0.2
IGATE 0 GATE 10u
VEA EA_OUT 0 0

.control
set num_threads=1

dc VOUT 0.2 1.5 1.3
let r_out = v(out) / (-i(vout))
let r_dis_low = r_out[0]
let r_dis_high = r_out[1]
let r_switch_low = v(xclamp.dis)[0] / (-i(vout)[0])
let i_dis_peak_ma = -i(vout)[1] * 1000
print r_dis_low r_dis_high r_switch_low i_dis_peak_ma

dc IGATE 10u 40u 30u
let r_gate = v(gate)[0] / 10u
let v_gate_mv = v(gate)[1] * 1000
print r_gate v_gate_mv
.endc
.end
