* bedrock-rail vddl_ramp: logic supply ramping up with PD low and VDD present
.include ../spice/ldo_top.spice
.param vdd=3.3 vddl=1.8

VSUP vsup 0 {vdd}
RSUP vsup VDD 1
* VDDL comes up in 10 us after the 3.3 V rail; PD follows VDDL low
VLOGIC VDDL 0 PWL(0 0 2u 0 12u {vddl})
VREFSRC vref_src 0 1.2
RREF vref_src VREF 10k

VPD pd_src 0 0
RPD pd_src PD 100
VCLK clk_src 0 0
RCLK clk_src CLK 50
VRST rst_src 0 0
RRST rst_src RESET_N 100

* the VREF pin's mode: REFSEL and TRIM low
XDUT VDD 0 VDDL VREF OUT PD CLK RESET_N READY PGOOD 0 0 0 0 0 0 ldo_top

* LNA at 8 mA once OUT is up, falling away while it is not
CLNA OUT 0 20p
BLNA OUT 0 I = 8m*tanh(v(out)/0.15)

.control
save i(vsup) v(out)
tran 10n 30u
meas tran supply_before avg i(vsup) from=1u to=2u
meas tran supply_peak min i(vsup) from=2u to=12u
meas tran vout_after avg v(out) from=28u to=30u
let i_before = -supply_before*1e6
let i_peak = -supply_peak*1e6
print i_before
print i_peak
print vout_after
.endc
.end
