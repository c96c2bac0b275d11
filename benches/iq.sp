* bedrock-rail iq: VDD current with no load
.include ../spice/ldo_top.spice
.param vdd=3.3 vddl=1.8 refsel=0 trim=16

VSUP vsup 0 {vdd}
RSUP vsup VDD 1
VLOGIC VDDL 0 {vddl}
VREFSRC vref_src 0 1.2
RREF vref_src VREF 10k

VPD pd_src 0 PWL(0 {vddl} 0.5u {vddl} 0.501u 0)
RPD pd_src PD 100
VCLK clk_src 0 0
RCLK clk_src CLK 50
VRST rst_src 0 {vddl}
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

* The reference's filter capacitor starts charged, as after an earlier wake;
* with the clock stopped no bypass window would charge it.
.ic v(xdut.xcore.vref_int)=1.2

CLNA OUT 0 20p
ILNA OUT 0 0

.control
save i(vsup) v(out)
tran 10n 20u
meas tran supply avg i(vsup) from=15u to=20u
meas tran vout avg v(out) from=15u to=20u
let i_q = -supply*1e6
print i_q
.endc
.end
