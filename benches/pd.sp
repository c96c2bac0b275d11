* bedrock-rail pd: VDD current in power-down, then with the logic supply absent
.include ../spice/ldo_top.spice
.param vdd=3.3 vddl=1.8 refsel=0 trim=16

VSUP vsup 0 {vdd}
RSUP vsup VDD 1
* logic supply removed at 20 us with PD still high, so the macro must
* hold itself in power-down
VLOGIC VDDL 0 PWL(0 {vddl} 20u {vddl} 21u 0)
VREFSRC vref_src 0 1.2
RREF vref_src VREF 10k

VPD pd_src 0 PWL(0 {vddl} 20u {vddl} 21u 0)
RPD pd_src PD 100
VCLK clk_src 0 0
RCLK clk_src CLK 50
VRST rst_src 0 PWL(0 {vddl} 20u {vddl} 21u 0)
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

CLNA OUT 0 20p
ILNA OUT 0 0

.control
save i(vsup) v(out)
tran 10n 40u
meas tran supply_pd avg i(vsup) from=15u to=20u
meas tran supply_novddl avg i(vsup) from=35u to=40u
meas tran vout_novddl max v(out) from=21u to=40u
let i_pd = -supply_pd*1e6
let i_pd_novddl = -supply_novddl*1e6
print i_pd
print i_pd_novddl
.endc
.end
