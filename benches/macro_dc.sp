* bedrock-rail macro_dc: output voltage of the extracted macro at 0 and 8 mA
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
* operating-point search starts from a running reference. The macro is
* extracted flat, so its inner nets carry their instance path in the name.
.nodeset v(xdut.xcore_xbias_nb)=1.0 v(xdut.xcore_VBP)=2.1

* LNA
CLNA OUT 0 20p
ILNA OUT 0 0

.control
set num_threads=1
op
set noload = $curplot
alter @ilna[dc] = 8m
op
let vout_0ma = {$noload}.v(out)
let vout_8ma = v(out)
print vout_0ma
print vout_8ma
let vout = vout_0ma
print vout
let vout = vout_8ma
print vout
.endc
.end
