* bedrock-rail noise: output noise 100 Hz to 1 MHz at 8 mA, reference excluded
.include ../spice/ldo_top.spice
.param vdd=3.3 vddl=1.8 refsel=0 trim=16

VSUP vsup 0 {vdd}
RSUP vsup VDD 1
VLOGIC VDDL 0 {vddl}
* The reference and its 10 kohm source are excluded from the figure, so
* the source resistor is made noiseless.
VREFSRC vref_src 0 dc 1.2 ac 1
RREF vref_src VREF 10k noisy=0

VPD pd_src 0 0
RPD pd_src PD 100
VCLK clk_src 0 0
RCLK clk_src CLK 50
* RESET_N held low keeps the sequencer's REFSEL latch open, so the operating
* point takes REFSEL as driven; a held latch has no DC solution of its own.
VRST rst_src 0 0
RRST rst_src RESET_N 100

* REFSEL picks the on-chip reference and TRIM sets its code (bits of trim)
VSEL REFSEL 0 {refsel*vddl}
VTRIM0 TRIM0 0 {vddl*(trim - 2*floor(trim/2))}
VTRIM1 TRIM1 0 {vddl*(floor(trim/2) - 2*floor(trim/4))}
VTRIM2 TRIM2 0 {vddl*(floor(trim/4) - 2*floor(trim/8))}
VTRIM3 TRIM3 0 {vddl*(floor(trim/8) - 2*floor(trim/16))}
VTRIM4 TRIM4 0 {vddl*(floor(trim/16) - 2*floor(trim/32))}

XDUT VDD 0 VDDL VREF OUT PD CLK RESET_N READY PGOOD REFSEL TRIM0 TRIM1 TRIM2 TRIM3
+ TRIM4 ldo_top

* The bias reference also has a DC solution with no current, so the
* operating-point search starts from a running reference.
.nodeset v(xdut.xcore.xbias.nb)=1.0 v(xdut.xcore.vbp)=2.1

CLNA OUT 0 20p
ILNA OUT 0 8m

.control
noise v(out) vrefsrc dec 20 100 1meg 1
setplot noise2
let vn_rms = onoise_total*1e6
print vn_rms

* the summary of every noise source, read by noise_share.py
print all

* output noise density for the datasheet
setplot noise1
wrdata noise.csv onoise_spectrum
.endc
.end
