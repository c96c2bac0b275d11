* bedrock-rail step: 0.5 to 8 mA load step with 100 ns edges
.include ../spice/ldo_top.spice
.param vdd=3.3 vddl=1.8

VSUP vsup 0 {vdd}
RSUP vsup VDD 1
VLOGIC VDDL 0 {vddl}
VREFSRC vref_src 0 1.2
RREF vref_src VREF 10k

VPD pd_src 0 0
RPD pd_src PD 100
VCLK clk_src 0 0
RCLK clk_src CLK 50
* RESET_N held low keeps the sequencer's REFSEL latch open, so the operating
* point takes REFSEL as driven; a held latch has no DC solution of its own.
VRST rst_src 0 0
RRST rst_src RESET_N 100

* the VREF pin's mode: REFSEL and TRIM low
XDUT VDD 0 VDDL VREF OUT PD CLK RESET_N READY PGOOD 0 0 0 0 0 0 ldo_top

* The bias reference also has a DC solution with no current, so the
* operating-point search starts from a running reference.
.nodeset v(xdut.xcore.xbias.nb)=1.0 v(xdut.xcore.vbp)=2.1

CLNA OUT 0 20p
ILNA OUT 0 PWL(0 0.5m 4u 0.5m 4.1u 8m 7u 8m 7.1u 0.5m 10u 0.5m)

.control
save v(out) @ilna[current]
tran 1n 10u
meas tran vout_before avg v(out) from=3.5u to=4u
meas tran vout_low min v(out) from=4u to=7u
meas tran vout_settled avg v(out) from=6.5u to=7u
meas tran vout_high max v(out) from=7u to=10u
let undershoot = (vout_before - vout_low)*1000
let overshoot = (vout_high - vout_settled)*1000
print undershoot
print overshoot
wrdata step.csv v(out) @ilna[current]
.endc
.end
