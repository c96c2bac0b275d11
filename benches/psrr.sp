* bedrock-rail psrr: supply rejection from the VDD pin, 8 mA
.include ../spice/ldo_top.spice
.param vdd=3.3 vddl=1.8 refsel=0 trim=16

VSUP vsup 0 dc {vdd} ac 1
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
ac dec 20 1k 100meg
let rejection = -db(v(out)/v(vdd))
meas ac psrr_10khz find rejection at=10k
meas ac psrr_1mhz find rejection at=1meg
meas ac psrr_10mhz find rejection at=10meg
wrdata psrr.csv rejection
.endc
.end
