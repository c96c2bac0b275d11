* bedrock-rail dropout: lowest VDD that holds OUT within 1 % at 8 mA
.include ../spice/ldo_top.spice
.param vdd=3.3 vddl=1.8

* KLU solves this circuit about a sixth faster than the default solver
.options klu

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
ILNA OUT 0 8m
.csparam vdd_start={vdd}

.control
* from the corner's supply down, so each point starts from a regulating one
dc vsup $&vdd_start 2.0 -0.005
let vout_nominal = v(out)[0]
let floor = 0.99*vout_nominal
meas dc vdd_min when v(out)=$&floor fall=1
* the pin sits 8 mV under the source, across the bench's 1 ohm
let vdd_pin_min = vdd_min - 8m
let dropout_v = vdd_pin_min - floor
print vout_nominal vdd_pin_min dropout_v
.endc
.end
