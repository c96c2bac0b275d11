* bedrock-rail loadreg: OUT from no load to 8 mA
.include ../spice/ldo_top.spice
.param vdd=3.3 vddl=1.8

VSUP vsup 0 {vdd}
RSUP vsup VDD 1
VLOGIC VDDL 0 {vddl}
VREFSRC vref_src 0 1.2
RREF vref_src VREF 10k

* logic inputs held, clock stopped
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
ILNA OUT 0 0

.control
dc ilna 0 8m 0.5m
let points = length(v(out))
let load_reg_mv = (v(out)[0] - v(out)[points - 1])*1000
let load_reg_ohm = load_reg_mv/8
let load_change_mv = abs(load_reg_mv)
print load_reg_mv load_reg_ohm load_change_mv
.endc
.end
